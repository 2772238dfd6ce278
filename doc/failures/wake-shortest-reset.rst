Integrator not settled at the end of the shortest reset
=======================================================

What was seen
-------------
The wake bench releases pd twice: 100 ns after a rising edge, and 4 ns before a falling edge,
which gives the shortest reset. va is settled when its spread over the sample instants of the
last three clocks in reset is at most 1 mV. On the extracted core (``signoff sim
signoff/mimtally.toml wake``), the first release passes and the second fails:

=======  ============================  ============================
corner   spread, release after rising  spread, release before falling
=======  ============================  ============================
tt       0.16 mV                       2.75 mV
ss_hot   0.37 mV                       4.02 mV
ff_hot   0.32 mV                       5.66 mV
=======  ============================  ============================

Cause
-----
The controller raises ready at the fourth falling edge after pd falls. Released 4 ns before an
edge, the reset holds three clocks and 4 ns, so the first of the last three sample instants
comes 0.5 us after the release. The macro is still waking there. nbias rises from vss on the
2 uA reference into the gates of every mirror in the macro and reaches its level only after
about 0.45 us, overshooting by 25 mV at tt. While it rises, the OTA's second stage pulls va
down by up to 165 mV (145 mV at ss_hot), and va returns to vmid between 0.45 and 0.6 us after
the release. The first sample instant of the short run lands on that return, 2.7 mV above its
settled value at tt. Released after a rising edge, the same transient is over long before the
first of the three instants, 0.65 us after the release. The waveforms of both releases agree
to within a millivolt once aligned on the release, so the power-down before the second release
is complete.

Fix
---
The controller now holds reset for five falling edges after pd falls, the two of the release
synchroniser among them, so reset lasts four whole clocks after the first edge. The shortest
reset is 2.0 us and the first of the three sample instants comes 1.0 us after the release;
the longest wake is 2.5 us, inside the specification's 5 us. The benches release pd 500 ns
earlier where they had room (ramp, power, fall) or run 500 ns longer (step, overload, wake).
A faster start of the bias, a short precharge of nbias toward its working level, was the
other way and was not tried.

Status
------
Fixed. With five reset edges the wake bench at tt reads a spread of 0.0000 mV for both
releases and wake_us 2.1506 us (``signoff sim signoff/mimtally.toml wake --corner tt``, the
overload detector in the macro).
