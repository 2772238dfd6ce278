Comparator preamp too slow after an overload
============================================

What was seen
-------------
The first preamp had diode loads with a cross-coupled pair (pfet_01v8_lvt, W 2 and 1, L 2)
on a 0.28 uA tail. At ss_cold the 1 mV decision after a 200 mV overload came one cycle late
(du8 = 501 ns) and du10 found nothing, so cmp_delay_ns read 1e9, the bench's value for a
missed decision.

Cause
-----
During the overload the idle output rose to vdda, 0.63 V above its balanced level. With
half the tail (80 nA) into about 40 fF it slews back at 3 mV/ns and was still 80 mV away at
the next strobe.

Fix
---
The loads were replaced by pfet_01v8_lvt in triode (gate at vss, W 0.42), which bound the
swing to about twice the 0.1 V drop. With L 30 and the same tail, ss_hot still failed at
cycle 10: 8 mV of residue against a 2 mV signal, with a 68 ns time constant set mostly by
the load's own gate capacitance. That time constant scales with the square of drop over
current, so the tail was doubled and the loads shortened to L 15. Recovery is now about
20 ns and the decision after the overload takes 1.4 ns at ss_hot.
