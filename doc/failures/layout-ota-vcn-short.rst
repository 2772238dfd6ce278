OTA layout: vcn shorted to d7
=============================

What was seen
-------------
LVS of the OTA alone reported 17 nets in the layout against 18 in the schematic. The
unmatched layout net held the gates of xmb6 and xm7c and the sources and drains of xmb6,
xms5, xmb5, xm7 and xm7c, so vcn and d7 had merged.

Cause
-----
vcn crossed xm7 on met2, 0.24 um above the top of xm7's drain strips. xm7 is drawn turned
over, source bus up against the vss rail. After a change in layout/devices.py a multi-finger
MOSFET drew its drain bus on met2 beyond the source bus, and in the turned xm7 that bus lay
across the vcn wire.

Fix
---
vcn now crosses xm7 on met3, with a via stack at the bias block's vcn lane and another on a
stub of xm7c's gate. Nothing in the layout depends on where the primitive puts its drain
bus. LVS matches with either form of mosfet() in layout/devices.py.
