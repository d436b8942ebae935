# PFD precharge fought its keeper

With the x-node keeper at W=0.42 L=0.5, the series precharge pfets barely won against the keeper nfet, so x rose about 3.7 ns after the clock fell and current flowed through the whole low phase. Power in `benches/blocks/pfd_tb.sp` at tt rose from 28 uW to 71 uW. The x keeper now uses L=2, which leaves the precharge a ratio of about six, and power is back to 28 uW.
