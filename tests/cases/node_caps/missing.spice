* extracted ring, reduced by hand for the node capacitance check
.subckt ring vctl vbn vdd vss
X0 vss vbn t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 n0 vss 50.000f
C1 n1 vss 50.100f
C2 n2 vss 50.200f
C3 n3 vss 50.300f
C4 n4 vss 50.400f
C5 n5 vss 50.500f
C6 n6 vss 50.600f
C7 n7 vss 50.700f
C8 oa0 vss 10.700f
C9 ob0 vss 11.200f
C10 x0 vss 9.000f
C11 y0 vss 9.300f
C12 oa1 vss 10.700f
C13 ob1 vss 11.200f
C14 x1 vss 9.000f
C15 y1 vss 9.300f
C16 oa2 vss 10.700f
C17 ob2 vss 11.200f
C18 x2 vss 9.000f
C19 oa3 vss 10.700f
C20 ob3 vss 11.200f
C21 x3 vss 9.000f
C22 y3 vss 9.300f
C23 ph0 vss 12.400f
C24 ph1 vss 12.400f
C25 ph2 vss 12.400f
C26 ph3 vss 12.400f
C27 ph4 vss 12.400f
C28 ph5 vss 12.400f
C29 ph6 vss 12.400f
C30 ph7 vss 12.400f
C100 n0 n1 0.4f
C101 n1 n0 0.4f
.ends ring
