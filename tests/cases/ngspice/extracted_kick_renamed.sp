kick on a ring node that the extracted netlist no longer names
* a flat extraction in the form that signoff's Magic run writes: the unlabelled node
* has the extractor's own name, and its schematic name n0 is gone
.subckt ring_piece vin n4 vdd vss
r1 vdd a_112_n408# 10k
r2 a_112_n408# vss 10k
c1 a_112_n408# vss 2f
c2 n4 vss 2f
r3 vin n4 1k
C0 a_112_n408# n4 0.31f
.ends ring_piece
v1 vdd 0 1.8
v2 vin 0 0.9
xring vin n4 vdd 0 ring_piece
.ic v(xring.n0)=1.2
.tran 10p 0.2n
.control
run
print v(n4)[0]
.endc
.end
