# phase_buffer: drain load of the common legs

The first common trim used legs four times as wide as the balance legs (W 1.68 for the nfets and W 2.52 for the pfets, L 0.5), mirrored from the balance reference, to carry the roughly four times larger current that a common step needs. Their drains added about 65 um of device width to each mid node, and the delay from in_p to out_p rose from 258 ps to 431 ps at code 0 (short version of the block bench, tt, 1.8 V, 27 C). The common legs now have the same widths as the balance legs and run at the higher current density from their own diode references (vcn and vcp), which brings the delay to 322 ps.
