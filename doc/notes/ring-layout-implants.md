# Ring layout: implant and well gaps

The first drawing of the whole ring drew each device's NSDM, PSDM, LVTN and nwell as the device's own rectangle, and the gaps between neighbours broke nsdm.1, psdm.1, lvtn.2 (0.38 µm), npc.2 (0.27 µm) and nwell.2a (1.27 µm) in both decks. The nwells that did not touch an n-tap also left 54 pfet bodies off vdd in LVS. The script now fills every gap below those spacings on these layers before it writes the GDS, so neighbouring wells and implants merge into one shape. An n-tap's own nwell is drawn 0.25 µm round the tap, since 0.18 µm left it under the 0.84 µm nwell width.
