Model bench: plan values in the parameter files
===============================================

What was seen
-------------
Every parameter file said that its values came from the block benches, but beta was the
plan's 0.26, window_open_s the plan's 10 ns and the threshold deck ran at the tt slope of va
(0.141 V/us) at every corner. q_low_e read 0 at ss_hot and ff_hot with nothing printed to say
why. A known-answer test of the low-band noise also found that its band and the shot noise
taken out of it were counted in electrons of 1.602e-19 C and 1.602176634e-19 C.

Cause
-----
The three values were typed when the model bench was written. q_low_e clamped a negative
difference of powers to zero: at 125 C the band from 1 kHz to 100 kHz holds no more than the
shot noise of the dark current that the charge deck measures (1266 e- against 1292 e- at
ff_hot).

Fix
---
beta is measured at the corner by an AC run of the core with plate A on S (benches/model/beta.sp),
window_open_s from the dump switch gates in the charge run, and the threshold deck runs at the
slope that the corner's own g gives at 60 nA. The clock period, its high half and the sample
instant, which the benches set, are marked as typed in the file. The bench prints the band,
its shot noise and what remains (q_low_rest_e2), and says so when q_low_e is zero because the
record's shot noise stands for the whole band. Both integrals use one electron charge.

Model bench runs on the extracted core: beta 0.234 at tt and 0.229 at ff_hot, window_open_s
18.76 ns and 16.25 ns, slope 0.1413 and 0.1624 V/us, q_low_rest_e2 7887 e-² at tt and
-65640 e-² at ff_hot.
