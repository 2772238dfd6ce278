Overload threshold bench over its CPU budget
============================================

What was seen
-------------
The first threshold bench swept va over 42 clocks, 3 mV a clock, and took 90 s of CPU at tt,
against 10 s.

Cause
-----
Two detectors and the phases cell are about 360 transistors, and every clock edge costs
about 90 time points at reltol 1e-4, most of them from the phases cell's long-L chains. A
clock costs about 0.6 s whatever the sweep does between the edges.

Fix
---
va is a staircase of nine levels in k: 1.40, 1.50, 1.55, then 0.025 apart to 1.65, then 1.70
and 1.80. The edges of the row's band are decision levels, so the verdict does not depend on
the step, and the trip is found to 0.0125 around 1.6. The time step is limited to 100 ns, the
deck runs at reltol 3e-4 with klu, and the figures script keeps numpy's BLAS to one
thread. A run takes about 11 s of CPU at tt, still about a tenth over the budget.
