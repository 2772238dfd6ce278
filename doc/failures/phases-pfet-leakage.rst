Phases: power-down leakage of short pfets
=========================================

What was seen
-------------
The first cut of the phases cell drew all logic with L = 0.15 um devices. In
``signoff sim signoff/mimtally.toml phases --corner ff_hot`` it gave
``phases_pd_na = 3922.6`` with every output low, and ``phases_power_uw = 10.7``
against 2.9 at tt. The tt, ss_cold and ss_hot runs stayed at or below 0.07 uA.

Cause
-----
A pfet_01v8 at L = 0.15 um leaks about 224 nA per um of width off at ff, 1.98 V
and 125 C, against 43 pA per um at L = 0.25 um (single-device operating points
in the same corner). The nfet_01v8 at L = 0.15 um leaks 0.22 nA per um. The
3.9 uA matches about 17 um of short pfet held off in power-down, and alone is
twice the macro's 2 uA power-down limit.

Fix
---
Every logic pfet is now L = 0.25 um, and the nfets stay at L = 0.15 um. The
same ff_hot run of the final cell gives ``phases_pd_na = 3.82`` and
``phases_power_uw = 4.59``. Other blocks with short pfets that are off in
power-down need the same change.
