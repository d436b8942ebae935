# Ring layout: mirror-image nets on stacked tracks

The first clean drawing failed the node check in three groups: ring nodes by 1.04 fF, oa/ob by 1.25 fF and x/y by 1.24 fF. The four copies of each block agreed within 0.05 fF, so the difference lay between the two halves of a block. Each channel gave every net its own row in the order its pins were met from left to right, so a net from the right half always sat one or more rows below its left-hand twin. The lower track saw other neighbouring tracks, and its links from the row above crossed more tracks (ob0 carried 4.88 fF to vdd and 3.16 fF to vss against 4.19 and 2.84 fF on oa0).

A net and its mirror image now share one row wherever their tracks do not overlap, the left net on the left and its twin on the right, so both see exactly the same tracks above and below. Pairs whose tracks overlap (oa and ob under the first stage's loads, x and y under its pfets and nfets) take the top two rows of their side of the channel, and a pair that overlaps in more than one channel swaps its two rows from one channel to the next. The end delay cells also lacked the neighbouring cell's node riser 2 µm outside them, which left n3 and n4 low, so a vss riser now stands in each of those two places. These two changes brought the groups to 0.63, 0.27, 0.24 and 0.04 fF. The rest of the ring node spread came from the band bank's stubs, which fall between the core's stubs on the bus at different distances, so the columns were put in the node order that gave the smallest spread (0.36 fF) in the extraction.
