* no closing echo
r1 a 0 1k
v1 a 0 1
.control
op
.endc
.end
