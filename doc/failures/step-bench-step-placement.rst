Step bench without a clean count step
=====================================

What was seen
-------------
In the first full ``signoff run``, the step bench at ss_cold ended before the down instance
had a clock after its step, and at 100 nA the ff_hot instance stepped in two clocks in a row,
so the measurement script found no step with a neighbour on both sides and stopped.

Cause
-----
The first residue after reset moves by up to a third of a packet over the corners (charge
injection of the reset switch, dark current), and the cap corners change the increment a
clock by 11% either way. At 60 nA the step could land on the sixth clock; at 100 nA the
overshoot at ff_hot left the residue above the threshold after one packet.

Fix
---
The bench drives 72 nA, 0.26 to 0.38 of a packet a clock, which puts the first step between
the third and fifth clock at every corner with no two steps in a row. The script takes every
step that has no step beside it and reports the worst.
