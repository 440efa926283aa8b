* clean run
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a 0 1k
.control
tran 10p 4n
meas tran vtop max v(a)
rusage
echo TERLOK_END
.endc
.end
