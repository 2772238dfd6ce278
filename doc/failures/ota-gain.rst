OTA open-loop gain short of 80 dB
=================================

What was seen
-------------
The first cut was a plain two-stage Miller OTA (lvt pair W 25 L 4, load W 35 L 4, no
cascodes). A dc servo bench gave 76.3 dB at tt. With cascodes on the pair only, the gain
reached 88 dB at tt but 76.2 dB at ff_hot.

Cause
-----
The second stage gave only about 33 dB, limited by the output conductance of the
L 2 current sink. At ff_hot the drain-source voltage of the load device xm4 equals the
source-gate voltage of xm6 (0.42 V against a saturation voltage of 0.26 V), so its
output conductance tripled. The first try at a sink cascode put xm7 into triode at
ff_hot because the vcn diode was too short (L 2).

Fix
---
NMOS cascodes on the pair with their gate diode referred to the tail node, an NMOS
cascode on the second-stage sink with an L 4 vcn diode, and a short xm6 (L 0.8) that
runs at a higher source-gate voltage than the load. The gain is now 80.9 dB at ff_hot
and 88.8 dB at tt.
