Core layout: plate A coupled to the summing node
=================================================

What was seen
-------------
The first drawn array joined the top plates on met4 wires in the channels between rows, with
plate_a's spine on the left of the array and pdin's on the right. Extraction of the core
without the OTA (``signoff extract`` on a scratch configuration of kind analog) gave plate_a
16.1 fF to pdin and 9.9 fF to vss, 31.1 fF in all to nets other than plate_b and the dummy.
The dummy had 7.5 fF. A second drawing, with a met5 strap a row for each plate, raised
plate_a's coupling to pdin to 32.6 fF, since every strap crossed the other plate's top
plates.

Cause
-----
Plate A is at vrefp in precharge and meets S in an up dump. Its capacitance to any node
that holds still while it swings by Vs adds that charge to up packets. S is held at vmid by
the OTA, so plate A's coupling to pdin counts in full, the charge arriving at the next
precharge. The dummy matches only its own switch and bus, so the 23.6 fF left over made up
packets 5.9% larger than down packets (Qp is 120 fC).

Fix
---
Each top plate's wire now runs on met4 directly over its bottom plate's met3 wire, plate_a
over plate_b and pdin over va, in channels that each carry one of the two pairs, with the
plate_a and plate_b spines below the array and the pdin and va spines above it. No plate A
wire crosses or runs beside a pdin wire. The same extraction gives plate_a 5.4 fF to pdin
and 15.8 fF to nets other than plate_b and the dummy, against the dummy's 7.2 fF. The
remaining 8.5 fF (2.1% of a packet) lies in the array, mostly the top plates' fringe to
the substrate (0.6 fF a unit in Magic's extraction).
