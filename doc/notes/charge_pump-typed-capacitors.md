# Pump charge counted on typed capacitors

The pump bench counted each cycle's charge as 3 pF times the change of vctl plus 64 pF times the change of the zero node at every corner, and read R from the loop filter's source file. The MIM capacitors follow the corner, and the corner's netlist gives C1 = 63.98 pF at typical, 71.82 pF at slow and 56.56 pF at fast. The pump gain and `icp_r_v` therefore stood about 12% low at slow and 12% high at fast (0.090 and 0.124 V in the CI run of commit 0315a29). The zero of the static phase error and the spur did not move, because the first comes from a ratio of two counts and the second from vctl's own ripple. The model bench rescaled the same count by the measured C1 + C2 over 67 pF, which hid the error in the loop's figures.

The charge run now takes C1 and C2 from the caller, and both benches measure R, C1 and C2 on the filter's own device lines in the corner's netlist (`filter_values`). The model's rescaling went at the same time, because a second scaling would move every bandwidth by 12% at slow and fast. `signoff sim signoff/eggtap.toml pump --samples 0` on commit 508b3ea gave `icp_r_v` 0.1014 V at slow and 0.1099 V at fast. The model bench at slow on the same commit measured I_cp 13.12 uA and gave a bandwidth of 2.104 to 2.409 MHz and a phase margin of 59.10 to 59.43 degrees over N = 10 to 16, as in the CI run of commit 0315a29 (2.10 to 2.41 MHz, 59.1 to 59.4 degrees), because the count now holds the scaling that the model applied before. A test in `tests/test_model_bench.py` runs `measure_charge` on drawn tables with the slow and fast capacitors and catches a second scaling.
