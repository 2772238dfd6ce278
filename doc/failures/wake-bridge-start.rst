Wake-up read from the bridge's start
====================================

What was seen
-------------
The first wake run at tt printed wake_us = 0.35, less than the four clocks of reset.

Cause
-----
The measure of ready's rising edge found the read-out bridge leaving its undefined level at
0.16 ns, before pd was even asserted.

Fix
---
Every edge in the wake bench is searched for after pd falls. The run then gave 1.65 us.
