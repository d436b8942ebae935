clean deck with an initial condition and a nodeset on inner nodes
.subckt stage in out
r1 in mid 1k
c1 mid 0 1p
r2 mid out 1k
.ends stage
v1 a 0 1
x1 a b stage
c2 b 0 1p
.ic v(x1.mid)=0.5
.nodeset v(b)=0.2
.tran 10p 0.2n
.control
run
print v(x1.mid)[0]
.endc
.end
