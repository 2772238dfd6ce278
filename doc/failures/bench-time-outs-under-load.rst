Bench time-outs with the machine full
=====================================

What was seen
-------------
The clean-clone CI run of c3a03c3 ended SIGNOFF ERROR. Every row that ran was met, but the
ramp at ss_cold gave no value: ngspice had not finished after the bench's 10 minutes. The
same day, ``make model-params`` run beside ``make crossings`` (16 simulations on 8 cores)
lost all four model benches to their 15-minute time-out, and several step runs of the
crossings to their 5 minutes.

Cause
-----
A run's wall time grows with the load far more than its share of the cores suggests. The
step deck took 64 to 73 s of analysis time at tt with one other run beside it and 165 s with
the whole of CI on the machine, and the ramp at tt took 566 s of wall time in that CI run. The
model bench runs two ngspice processes, one of them the ramp, and the fall record added in
this stage made its block thread longer.

Fix
---
The time-outs were raised: the ramp to 25 minutes, the model bench to 25 minutes and the step
bench to 10 minutes. No deck was changed, and no row was eased. The crossings whose step runs
had timed out were run again alone. The CPU and wall times stand in the README under Benches.
