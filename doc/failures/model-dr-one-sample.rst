Model bench: the dynamic range came from one sample's noise
===========================================================

What was seen
-------------
dr_db was 110.91 dB at tt, from 20·log10 of 511 packets over one sample's floor of 1156 e-
(qn 1135 e-, 89 e- below the band, 204 e- of dark shot noise in quadrature). 2000 dark
readings of the model's own noisy record gave 1618 e- rms at tt, so about 108 dB.

Cause
-----
A reading is the difference of two samples, so it holds each sample's noise twice. The
formula also left out the kT/C of the packets that the dark current moves during a record,
√(2·k·T·Cp) each, which grows with the count: at 125 C the dark current moves about 45
packets in a full-scale record at ff_hot.

Fix
---
The model carries every noise term in its records: qn and the noise below its band on each
sample, the dark current's shot noise as a walk through the strobe and sample instants, and
the kT/C of each packet moved, with the corner's temperature in the parameter file. q_read is
the rms of 2000 seeded dark readings over the full-scale record, run as one vectorised record
of 2000 rows, and dr_db = 20·log10(511·Vs·r_up/(g·q_read)). The model bench prints q_read_e
beside dr_db: 1618.5 e- and 107.99 dB at tt, 6499.9 e- and 94.69 dB at ff_hot (model bench
runs on the extracted core). The dynamic range stretch row is therefore missed at every corner.
