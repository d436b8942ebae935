initial condition on a subcircuit port, which takes the name of the net outside
.subckt stage in out
r1 in out 1k
c1 out 0 1p
.ends stage
v1 a 0 1
x1 a b stage
.ic v(x1.out)=0.5
.tran 10p 0.2n
.control
run
print v(b)[0]
.endc
.end
