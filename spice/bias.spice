* EGGTAP bias cell

.subckt bias ibias_cp ibias_buf ibias_trim0 ibias_trim1 ibias_trim2 ibias_trim3 vmid en vdd vss

* Invert en
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size logic
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size logic

* Build the constant-gm core
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nfet, 5 uA
XM2 pb nb rs vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit for K = 4
XM3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet, 5 uA
XM4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit pfet
XRS rs vss vss sky130_fd_pr__res_high_po_0p35 l=16.65 $ sets 5 uA

* Start the core from zero
* Kick nb from vdd. A kick from pb into nb put a pfet and an nfet diode in
* series, which held the core off at ss, -40 C and 1.71 V.
XMS1 st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy of XM1
XMS2 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 0.5 uA
XMS3 vdd st nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks nb from vdd

* Power down on en low
XMS4 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size switch
XMD1 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size switch
XMD2 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size switch
XMD3 xg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size switch
XMD4 yg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size switch
XMD5 vmid enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size switch

* Source the detector bias
XMB ibias_buf pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x unit, 10 uA

* Source the phase buffer trim biases
XMTR0 ibias_trim0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 5 uA
XMTR1 ibias_trim1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 5 uA
XMTR2 ibias_trim2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 5 uA
XMTR3 ibias_trim3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 5 uA

* Divide vdd by three
* Switch the divider at its foot so that vref rises to vdd with en low and the
* lvt pair of the current loop turns off. With the switch at the top, vref fell
* to 0 V and about 37 uA ran backwards through the pair.
XRD1 vdd d1 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit R_u, 50 kOhm
XRD2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD8 d7 vref vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD9 vref d9 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD10 d9 d10 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRD12 d11 dbot vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XMSW dbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops 0.1 percent of vref

* Force vref across R_b
XMT1 t1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, 2.5 uA
XMA1 da vs t1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for input headroom
XMA2 xg vref t1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for input headroom
XMA3 da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for offset
XMA4 xg da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for offset
XMP vs xg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries I_b = 4 uA
XRB1 vs b1 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ R_b = 3 R_u
XRB2 b1 b2 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor
XRB3 b2 vss vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit resistor

* Compensate the current loop
XCC xg cz sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
XRZ cz vs vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ above 1/gm of XMP, left-half-plane zero

* Mirror out I_cp
XMO ibias_cp xg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ k = 4, 16 uA

* Set vmid below vdd
* Place vmid one load V_SG at 8 uA/um plus 2.1 R_u I_b below vdd. The drop is a
* resistor ratio times vdd/3, which keeps the ring load's overdrive at vmid near
* 0.43 V over corners.
XMQ nq xg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMP, I_b
XMN1 nq nq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
XMN2 vraw nq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
XMV vw vw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ring load length, 8 uA/um
XRX1 vw x1 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit, 0.2 V at I_b
XRX2 x1 x2 vss sky130_fd_pr__res_high_po_0p35 l=48.9 $ unit, 0.2 V at I_b
XRX3 x2 vraw vss sky130_fd_pr__res_high_po_0p35 l=4.9 $ tenth unit, trims vmid to 0.75 V

* Compare vmid with vraw
XMC5 t2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit tail, 5 uA
XMC1 dc vraw t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom
XMC2 yg vmid t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for tail headroom
XMC3 dc dc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low V_SG to track yg
XMC4 yg dc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low V_SG to track yg
XCY yg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ dominant pole, about 0.5 pF

* Drive vmid push-pull
* The shifter copies a fifth of XMF and XMR, which sets their idle current.
* XMR sinks the filter charge when a preset closes above vmid, because a
* class-A sink of 15 uA took over 1.4 us to settle.
XMH yg xg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMQ, 2 uA
XMGN yg yg ym vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fifth of XMF
XMGP ym yp yp ym sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fifth of XMR
XML yp nq vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMN1, matches XMH
XMF vdd yg vmid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 14 uA idle, sources the load
XMR vss yp vmid vmid sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 14 uA idle, sinks the load

* Load the outputs
CWCP ibias_cp vss 10f $ wire estimate
CWBUF ibias_buf vss 20f $ wire estimate
CWT0 ibias_trim0 vss 20f $ wire estimate
CWT1 ibias_trim1 vss 20f $ wire estimate
CWT2 ibias_trim2 vss 20f $ wire estimate
CWT3 ibias_trim3 vss 20f $ wire estimate
CWMID vmid vss 20f $ wire estimate

.ends bias
