control command that ngspice does not have
v1 a 0 1
r1 a 0 1k
.control
nodeset v(a)=0.5
op
print v(a)
.endc
.end
