OTA gain at the top of the swing
================================

What was seen
-------------
The ota bench judged its gain at va = 0.9 V alone. Judged at 0.45, 0.9 and 1.35 V and
taking the least (``signoff sim signoff/mimtally.toml ota`` at each corner, and
``crossings/crossings.toml`` at ff_hot_low_vdd, OTA schematic), it misses 80 dB at three
corners and at the crossing:

================  ========  ========  =========  ============
Corner            0.45 V    0.9 V     1.35 V     ota_gain_db
================  ========  ========  =========  ============
tt                89.30     88.84     85.42      85.42
ss_cold           89.48     88.66     78.91      78.91
ss_hot            87.18     86.34     69.46      69.46
ff_hot            80.64     80.93     79.74      79.74
ff_hot_low_vdd    80.56     80.16     63.46      63.46
================  ========  ========  =========  ============

Cause
-----
At 1.62 V the output device xm6 has 0.27 V across it at va = 1.35 V, against a saturation
voltage of 0.26 V at ss_hot (0.17 V at ss_cold), so its output conductance rises from
19.8 uS at va = 1.25 V to 50.8 uS at 1.35 V. An operating-point sweep of the bench at
ss_hot gives 80.9 dB at 1.2 V, 78.1 dB at 1.25 V, 74.3 dB at 1.3 V and 69.5 dB at 1.35 V.
At ff_hot the supply leaves headroom, and the gain sits near 80 dB over the whole swing,
limited by the output conductances at 125 C.

Attempts
--------
Three changes of xm6 alone were run through the same bench on copies of its decks. None
meets 80 dB at every corner:

- lvt, W 56 L 0.8: 73.9 dB at ss_hot, but 73.3 dB at ff_hot, because a wider xm6 runs at a
  lower source-gate voltage, which is the drain-source voltage of the load xm4.
- lvt, W 84 L 1: 76.5 dB at ss_hot and 77.0 dB at ff_hot, and the ideal reset-loop margin
  falls to 28.8 deg at ss_cold.
- regular Vt, W 56 L 0.8: over 100 dB at ff_hot, but at ss_cold its larger source-gate
  voltage pulls the load's drain down onto the pair cascodes (63.7 dB at 0.9 V, 7 mV of
  systematic offset).

Status
------
Open. The OTA is unchanged, since its layout must follow any change. The least gain costs
little charge: 69.5 dB with a feedback factor of about 0.3 leaves 1/(A·β) of about 0.1%,
and only while va is near the top of its swing. A fix needs the second stage
to swing within 0.2 V of a 1.62 V rail without starving the load mirror, for example a
cascoded load that sets xm4's drain apart from xm6's gate.
