Step bench far over its CPU budget
==================================

What was seen
-------------
The first step bench took 3.5 minutes at tt (``tran 0.2n``), against 30 s.

Cause
-----
ngspice limits its time step to the print step when no limit is given, so 0.2 ns forced
34,000 points. The tighter reltol of 1e-4 cost another third.

Fix
---
The whole-circuit decks print every 10 ns (5 ns for wake and power) and run at the default
reltol. The step bench now takes 33 to 44 s of CPU (35 s in the run that the README names), still
over, as the README lists.
