resistor line without a value
v1 a 0 1
r1 a
r2 a 0 1k
.control
op
print v(a)
.endc
.end
