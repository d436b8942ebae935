# Ring layout: drawing the plate resistors

The layout rules sheet gives no rules for the poly resistors, so the 24 `res_xhigh_po_0p35` plate resistors were drawn from the kit's own decks, and one resistor and one band unit (top plate on the node, plate to its switch, plate back to the node through its resistor) were put through signoff's DRC and LVS before the whole ring was drawn.

Magic reads a `res_xhigh_po` body where URPM (79/20), the poly resistor marker (66/13), poly and NPC overlap, and extracts w = 0.35 as the `_0p35` model. The body it reads ends 0.08 µm inside each end of 66/13 and its device adds 0.16 µm back, so the extracted l is the length of 66/13. Each head is poly 2.1 µm past the body with one licon slot of 0.19 × 2.0 µm (licon.1b, licon.1c), and Magic wants the head at least 2.16 µm long (xpc/li). NPC and PSDM go 0.095 and 0.11 µm round the poly, as the kit's PCell draws them. Values read from Magic's `sky130A.tech`: resistor width 0.35 µm, 0.21 µm between precision resistors, 0.48 µm to other poly and to diffusion, 0.525 µm to N+ diffusion. From the kit's KLayout deck `sky130A_mr.drc`: URPM width 1.27 µm and space 0.84 µm (urpm.1a, urpm.2).

A straight 68 µm resistor put its two ends 72 µm apart, and the trial's wire from the far head back to the node added 6.2 fF to the node. The resistor is therefore folded once, two legs of 33.575 µm 0.5 µm apart joined at the top, so that both heads sit beside the switch. Magic extracts the folded resistor with l = 68 exactly, and the trial unit's node then carried 0.95 fF of wiring to vss. The trial unit was clean in both DRC decks and matched in LVS.

A met1-to-met4 via stack needs 0.24 µm² of met3 (m3.6), so its met3 pad is drawn 0.5 µm square. Any met3 must stay 1.2 µm from a MIM bottom plate, so a via stack to the top plate's met4 cannot sit between plates.
