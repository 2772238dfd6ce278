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
Not made here, since it lies in the controller or the bias cell. Either of these would do:

- Hold reset for four whole clocks after pd's release: ready at the fifth falling edge after
  pd falls (one more flop after the two of the synchroniser). The shortest reset is then
  2.0 us, the three sample instants lie at least 1.0 us after the release, and the longest
  wake is 2.5 us, inside the plan's 2.5 us and the specification's 5 us.
- Start the bias faster: a brief precharge of nbias toward its working level when pd falls,
  so that the OTA is settled within about 0.4 us of the release.

Status
------
Open. The wake row (at most 5 us) and the spread row (at most 1 mV) fail on the second
release at tt, ss_hot and ff_hot (ss_cold was not run).
