# Divider testbench comparison operators

The first run of `benches/blocks/divider_tb.sp` (tt) printed "ambiguous output redirect" once per case, because ngspice reads `>` in a `let` line inside `.control` as an output redirect. The `let` that counted bad periods was skipped and kept its earlier value of 0, so a miscount would have passed unseen. The testbench now uses `gt` and `lt` in every comparison, and the rerun prints no such error.
