OTA layout: second stage shrunk to the kept sizes
=================================================

What was seen
-------------
With xm6, xm7c and xm7 changed in the size table to W = 28, 44 and 88 um and Rz to l = 8,
and nothing else moved, LVS of the core reported xota/vcn merged into vss. Magic's DRC gave
20 diff/tap.10 errors (n-well overlap of n-tap) at the top of xm6's tap column.

Cause
-----
The p-tap on the left of xm7 is placed 1 um above the bottom of xm7c. With 8.8 um fingers
instead of 14 um, that height fell on the met1 stub of xms5's drain to the vcn lane, which
ends beside the tap, so vcn was tied to the substrate tap. The n-taps beside xm6 stood at fixed
heights, and the highest one lay above the shorter xm6 and outside its well.

Fix
---
xm7's left tap is gone. Its 8.8 um fingers end about 10 um from the vss rail's taps, well
inside their latch-up reach, and the tap between xm7 and xm7c stays. The n-taps beside xm6
are now spread over its own height. xm6 is drawn as two 14 um fingers right of Cc, with out
rising from its drain into xm7c's drain bus and Rz on the right of that riser, which makes
the cell about 2 um narrower. DRC is clean in both decks and LVS matches.
