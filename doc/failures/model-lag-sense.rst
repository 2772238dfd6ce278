Model bench: lag and core leak taken against the sense record
=============================================================

What was seen
-------------
At tt on the extracted core the model's x ran ahead of the transistors' along the 0 to 60 nA
ramp, by 0.25 % of a packet at its end (residue_err_pct 0.2471 %), growing linearly with time
as a current of about 6.5 pA into S would. The fall record at a constant -60 nA showed no such
drift: 0.0069 % over its 20 clocks, where 6.5 pA would give 0.05 %.

Cause
-----
Two terms, both in the charge deck's reading rather than in the model's equations.

The model is driven by the programmed photocurrent plus the dark current, but the loop's lag
was taken against the sense source's record. While a current flows, S sits off vmid in
proportion to it (0.49 mV at 60 nA at tt), and the photodiode junction's capacitance gives up
Cj·ΔS (0.24 fC at 60 nA) through iphoto's node, not through the sense source. The sense
record therefore already holds that charge, and the lag measured against it (7.17 ns) lacked
it. Against the programmed current the same deck gives 11.15 ns. The model's x was then high
by g·i·4.0 ns/Vs, which is proportional to the current: 0.18 % of a packet at 60 nA. On the
ramp the current grows linearly with time, so the error did too. On the fall it is a constant
that the first residue takes out.

The core's own leakage into S was the drift of va less the sense record over two quiet clocks
of 500 ns. The sense current is good only to the simulator's abstol of 1 pA, about the size
of the junction's 2 pA at tt, and the two clocks read +5.07 and -3.42 pA. Their mean of 0.83 pA
stood for a leak of 0.03 pA, so the model drew 0.80 pA more than the circuit.

A scratch deck of the column without its controller, at reltol 1e-6 (129 s of CPU at tt),
showed both: 2.006 pA into S over ten quiet clocks at va = 0.89 V and 2.007 pA over four at
1.16 V, against 1.982 pA of junction from the operating point (core 0.03 pA), and a lag of
11.15 to 11.28 ns against the programmed current after a 0 to 60 nA ramp and when it stops.

With the lag corrected, a third term showed at 125 C, where 5.3 nA of dark current flows. The
packet ratios come from dumps with no programmed current, but the dark current still flows
and its carry (g·i_dark·carry_s, 0.023 % of a packet at ff_hot) was already in them. The model
then took it off each packet a second time, since it carries off the current at the window's
end, dark current included. At ff_hot each down packet of the fall moved the error by
-0.035 % of a packet, and the lag term on the ramp had hidden the same on the up packets.

Fix
---
The charge deck's lag is taken against the programmed current and the dark current, and the
core's leak is the drift of va in the quiet clocks less the junction's current from the
operating point. The gain, the packet ratios and the carry still come from the sense record,
over windows that see the same current at both ends, where the displacement charge cancels.
The ratios are then taken without the dark current's carry. Recomputed on the same tt run,
residue_err_pct reads 0.0446 %: 0.176 points came from the lag and 0.030 from the leak. What
remains grows with the packets moved, not with time.

The model bench was run once at each corner with the lag and leak corrected, and the ratios'
correction was applied to the same runs' outputs. residue_err_pct, the worse of the ramp and
the fall, against the figures before:

=======  ===========  ======================  =====================
corner   before       lag and leak corrected  ratios corrected too
=======  ===========  ======================  =====================
tt       0.2471 %     0.0445 %                0.0446 %
ss_cold  0.1861 %     0.0585 %                0.0586 %
ss_hot   0.1510 %     0.1562 %                0.0861 %
ff_hot   0.1444 %     0.1741 %                0.1608 %
=======  ===========  ======================  =====================

At ff_hot the earlier figure rested on two errors of opposite sign on the ramp. What is left
there grows by about 0.011 % of a packet with each up packet, and was not traced. count_diff is
0 at every corner, with no clock excused. The parameter files in model/params were written
again from these runs, and the model records from them.

Over a full-scale record (511 packets at 60 nA, 1.14 ms at tt) the lag term stays at 0.18 % of a
packet, set by the current at the sample, and cancels in a reading at constant current. The
leak term accumulates: 0.80 pA over 1.14 ms is 0.68 % of a packet at tt. The dark carry counted
twice at 125 C is a gain error, 0.023 % of a packet for each packet moved, so about 12 % of a
packet over 511 packets at ff_hot, which one calibration of the column would remove.
