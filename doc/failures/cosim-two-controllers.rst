Second controller in one ngspice run
====================================

What was seen
-------------
With a d_cosim instance in each of the step bench's two columns, ngspice warned
"mismatched XSPICE/co-simulator input counts: 4/0" for the second one, whose outputs never
moved.

Cause
-----
The Icarus interface runs one simulation a process.

Fix
---
The wrapper takes a parameter COLUMNS, and the step bench loads one build with two
controllers (``build/rtl/controller_x2.vvp``).
