Comparator repeats its last decision
====================================

What was seen
-------------
In the first cut the NAND SR latch was driven straight from the StrongARM outputs x and y.
At tt the bench gave du3 = 2.0 us: the output stayed high through the four alternating
1 mV cycles and fell only at the 200 mV overload.

Cause
-----
The NAND input on the side that holds the latch has its lower nmos conducting, so its gate
sees the full channel capacitance, about 1 fF more than the other side. That imbalance
on x and y outweighs a few mV at the latch input and always favours the previous decision.

Fix
---
Each of x and y now drives two inverters before the SR latch. Both first inverters are in
the same state at every evaluation, so x and y carry equal loads. The alternating cycles
then resolved in 0.5 ns at tt.
