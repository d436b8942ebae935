# Bias: divider switch at the top

The vdd divider was first switched by a pfet at its top. With `en` low, `vref` fell to 0 V and the lvt input pair of the I_cp amplifier conducted backwards from the pulled-up `xg` node, so the cell still drew 66 uW (operating point at typical with `en` low). The switch is now an nfet at the foot of the divider, which lets `vref` rise to vdd and turns the pair off, and the cell draws 0.34 nW with `en` low.
