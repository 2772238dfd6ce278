Core layout: an off copy of the reset switch across Cp loads the summing node
=============================================================================

What was seen
-------------
The reset switch adds about 17 fF of wiring between pdin and va, in parallel with Cf, which
Cp must repeat for the ratio to hold at every capacitor skew. An off copy of the switch
(nmos 48/0.15 with its gate on vss, pmos 96/0.35 with its gate on vdda) across Cp was
considered first. An AC run of the kit's models at tt and 0.9 V gave 53 fF from the copy's
source side to still nodes and 47 fF from its drain side, against 1.1 fF for a packet switch.
Whichever side met plate A, the dummy would need the same junctions and overlaps, so about
100 fF more would sit on S in every up dump. The loop bench at ff_hot on the previous
extracted core, with 50 fF added from plate_a and from the dummy to vss, gave loop_bw
7.006 MHz against 7.352 MHz without them (row 7 MHz).

Cause
-----
The copy's coupling between its two ends is almost all wiring. The kit's model puts 0.006 fF
between drain and source of the open switch, while its junctions and gate overlaps, which a
copy brings along, load plate A with charge that moves in up packets only.

Fix
---
Only the switch's wiring is repeated: layout/core.py draws the reset switch's source and
drain strips, contacts, buses and columns (switch with wires_only) without diffusion, poly or
contacts to them, turned about the grid's centre so that its columns meet the cp spine as the
reset switch's meet the cf spine. Extraction gives 16.6 fF between plate_a and plate_b for
the copy and 10.6 fF from plate_a to vss, which the dummy's wire trim matches. With the whole
redraw, the loop bench gave loop_bw 7.29 MHz and pm_reset 49.9 degrees at ff_hot.
