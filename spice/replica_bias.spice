* EGGTAP replica bias

.subckt replica_bias vctl vbn vdd vss

* quarter-scale half cell
XMRd rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.015 l=0.35 ad=0.58435 as=0.58435 pd=4.61 ps=4.61 $ quarter of a ring load
XMRc rep vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.015 l=0.35 ad=0.58435 as=0.58435 pd=4.61 ps=4.61 $ quarter of a ring load
XMRi rep vdd rtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of a pair device
XMRt rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ quarter of a ring tail

* error amplifier
XMAt atail vss vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ about 80 uA, slews the 5.6 pF of tail gates on vbn
XMAp mirror rep atail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for vctl up to 1.3 V
XMAn vbn vctl atail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for vctl up to 1.3 V
XMAd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain, wide for the 80 uA tail
XMAm vbn mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for gain

* vbn decoupling
XMCc vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 200 fF, the tail gates add 5.4 pF

.ends replica_bias
