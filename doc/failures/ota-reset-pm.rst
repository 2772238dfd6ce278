OTA phase margin in the reset loop
==================================

What was seen
-------------
With out shorted to inn and 1.29 pF on the node, the phase margin was 34 to 41 degrees
over the corners while Rz was about 1/gm6 (3.7 kohm). With Rz raised to about 10 kohm
the margin at tt reached 58 degrees, but the corners then pulled apart, with 45.7 degrees
at ff_hot against 58 degrees at ss_cold (Cc 1.2 pF, 66 uA).

Cause
-----
The 1.29 pF load puts the second pole below the crossover unless the Rz zero cancels it.
The zero that suits ff_hot (low gm6, low poly resistance) is too low at ss_cold, where
the pair gm is 1.5 times higher and the resistance corner is high, so the zero lifts the
crossover into the third pole. Poly Rz can't track 1/gm6.

Fix
---
Rz is set at 9.0 kohm to split the margin between ss_cold and ff_hot, and the second
stage was raised to k = 22 to lift gm6 at ff_hot. The margin is 50.5 degrees at ff_hot
and 52.5 degrees at ss_cold, short of the 57 degree target and above the 45 degree limit.
