Integrating loop bandwidth at ss_hot
====================================

What was seen
-------------
With the tail at k = 11 the loop unity-gain frequency with Cp on S was 5.85 MHz at ss_hot
(Cc 1.2 pF), and 4.65 MHz once Cc was raised to 1.6 pF for margin in the reset loop,
against the 7 MHz row.

Cause
-----
Three things take bandwidth at ss_hot. The pair gm/ID falls to 20 at 125 C, the high
capacitor corner makes Cc 11 percent larger, and the input capacitance of the OTA
(about 300 fF, not 200 fF) lowers the feedback factor with Cp on to 0.235.

Fix
---
Cc went back to its 1.2 pF floor and the tail to k = 14 (15 uA a side). The loop
frequency is now 7.13 MHz at ss_hot. The supply current rose from 66 uA to 82 uA at tt.
