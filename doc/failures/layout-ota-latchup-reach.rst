OTA layout: latch-up reach at the bottom of xm7
===============================================

What was seen
-------------
After xm7 grew to W = 140 um (ten fingers of 14 um), Magic's DRC gave one LU.2 error at
(71.965, 28.315), the bottom edge of xm7's diffusion. The KLayout deck was clean.

Cause
-----
Magic grows the reach of each substrate tap to 15 um in steps of 0.84 um from the tap's
contacts. xm7 and xm7c hang 0.7 um under the vss rail, whose taps sit in the rail's middle,
so 14 um fingers put their far end about 0.2 um out of reach. The 11 um fingers of the
first drawing were inside it.

Fix
---
A p-tap now sits at each end of xm7, 0.4 um from its diffusion, tied to its outer source
strip. DRC is clean in both decks.
