CI over its CPU time with the overload detector in the column
=============================================================

What was seen
-------------
The first clean-clone ``.ci/run`` with the overload detector in the macro (commit ce958fc) took
1976 s of wall time and 14480 s of CPU time on 8 cores, against 10,000 CPU-s. On a 2-core
machine that is about two hours of wall time, CI's whole limit. The step bench's 87 runs in
that run took 7489 s of ngspice analysis time, 86 s a run with CI on the machine; the
comparator bench's 54 runs took about 27 s each.

Cause
-----
The detector about doubles a step run. Scratch copies of the step bench at tt, run alone, took
33 s of analysis without the detector, 63 s with it, 50 s with its two comparators left out and
45 s with its divider and MIM as ideal elements as well. Every run of the whole circuit pays
for it: the step bench alone runs 95 times in CI (four corners, two iref values, 75 mismatch
samples, the core configuration and a planted fault), and the ramp, model, power, wake and
overload benches hold it too. The comparator bench carried the detector beside the two
comparators, so that the kick of all three on va could be summed, in all 54 runs of its
offset search.

Fix
---
The kick of both comparators and the detector is summed in a bench of its own
(benches/kick.sp, four runs), on a fixture that it shares with the comparator bench, whose 54
runs leave the detector out. That saves about 900 CPU-s.

Taking the detector's enable from the phase generator's own delayed strobe instead of a
chain of its own was tried and not kept: the step bench at tt took 111.7 s against 112.9 s
(both runs with CI on the machine), no saving to speak of, for a change of two cells' ports.

Status
------
Open. The clean-clone run of 2c064e1, with the kick bench and nothing else on the machine,
took 1820 s of wall time and 13241 CPU-s, at least 6620 s of wall time on two cores. CI's CPU
time stands in signoff/pending with that figure.
Halving the step bench's cost needs a detector that is cheaper to simulate (one comparator
for both thresholds, or a lighter latch) or fewer whole-circuit mismatch runs, and neither was
attempted here.
