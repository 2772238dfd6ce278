Reset-loop margin at the low end of iref
========================================

What was seen
-------------
The loop bench was run with iref at 1.8 and 2.2 uA (``--at iref=1.8u,2.2u``) at the four
corners and at the seven crossings of ``crossings/crossings.toml``, on the extracted core.
Every figure is met at the four corners. At the crossing ss_hot_low_rc (ss, 1.62 V, 125 C,
resistors and capacitors low) pm_reset is 44.81 deg at 1.8 uA, against 45:

=======  =========  =========
iref     pm_reset   loop_bw
=======  =========  =========
1.80 uA  44.81 deg  6.68 MHz
1.85 uA  45.37 deg  6.84 MHz
1.90 uA  45.92 deg  6.99 MHz
2.00 uA  46.96 deg  7.32 MHz
2.20 uA  48.78 deg  7.95 MHz
=======  =========  =========

Cause
-----
The reset loop's margin moves with iref in opposite directions at the two slow corners. At
ss_hot_low_rc it falls with the current, 2.2 deg for the first 10%. At ss_cold it rises as
the current falls (55.99, 51.7 and 46.87 deg at 1.8, 2.0 and 2.2 uA), so no shift of the
nominal current helps both. Every bias current in the OTA is a copy of iref, so the
bias cell cannot hold the margin by itself: its reference diode sets nbias, and the tail
and second-stage sinks take their ratios from it.

Status
------
Open. With the OTA unchanged, the margin holds at every corner for 2 uA ± 10% and at every
crossing from 1.82 to 2.2 uA. Widening it needs the OTA: more second-stage current, or
Rz and Cc retuned, with the layout following.
