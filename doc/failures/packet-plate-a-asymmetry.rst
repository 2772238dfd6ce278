Up packets larger than down packets
===================================

What was seen
-------------
With the first OTA and the estimated plate-A load of 4 fF of wire and three transmission
gates, the step bench at tt gave 2.55% of a packet for the up step and 0.19% for the down step
(schematic, ``signoff sim signoff/mimtally.toml step --corner tt --samples 0``). The row is 2%.

Cause
-----
Plate A is precharged to vrefp and meets S only in an up dump, so its parasitic adds
Cpar_A Vs to up packets alone. No value of Cf centres both directions once layout adds to
Cpar_A.

Fix
---
A dummy copy of plate A's wire and switch load is precharged to vrefn and joined to S with
plate A, which takes Cpar_A Vs back out. The same run then gave 0.32% and 0.19%.
