* EGGTAP charge pump

.subckt charge_pump up upb dn dnb vctl ibias vdd vss

* Mirror the input current
XMN0C ibias vnc nx vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as sink cascode
XMN0 nx ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 with sink, V_ov near 0.15 V

* Bias the tails and cascodes
XMNBP vpb ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA
XMPBP vpb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ master for 4 uA tails
XMPNC vnc vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
XMNNC vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, vnc near 0.86 V keeps the sink cascode saturated at vctl 0.4 V
XMNPC vpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XMPPC vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode sets vpc near 0.95 V

* Copy the branch with both switches on
XMPRS prs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as source
XMPRC prc vpc prs vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as source cascode
XMPRW vrep vss prc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as source switch
XMNRW vrep vdd nrc vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as sink switch
XMNRC nrc vnc nrs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as sink cascode
XMNRS nrs ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as sink
XCREP vrep vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, dominant pole of the loop

* Hold vrep at vctl through the source gate
XMPTA sa vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA tail
XMPIA da vctl sa sa sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, works to 1.3 V
XMPIB db vrep sa sa sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, works to 1.3 V
XMNLA da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balances the pair
XMNLB db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA diode
XMNO vbp db vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with diode
XMPO vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=2 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ 1:8.9 to the sources, which run at lower V_SD

* Hold vdum at vctl
XMPTB sb vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA tail
XMPIC dc vctl sb sb sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ long for gain, wide for headroom
XMPID vdum vdum sb sb sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ long for gain, wide for headroom
XMNLC dc dc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps XMPIC saturated at vctl 0.4 V
XMNLD vdum dc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low offset
XCDUM vdum vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds vdum through a pulse

* Skew the switch gates toward the conducting rail
* Both switches of a pair must conduct at the crossing of their gates. If both are off, the
* current charges the switch node instead, and that charge returns to the wrong side.
XMGPON pgo dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall turns on first
XMGPOP pgo dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns off last
XMGPDN pgd dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as vctl side
XMGPDP pgd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as vctl side
XMGNON ngo upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall turns off last
XMGNOP ngo upb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise turns on first
XMGNDN ngd up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as vctl side
XMGNDP ngd up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as vctl side

* Source into vctl while dn is high
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2 um long to match XMPRS
XMPC psrc vpc ps vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, small drain area
XMPWO vctl pgo psrc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt conducts at a low crossing, small for channel charge
XMPWD vdum pgd psrc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as vctl switch

* Sink from vctl while up is high
XMNWO vctl ngo nsnk vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ low V_T for overdrive at 1.3 V
XMNWD vdum ngd nsnk vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as vctl switch
XMNC nsnk vnc ns vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, wide for headroom at vctl 0.4 V
XMNS ns ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 uA, V_ov near 0.15 V

.ends charge_pump
