nodeset on a node that is not in the deck
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.nodeset v(x1.mid)=0.3
.control
op
print v(b)
.endc
.end
