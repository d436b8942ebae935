# Pump balance blind to the sign of the correction

The pump bench found the static phase error as the zero of the line through the charges at 30 ps either side, and printed the magnitude of its slope as the pump current. A charge curve with a +3 ps zero therefore gave 3.00 ps and 16 uA whichever way its slope ran, so a pump that corrects the wrong way passed the row. The only check of the sign was the lead run with the reference 1 ns ahead, which runs at the corners and never in the mismatch samples.

The balance now requires the charge into vctl to fall from each probe to the next later one, because a lagging feedback edge sets UP, which sinks current from vctl. A flat or rising charge stops the bench with an error that names the vctl and both charges, at every window point and at the 800 MHz point, mismatch samples included. The tests in `tests/test_pump.py` feed it known lines with unequal probes in both orders, a flipped slope and a slope twice as steep.

A bench that stops prints no figure, so signoff reports the row as not measured, and a planted fault whose row is not measured is not caught (the note on the model bench's relock exit). The planted fault with the replica amplifier's inputs swapped keeps a falling charge at every point, so it still prints its figures and misses the row. On a copy of commit 61fe580 with that patch, `signoff sim signoff/eggtap.toml pump --samples 0` gave static phase errors of -971 to -636 ps at typical, -1034 to -510 ps at slow and -1027 to +259 ps at fast.
