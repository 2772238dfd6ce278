OTA noise above the integrating loop crossover
==============================================

What was seen
-------------
The noise bench (.noise at va with no packet events, 100 kHz to 1 GHz, times Cf) read
1167 e- rms at tt on the schematic, against the stretch row of 300 e- and the plan's 600 e-.
The density at va is about 50 nV/√Hz up to 10 MHz and still 33 nV/√Hz at 100 MHz. Integrated
from 100 kHz it reaches 390 e- at 10 MHz, 977 e- at 100 MHz and 1152 e- at 316 MHz, so nearly
nine tenths of the noise power lies above the 9 MHz loop crossover.

Cause
-----
The per-device contributions of the .noise run (share of the integrated power at tt, Cc 1.2 pF,
Rz 8.9 kohm) are:

===================================================  =====  ======================
Devices                                              Share  Band
===================================================  =====  ======================
tail xm5, vcas branch, bias diode, reference mirror  37%    in band, 10 to 100 MHz
second stage xm7, xm6, xm7c and the vcn branch       25%    10 to 300 MHz
input pair xm1, xm2                                  20%    in band
Rz                                                   7%     20 to 200 MHz
load xm3, xm4                                        7%     in band
===================================================  =====  ======================

Three transfers set the figure.

The transimpedance from a current into n2 to va is about 9 kohm from 100 kHz to 100 MHz. In
band it is the noise gain over gm1 (about 3.3/356 uS). Above the crossover it stays near
Rz - 1/gm6 (6.4 kohm), because the Rz zero flattens the open-loop gain there. The ratio of
the two is the integrating crossover over the zero frequency, about 0.7 here, so every noise
current at n2 (the pair's own, the load's, the cascodes') is integrated out to the second
pole near 150 MHz.

Noise in the tail current reaches va even in band. The tail voltage (1.2 kohm to a current
at the tail) couples into S through the gate-source capacitance of xm1 (355 fF), while the
gate of xm2 sits on the low impedance of vmid, so va moves by about Cgs1/Cf times the tail
voltage. Above the load mirror's pole (8.8 MHz, since xm3 and xm4 carry 1.2 pF of gate
capacitance each at L 4) half of the tail current reaches n2 uncancelled. The tail, the vcas
branch that feeds the tail node, and nbias itself all run at gm/ID 17, which the bias cell
sets for every sink.

The second-stage sink xm7 (gm/ID 17, gm 815 uS) has twice the gm of xm6, and its noise
current reaches va through the output impedance of the second stage, which is about 1/gm6 at
best and nearer Rz above the zero.

Removing the zero alone shows the bound of the first transfer: with Rz at 3.0 kohm (l 2), near
1/gm6, the figure is 906 e-, with pm 57 deg and pm_reset 28 deg at tt, and a peak of 67 nV/√Hz at
10 MHz.

Attempts
--------
Unless a line says otherwise, every figure is from the schematic. Each attempt was judged first on the noise bench at tt
and on the loop and ota benches at the four corners (pm, pm_reset and loop_bw from the loop
bench, ota_gain from the ota bench). Only the kept attempt went on to the other benches.

Attempt 1: Rz alone
~~~~~~~~~~~~~~~~~~~
Rz went from 8.9 to 5.9 kohm (l 8 to 5) to lift the zero above the integrating crossover.
The noise fell to 964 e-, but pm_reset fell to 39.5 deg at ff_hot, where gm6 is lowest and the
poly resistance is low. Rejected.

Attempt 2: a higher second pole and a lower Rz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The second stage went from k = 22 to k = 30 (xm7 W 120, xm7c W 60) with xm6 widened in
proportion (W 38), so its source-gate voltage and the load's drain voltage stay as they were,
and Rz went to 4.9 kohm (l 4). The noise fell to 956 e-, but pm_reset was 44.8 deg at ff_hot.
Rejected.

Attempt 3: a larger second stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The second stage went to k = 35 (xm7 W 140, xm7c W 70, xm6 W 45) and Rz to 4.9 kohm (l 4).

=====================  =====  =======  ======  ======
Row                    tt     ss_cold  ss_hot  ff_hot
=====================  =====  =======  ======  ======
noise, e- rms          982
noise before           1167
pm, deg                71.8   81.5     74.0    64.8
pm before              82.8   96.4     85.1    71.5
pm_reset, deg          60.8   70.0     62.4    49.7
pm_reset before        62.3   52.7     64.0    54.2
loop_bw, MHz           8.85   12.2     7.16    7.37
loop_bw before         9.32   14.9     7.64    7.48
ota_gain, dB           88.8   88.5     86.2    80.9
ota_gain before        88.8   88.5     86.2    80.9
=====================  =====  =======  ======  ======

With the core drawn and extracted from these sizes, the noise bench read 916 e- at tt.

The OTA drew 110 uA instead of 82 uA, so active power at tt rose from 153 uW to 206 uW
(power bench), against the row of 220 uW. Every row stayed met, but the power row's margin
fell from 67 to 14 uW, loop_bw at ss_hot from 0.64 to 0.16 MHz over its row and pm_reset at
ff_hot from 9 to 5 deg, for 16% less noise on a stretch row. Attempt 3 was therefore not kept,
and the OTA of stage 1 is the one that is drawn. The noise figure of the drawn OTA and its
spectrum are in the README.

What is left
------------
The stretch row is out of reach with the stage-1 OTA and this capacitance on S, after three
recorded attempts. The in-band density of 49 nV/√Hz, over the noise bandwidth of an ideal
single-pole loop at the 8.9 MHz crossover, already gives about 460 e-. Of that density the pair gives 35 nV/√Hz, the tail and nbias path
24 nV/√Hz and the load 18 nV/√Hz. Beyond this attempt the figure needs one of the following,
each a change of topology or of a block other than the OTA: a zero that is only present in
reset (Rz switched), so that the integrating loop sees Rz near 1/gm6; sinks biased in strong
inversion (lower gm/ID in the bias cell, or degenerated sinks); or less capacitance on S, which
raises the feedback factor and allows a larger Cc at the same loop bandwidth.

The figures in this note multiply the noise at va by a nominal Cf of 400 fF, as the noise
bench did then. The bench now measures the feedback capacitance in its own deck (425 fF at tt
on the extracted core, doc/failures/noise-bench-nominal-cf.rst), and reads 1135 e- for the
drawn OTA; the attempts would read about 6% more on the extracted core as well.
