Noise bench: charge read with a nominal Cf
==========================================

What was seen
-------------
The noise bench turned the rms noise at va into charge with a fixed Cf of 400 fF, and the
noise plot did the same. On the extracted core the feedback capacitance between pdin and va is
the eight 4.74 um MIM units (382.6 fF at tt, from the ramp bench's replica) plus 42.0 fF of
extracted wiring, 424.6 fF in all. The stretch row therefore read 1068 e- where the charge that
the residue reads was about 6% larger.

Cause
-----
The constant came from the schematic of stage 1, where Cf was eight 50 fF units and no wiring.
The Cf units were shrunk and the wiring extracted in stage 2, and the bench was not changed
with them.

Fix
---
The bench measures the feedback capacitance at each corner in the same deck: an AC run at
100 kHz with the photodiode current as the source, Cf being the imaginary part of
-iphoto/v(va) over 2π·100 kHz beside the noiseless 10 Mohm. At tt it reads 425.0 fF, and the
stretch row 1135 e- (signoff sim of the noise bench at tt). scripts/plot_noise.py reads the
same figure from the run's log. A first version indexed the AC result as a vector and ngspice
refused it ("indexing a scalar"); the row then showed as not measured, not as a value.
