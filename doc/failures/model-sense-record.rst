Model bench: the sense source's charge record is too noisy to drive the model
=============================================================================

What was seen
-------------
The first model bench drove the model with the charge that the ramp's sense source measured,
``integ(vsense#branch)`` on the ramp bench's own time points, as the plan asked. At tt on the
extracted core residue_err_pct read 3.86 %, with count_diff 0. Per clock the recorded charge
jumped by up to 0.5 fC from one clock to the next (0.608, 0.908, ... 2.267, 2.713 fC), while
the transistors' x rose by exactly 0.2354 % of a packet more each clock, as the programmed
0 to 60 nA ramp gives.

Cause
-----
The ramp bench runs at the default reltol of 1e-3. The sense source carries the current
spikes of the photodiode junction each time a plate meets S and the clock edges couple into
it. Integrated on the simulator's time points at that tolerance, those spikes leave errors of
a few tenths of a femtocoulomb a clock that do not cancel. The circuit itself, whose charge
goes to Cf, does not see them.

Fix
---
The model is driven by the photocurrent that the ramp deck programs into iphoto (read from the
deck that was simulated, exact on its PWL) plus the dark current measured at the same corner:
the junction's leakage at 0.9 V from an operating point in the charge deck, and the core's own
leakage into S from the drift of va in two quiet clocks. The residue error is then 0.46 %
at tt and 0.09 to 0.20 % at the other corners. The record-driven figure is still printed as record_residue_err_pct beside the
judged figures (3.99 % at tt, 3.18 % at ss_cold, 2.35 % at ss_hot, 0.86 % at ff_hot in the
model bench runs of the fixed script).
