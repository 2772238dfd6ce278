OTA power-down current at ff_hot
================================

What was seen
-------------
The power-down transient gave 15.7 nA at ff_hot. Pulling the cascode gates to vss in
power-down raised it to 18.2 nA.

Cause
-----
The cascode bias mirror (xmb4, xmb1, xmb5) used pfet_01v8_lvt. With its gates at vdda it
still leaks about 3.7 nA per um of width at 125 C, and the new pull-downs gave that
current a path to vss.

Fix
---
The bias mirror now uses regular-Vt pfet_01v8, which has room at 1.62 V for a 1.2 uA
branch. Power-down current is 3.8 nA at ff_hot and 2.1 nA at ss_hot.
