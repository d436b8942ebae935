probe of a ring node that the extracted netlist no longer names
* as extracted_kick_renamed, with the schematic node read after the run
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
.tran 10p 0.2n
.control
run
print v(n4)[0]
print v(xring.n0)[0]
.endc
.end
