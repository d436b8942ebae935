# Ring layout: a source strip that stopped short

LVS found the sources of the eight band2 switches on a net of their own. The met1 that joined each switch's source strip to the vss track ended at a fixed height, which reached the strips of the 1.68 and 3.36 µm switches but stopped 0.1 µm short of the 6.72 µm switch, whose contacts start higher up. The join now runs to the middle of the strip whatever the width.
