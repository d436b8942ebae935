* EGGTAP ring oscillator

.subckt ring vctl vbn band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* delay cell 0
XMP0a n4 n7 t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x min L for flicker, 4x the first cut for matching
XMP0b n0 n3 t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT0 t0 vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.6 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ long, its mismatch moves the cell delay
XML0pd n0 n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7 $ 1.2x the first sizing, for the drawn ring's wiring at the slow corner
XML0pc n0 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7 $ equal to the diode load
XML0nd n4 n4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML0nc n4 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7

* delay cell 1
XMP1a n5 n0 t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1b n1 n4 t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.6 ad=46.4 as=46.4 pd=320.58 ps=320.58
XML1pd n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML1pc n1 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML1nd n5 n5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML1nc n5 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7

* delay cell 2
XMP2a n6 n1 t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2b n2 n5 t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.6 ad=46.4 as=46.4 pd=320.58 ps=320.58
XML2pd n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML2pc n2 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML2nd n6 n6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML2nc n6 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7

* delay cell 3
XMP3a n7 n2 t3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3b n3 n6 t3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMT3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.6 ad=46.4 as=46.4 pd=320.58 ps=320.58
XML3pd n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML3pc n3 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML3nd n7 n7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7
XML3nc n7 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.06 l=0.35 ad=2.3374 as=2.3374 pd=16.7 ps=16.7

* band bit buffers
XMB0na bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum input load
XMB0pa bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x nfet for equal edges
XMB0nb bank0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 8 switch gates
XMB0pb bank0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB1na bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1pa bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1nb bank1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1pb bank1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB2na bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2pa bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2nb bank2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2pb bank2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* band bank
XC0_0_0 n0 c0_0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ 4x the first unit, keeps the band step of the 4x cell
XMS0_0 c0_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with its capacitor
XC0_1_0 n0 c0_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC0_1_1 n0 c0_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS0_1 c0_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC0_2_0 n0 c0_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC0_2_1 n0 c0_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC0_2_2 n0 c0_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC0_2_3 n0 c0_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS0_2 c0_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC1_0_0 n1 c1_0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS1_0 c1_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1_1_0 n1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC1_1_1 n1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS1_1 c1_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC1_2_0 n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC1_2_1 n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC1_2_2 n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC1_2_3 n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS1_2 c1_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC2_0_0 n2 c2_0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS2_0 c2_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2_1_0 n2 c2_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC2_1_1 n2 c2_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS2_1 c2_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC2_2_0 n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC2_2_1 n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC2_2_2 n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC2_2_3 n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS2_2 c2_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC3_0_0 n3 c3_0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS3_0 c3_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC3_1_0 n3 c3_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC3_1_1 n3 c3_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS3_1 c3_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC3_2_0 n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC3_2_1 n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC3_2_2 n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC3_2_3 n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS3_2 c3_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC4_0_0 n4 c4_0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS4_0 c4_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4_1_0 n4 c4_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC4_1_1 n4 c4_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS4_1 c4_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC4_2_0 n4 c4_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC4_2_1 n4 c4_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC4_2_2 n4 c4_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC4_2_3 n4 c4_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS4_2 c4_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC5_0_0 n5 c5_0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS5_0 c5_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5_1_0 n5 c5_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC5_1_1 n5 c5_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS5_1 c5_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC5_2_0 n5 c5_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC5_2_1 n5 c5_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC5_2_2 n5 c5_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC5_2_3 n5 c5_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS5_2 c5_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC6_0_0 n6 c6_0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS6_0 c6_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6_1_0 n6 c6_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC6_1_1 n6 c6_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS6_1 c6_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC6_2_0 n6 c6_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC6_2_1 n6 c6_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC6_2_2 n6 c6_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC6_2_3 n6 c6_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS6_2 c6_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC7_0_0 n7 c7_0 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS7_0 c7_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC7_1_0 n7 c7_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC7_1_1 n7 c7_1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS7_1 c7_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC7_2_0 n7 c7_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC7_2_1 n7 c7_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC7_2_2 n7 c7_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XC7_2_3 n7 c7_2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
XMS7_2 c7_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* phase 0 and 4 buffers
XMA0a oa0 n0 s0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair offset sigma 2.4 mV
XMA0b ob0 n4 s0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA0t s0 vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ first-stage current of the first sizing at the 1.2x vbn, shared by two phases
XMA0da oa0 oa0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load
XMA0db ob0 ob0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA0xa oa0 ob0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 of the diode for gain
XMA0xb ob0 oa0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMI0xn x0 oa0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x min L, less trip spread
XMI0xp x0 oa0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI0yn y0 ob0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI0yp y0 ob0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK0xn x0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tie keeps x and y complementary
XMK0xp x0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK0yn y0 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK0yp y0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO0n ph0 y0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges
XMO0p ph0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the phase buffer input
XMO4n ph4 x0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4p ph4 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 1 and 5 buffers
XMA1a oa1 n1 s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA1b ob1 n5 s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA1t s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMA1da oa1 oa1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1db ob1 ob1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1xa oa1 ob1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMA1xb ob1 oa1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMI1xn x1 oa1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1xp x1 oa1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1yn y1 ob1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1yp y1 ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1xn x1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1xp x1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK1yn y1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1yp y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1n ph1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1p ph1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5n ph5 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO5p ph5 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 and 6 buffers
XMA2a oa2 n2 s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2b ob2 n6 s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2t s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMA2da oa2 oa2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2db ob2 ob2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2xa oa2 ob2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMA2xb ob2 oa2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMI2xn x2 oa2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2xp x2 oa2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2yn y2 ob2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2yp y2 ob2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK2xn x2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2xp x2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK2yn y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2yp y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2n ph2 y2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2p ph2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO6n ph6 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO6p ph6 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 3 and 7 buffers
XMA3a oa3 n3 s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3b ob3 n7 s3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3t s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMA3da oa3 oa3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3db ob3 ob3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3xa oa3 ob3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMA3xb ob3 oa3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMI3xn x3 oa3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3xp x3 oa3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3yn y3 ob3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3yp y3 ob3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK3xn x3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3xp x3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK3yn y3 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3yp y3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO3n ph3 y3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3p ph3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO7n ph7 x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO7p ph7 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off-plate levels
* Each band plate returns to the mean of its own ring node through a resistor, so that
* an off switch's drain rides above vss with the node's swing and all 24 plates sit alike.
* They come after the first stages because a mismatch sample draws each device's
* deviation in netlist order, which leaves the ring's and first stages' draws unchanged.
XR0_0 n0 c0_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=68 $ 0.35 um, least capacitance a MOhm; 0.5 MOhm, 40 times a unit at 800 MHz and 37 ns on a four-unit plate
XR0_1 n0 c0_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR0_2 n0 c0_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR1_0 n1 c1_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR1_1 n1 c1_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR1_2 n1 c1_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR2_0 n2 c2_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR2_1 n2 c2_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR2_2 n2 c2_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR3_0 n3 c3_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR3_1 n3 c3_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR3_2 n3 c3_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR4_0 n4 c4_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR4_1 n4 c4_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR4_2 n4 c4_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR5_0 n5 c5_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR5_1 n5 c5_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR5_2 n5 c5_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR6_0 n6 c6_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR6_1 n6 c6_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR6_2 n6 c6_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR7_0 n7 c7_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR7_1 n7 c7_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR7_2 n7 c7_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68



.ends ring
