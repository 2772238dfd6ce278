Core layout: packet ratio balanced at one capacitor skew
========================================================

What was seen
-------------
The first drawn core balanced the packet ratio by unit size. Its Cf units were 4.74 um
against 4.85 um for Cp, because the extracted wiring between pdin and va (42.0 fF, the reset
switch among it) exceeded the wiring between plate_a and plate_b (23.7 fF), and the dummy was
trimmed with a 9.68 fF MIM. The model bench gave r_dn 0.99771 at tt, 0.99120 at ff_hot (cap
low) and 1.0026 at ss_hot (cap high). The step bench gave disc 0.076% at tt, but 0.681% at tt
with low R and C and 0.455% with high R and C (crossings, extracted core).

Cause
-----
Extracted wiring is a fixed capacitance at every corner, while the MIM units move by about
11% at the cap corners. The ratio (Cp + 23.7 fF)/(Cf + 42.0 fF) equals one only where the
smaller Cf units make up the 18 fF of wiring that Cf carries beyond Cp's, that is at the
nominal skew. The dummy's trim MIM moved with the skew while the wire and junctions of plate A
that it stood for did not.

Fix
---
layout/core.py now draws the array as a 6 x 6 grid: the 4 x 4 common-centroid pattern (rows
ABBA, BAAB, BAAB, ABBA) inside a ring of 20 dummy units whose plates are both on vss. Every
unit is 4.85 um square. Each Cp unit joins a track in the gap on its right and each Cf unit
a track in the gap on its left, so each role has four full-height tracks of two units each,
with eight equal stubs, and Cf's tracks and spine are Cp's turned through 180 degrees. The reset switch's source and drain wiring is repeated, without its devices,
across Cp at the turned position (layout-reset-copy-load.rst). The dummy's trim is a longer
met4 wire ending in a met4 plate over a vss met3 plate, sized so that the dummy's extracted
load to still nodes (42.76 fF) matches plate A's (42.69 fF).

``signoff extract signoff/core.toml core`` then gives 47.04 fF between pdin and va and
46.30 fF between plate_a and plate_b. The step bench on the extracted core
(``signoff sim signoff/mimtally.toml step`` and ``signoff sim crossings/crossings.toml step``,
one corner each, no mismatch) gave:

=========== ========== ========== ========
corner      disc_up %  disc_dn %  disc %
=========== ========== ========== ========
tt          0.0663     0.0112     0.0663
tt_low_rc   0.0562     0.0050     0.0562
tt_high_rc  0.0734     0.0256     0.0734
ss_cold     0.0441     0.0909     0.0909
ss_hot      0.0456     0.0329     0.0456
ff_hot      0.0761     0.0256     0.0761
=========== ========== ========== ========
