# Ring layout: p-taps within 15 µm

Magic's full rules fail every n-diffusion that is 15 µm or more from a p-tap (LU.2). The first clean drawing had its p-taps beside the tails only, and the pair devices above a 40 µm tail, and the band switches, which had no tap at all, failed. Every pair row now has a p-tap strip as tall as the pair, the tails' taps are as tall as the tails, each first stage has a tap in its nfet row, and each band switch has a tap of its own beside it, tied to the row's vss track.
