* EGGTAP ring oscillator

.subckt ring vctl vbn band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* delay cell 0
XMP0a n4 n7 t0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x min L for flicker
XMP0b n0 n3 t0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT0 t0 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide to keep vbn low
XML0pd n0 n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets 800 MHz near vmid
XML0pc n0 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal to the diode load
XML0nd n4 n4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML0nc n4 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* delay cell 1
XMP1a n5 n0 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1b n1 n4 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML1pd n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML1pc n1 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML1nd n5 n5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML1nc n5 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* delay cell 2
XMP2a n6 n1 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2b n2 n5 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML2pd n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML2pc n2 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML2nd n6 n6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML2nc n6 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* delay cell 3
XMP3a n7 n2 t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3b n3 n6 t3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML3pd n3 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML3pc n3 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML3nd n7 n7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XML3nc n7 vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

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
XC0_0 n0 c0_0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ 4 fF unit sets the band step
XMS0_0 c0_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ scaled with its capacitor
XC0_1a n0 c0_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC0_1b n0 c0_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS0_1 c0_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC0_2a n0 c0_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC0_2b n0 c0_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC0_2c n0 c0_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC0_2d n0 c0_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS0_2 c0_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1_0 n1 c1_0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS1_0 c1_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1a n1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC1_1b n1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS1_1 c1_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1_2a n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC1_2b n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC1_2c n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC1_2d n1 c1_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS1_2 c1_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2_0 n2 c2_0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS2_0 c2_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_1a n2 c2_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC2_1b n2 c2_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS2_1 c2_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_2a n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC2_2b n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC2_2c n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC2_2d n2 c2_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS2_2 c2_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC3_0 n3 c3_0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS3_0 c3_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_1a n3 c3_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC3_1b n3 c3_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS3_1 c3_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_2a n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC3_2b n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC3_2c n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC3_2d n3 c3_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS3_2 c3_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4_0 n4 c4_0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS4_0 c4_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_1a n4 c4_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC4_1b n4 c4_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS4_1 c4_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_2a n4 c4_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC4_2b n4 c4_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC4_2c n4 c4_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC4_2d n4 c4_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS4_2 c4_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5_0 n5 c5_0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS5_0 c5_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_1a n5 c5_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC5_1b n5 c5_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS5_1 c5_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_2a n5 c5_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC5_2b n5 c5_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC5_2c n5 c5_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC5_2d n5 c5_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS5_2 c5_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC6_0 n6 c6_0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS6_0 c6_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC6_1a n6 c6_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC6_1b n6 c6_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS6_1 c6_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC6_2a n6 c6_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC6_2b n6 c6_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC6_2c n6 c6_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC6_2d n6 c6_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS6_2 c6_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC7_0 n7 c7_0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS7_0 c7_0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC7_1a n7 c7_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC7_1b n7 c7_1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS7_1 c7_1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC7_2a n7 c7_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC7_2b n7 c7_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC7_2c n7 c7_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XC7_2d n7 c7_2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XMS7_2 c7_2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* phase 0 buffer
XMA0a m0 n0 s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x min L for flicker
XMA0b a0 n4 s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA0c m0 m0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom
XMA0d a0 m0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA0t s0 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ current follows the ring tail
XMI0n b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, trip point near 1 V
XMI0p b0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pfet lifts the trip point
XMO0n ph0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges
XMO0p ph0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the phase buffer input

* phase 1 buffer
XMA1a m1 n1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1b a1 n5 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1c m1 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1d a1 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1t s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI1n b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1p b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1n ph1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1p ph1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 2 buffer
XMA2a m2 n2 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2b a2 n6 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2c m2 m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2d a2 m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2t s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI2n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2n ph2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2p ph2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 3 buffer
XMA3a m3 n3 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3b a3 n7 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3c m3 m3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3d a3 m3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3t s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI3n b3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3p b3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3n ph3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3p ph3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 4 buffer
XMA4a m4 n4 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4b a4 n0 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4c m4 m4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4d a4 m4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4t s4 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI4n b4 a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4p b4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4n ph4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4p ph4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 5 buffer
XMA5a m5 n5 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5b a5 n1 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5c m5 m5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5d a5 m5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5t s5 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI5n b5 a5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5p b5 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5n ph5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO5p ph5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 6 buffer
XMA6a m6 n6 s6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA6b a6 n2 s6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA6c m6 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA6d a6 m6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA6t s6 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI6n b6 a6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI6p b6 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO6n ph6 b6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO6p ph6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 7 buffer
XMA7a m7 n7 s7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA7b a7 n3 s7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA7c m7 m7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA7d a7 m7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA7t s7 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI7n b7 a7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7p b7 a7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO7n ph7 b7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO7p ph7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate
CWn0 n0 vss 3f
CWn1 n1 vss 3f
CWn2 n2 vss 3f
CWn3 n3 vss 3f
CWn4 n4 vss 3f
CWn5 n5 vss 3f
CWn6 n6 vss 3f
CWn7 n7 vss 3f

* wire estimate
CWph0 ph0 vss 5f
CWph1 ph1 vss 5f
CWph2 ph2 vss 5f
CWph3 ph3 vss 5f
CWph4 ph4 vss 5f
CWph5 ph5 vss 5f
CWph6 ph6 vss 5f
CWph7 ph7 vss 5f

.ends ring
