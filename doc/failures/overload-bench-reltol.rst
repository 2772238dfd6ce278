Overload threshold bench misdecides with loose numerics
=======================================================

What was seen
-------------
With reltol 1e-3, which would have halved the run time, the threshold bench's sweep flagged
decisions with va 37 mV below the trip at the tap, and over fell while the strobe rose,
between two decisions. The figures script refused the run, because over must hold its level
from one decision to the next. The same happened with gear integration. Later, with reltol
3e-4 and bypass, four of 75 mismatch samples at ss_cold and ss_hot flagged the decision
after the 30 mV step of va from k = 1.40 to 1.50 and cleared the next, so their flags were
not monotonic and the runs gave no value. trtol 20 without bypass gave decisions within 3 mV
of the trip at va that came out either way at tt.

Cause
-----
The steps taken across a clock edge, or across a step of va, after a long quiet stretch leave
the StrongARM's regeneration nodes and the SR latch far enough off that a decision or the
latch flips. With bypass, device models are not re-evaluated for small changes of their
terminals, which a StrongARM starting from near balance cannot afford. It is numerical: the
same samples at plain reltol 1e-4 with a 2 ns step are monotonic.

Fix
---
The bench runs at reltol 3e-4 with klu and no bypass. A sweep of va in 0.45 mV steps then gave
the same monotonic decisions as plain reltol 1e-4 at tt, tripping within 0.3 mV of the
reference at the tap, and the four samples that had misdecided gave the same decisions as
plain reltol 1e-4.
