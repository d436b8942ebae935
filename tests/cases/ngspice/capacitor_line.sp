capacitor line with one node
v1 a 0 1
r1 a 0 1k
c1 a
.control
op
print v(a)
.endc
.end
