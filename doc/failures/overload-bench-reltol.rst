Overload threshold bench wrong at the default reltol
====================================================

What was seen
-------------
With reltol 1e-3, which would have halved the run time, the threshold bench's sweep flagged
decisions with va 37 mV below the trip at the tap, and over fell while the strobe rose,
between two decisions. The figures script refused the run, because over must hold its level
from one decision to the next. The same happened with gear integration.

Cause
-----
At the default tolerance the steps taken across a clock edge after a long quiet stretch
leave the StrongARM's regeneration nodes and the SR latch far enough off that the latch
flips. It is numerical: the same sweep at reltol 1e-4 is clean.

Fix
---
The bench runs at reltol 3e-4 with bypass and klu. A sweep of va in 0.45 mV steps then gave
monotonic decisions at tt, ss_cold and ff_hot, tripping within 0.5 mV of the reference at
the tap, as plain reltol 1e-4 with a 2 ns step did at tt. trtol 20, tried for speed, is left
out: with it decisions within 3 mV of the trip at va came out either way, while trtol 10 and
14 were clean.
