# Model window past the ring's range

The model's window ends now come from the pump's compliance, a DC sweep of vctl with up or dn held high. Each side of the pump holds its current far beyond the ±0.3 V about vmid that the model used to type in. At typical (commit e1b8cc1, `signoff sim signoff/eggtap.toml model --corner typical --samples 0`) both sides gave 16.07 uA at vmid, and the sink still gave 99% of it at 0.25 V and 90% at 0.14 V, the source 99% at 1.34 V and 90% at 1.49 V. The sink keeps most of its current below its cascode's saturation edge, because the mirror device with its 0.15 V of overdrive only then enters triode.

The first cut put the window's ends at 90% of the current and measured the tuning curves there. The ring showed no edge at 1.485 V in the sweep's own windows nor in the fixed windows of 6 and 12 ns, so the bench stopped. With the band's frequency at vmid + 0.3 V about half of that at vmid, a straight tuning curve reaches zero near vmid + 0.6 V, and the pump can push vctl past that point.

The fix has two parts. The window now ends where either side has lost 1% of its current at vmid, since within it both sides stay matched within about 2% and the static phase error from that mismatch stays under 3 ps at a 150 ps reset pulse (0.248 V to 1.337 V at typical on commit ded5648). The tuning curves stay at vmid and 0.3 V either side, and the model carries each curve past its points along its end slopes, down to its floor of 1% of the band's lowest frequency. Every lock point is still measured on the ring deck 20 mV either side, so no bandwidth or phase margin rests on a curve carried past its points.

Note that the ring stopping below the top of the pump's reach is not a hazard for lock, because a stopped ring gives no divided edge and the PFD then pulls vctl down. The DC sweep holds each switch fully on, so it does not show how the steering switches behave in short pulses near the ends (the nfet switch has about 0.5 V of gate drive at 1.3 V). The pump bench measures the balance only within ±0.3 V of vmid, so neither the static phase error nor the pulsed charge between there and the window's ends has been run.
