model parameter that the device does not know
v1 a 0 1
r1 a b 1k
d1 b 0 diode
.model diode d is=1e-14 nosuch=2
.control
op
print v(b)
.endc
.end
