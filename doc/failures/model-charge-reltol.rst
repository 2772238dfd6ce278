Model bench: packet ratios need reltol 1e-5
===========================================

What was seen
-------------
The charge deck, one column for fourteen clocks with the dump requests from sources, was run
at tt at three tolerances. r_up read 1.00078 at reltol 1e-4, 0.998918 at 1e-5 and 0.998924
at 1e-6; r_dn read 0.99345, 0.997627 and 0.997648. Tighter absolute tolerances (abstol 1e-15,
vntol 1e-8, chgtol 1e-18) stopped the run with "timestep too small" at 5 ns.

Cause
-----
A packet is a 0.3 V step that the model needs to 0.01 %, 30 uV. At reltol 1e-4 the charge
that the switch transients leave is resolved to about 0.3 % of a packet.

Fix
---
The charge deck sets reltol 1e-5 with the default absolute tolerances: within 0.002 % of the
1e-6 figures for 40 s of CPU instead of 85 s. The threshold deck needs only 0.1 mV and runs
at 1e-4.
