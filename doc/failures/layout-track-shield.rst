Core layout: a track beside the other role's units
===================================================

What was seen
-------------
The first drawing of the ringed array put each role's tracks 1.34 um from the units in the
gap (Magic's capm.11), with one vss line down the middle of each gap between a cp track and
a cf track, at a pitch of 9.6 um. Extraction gave 3.86 fF between plate_b and va, where the
previous core had none.

Cause
-----
A cp track runs the full height of the gap on its left, past the Cf units of the same
column, and a cf track runs past that column's Cp units. Each track's met3 faced the other
role's bottom plates across 1.2 um. Plate B sits on S during a down dump, so capacitance
between plate_b and va acts as feedback capacitance for down packets alone, about 0.9% of a
packet here.

Fix
---
A vss met3 line 0.3 um wide now runs between each track and every unit of the other role
that it passes, 1.34 um from that unit's capm, joined to the lines between the rows. The
pitch went up to 10.8 um. plate_b to va fell below 0.001 fF, and pdin to va and plate_a to
plate_b stayed within 0.8 fF of each other.
