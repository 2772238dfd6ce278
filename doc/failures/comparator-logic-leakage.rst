Comparator power-down current at ff, 125 C
==========================================

What was seen
-------------
With every logic pmos at L 0.15, the ff_hot run printed cmp_pd_na = 968 and an active
cmp_power_uw of 4.5, against 1.4 nA at tt.

Cause
-----
An off sky130_fd_pr__pfet_01v8 at L 0.15 leaks about 0.22 uA per um of width at ff and
125 C (0.38 uA in the 2 um inverter that drives en alone). At L 0.25 the same device leaks
29 pA per um.

Fix
---
All logic and latch pmos were moved to L 0.25. The ff_hot figures became cmp_pd_na = 1.9
and cmp_power_uw = 2.0. The delay grew by 0.17 ns at ff_hot, which the 20 ns budget
easily absorbs.
