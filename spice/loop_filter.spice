* EGGTAP loop filter

.subckt loop_filter vctl vmid preset vdd vss

* Set the zero with R
* R = 221 ohm of heads + 325 ohm/sq * (22.675 + 0.247) / 1.409 squares = 5.50 kOhm at 27 C.
* The model adds 0.247 um to l, takes 0.001 um off w and gives the heads 345.8 / (w + 0.156) ohm.
XR1 vctl rz vss sky130_fd_pr__res_high_po_1p41 l=22.675 $ 5.5 kOhm, wide for matching

* Stack C1 on both MIM layers
* Tie met3 and met5 plates to vss and keep rz on the shared met4 plate, so the stack shields the filter node.
XC1a rz vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 m=20 $ 20 x 1.6 pF = 32 pF, 4 x 5 array
XC1b vss rz sky130_fd_pr__cap_mim_m3_2 w=28.13 l=28.13 m=20 $ 20 x 1.6 pF = 32 pF, over C1a

* Add ripple capacitor C2
XC2a vctl vss sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24 $ 1.5 pF
XC2b vss vctl sky130_fd_pr__cap_mim_m3_2 w=27.24 l=27.24 $ 1.5 pF, over C2a

* Invert preset
XMinv_n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, drives 8 um gate
XMinv_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min, drives 8 um gate

* Connect vctl to vmid on preset
XMsw_n vctl preset vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 1 kOhm at 0.75 V, 2x L for leakage
XMsw_p vctl presetb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equals n, cancels feedthrough

.ends loop_filter
