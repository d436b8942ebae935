initial condition on a node that is not in the deck
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.ic v(kick)=1
.tran 10p 0.2n
.control
run
print v(b)[0]
.endc
.end
