# Replica output missed vctl at the low end

With a replica tail of half the present width, the replica output sat 50 mV above vctl at 0.4 V and lost regulation at 0.3 V (`rb_dc.sp`, tt). The amplifier output, and so vbn, cannot rise above the amplifier's tail node, which follows vctl down. The replica and ring tails were widened so that vbn at full current stays near 0.85 V, which leaves 16 mV of error at 0.4 V.
