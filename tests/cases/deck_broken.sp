* failed measurement
r1 a 0 1k
v1 a 0 1
.control
tran 10p 1n
meas tran late find v(a) at=5n
echo TERLOK_END
.endc
.end
