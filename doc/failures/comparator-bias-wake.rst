Comparator not ready at the first strobe after power-down
=========================================================

What was seen
-------------
The bias stack (four pfet_01v8_lvt, W 0.42, L 20) first had its gates at pd. At ss_hot the
0.6 V comparator got the first decision after wake-up wrong, 365 ns after pd fell, and dd3
read 1001 ns.

Cause
-----
The bias node stayed near 0 V until about 1 us, and dipped to -0.12 V through the stack's
34 um2 of gate when pd fell. The stack must build about 0.3 pC of channel charge through
its own MOhm-level resistance before it delivers current.

Fix
---
The stack gates now sit at vss, so it stays inverted in power-down, and an nfet_01v8_lvt
switch at its foot (gate pdb) opens instead. The bias is back within a few tens of ns and
the first decision is correct at every corner.
