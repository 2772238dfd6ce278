Design review
=============

The plan of Mimtally was reviewed before any design work, by reading and hand arithmetic.
Each finding below came with a failing case. The table gives the fix that the plan took and
the run that now covers it. Every run named here is a bench of ``signoff run
signoff/mimtally.toml`` on the schematic (kind models, corners tt, ss_cold, ss_hot and ff_hot),
unless a later stage is named. Since stage 2 the core in that configuration is the extracted
layout. Figures are in the README's table of results.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A down step from reset: an unsigned count clears to 0 and saturates there, so the
       reversed-current step moves a packet with no count step and disc is about 100%.
     - serious
     - The count is 10-bit two's complement from -512 to +511, saturating at both ends with a
       sticky ovf.
     - step bench, down instance (disc, disc_mismatch); the logic bench drives the controller
       to both saturations and checks the count against its reference model (logic row).
   * - 2
     - The strobe on the edge that ends the dump lets 10 mV of comparator kickback reach S and
       stay on Cp: 0.8% of a packet a comparator.
     - serious
     - phases raises the strobe at least 5 ns after the dump switches open.
     - step bench, row strobe_margin (measured at the transmission-gate gates in the packet
       network), every corner; phases bench, every corner.
   * - 3
     - The packet-error budget sums to 2.0 to 2.6%.
     - serious
     - Cp = Cf = 400 fF, OTA offset at most 2.4 mV, gain at least 80 dB, loop bandwidth at
       least 7 MHz at ss_hot, random terms in quadrature.
     - ota bench (rows ota_gain, ota_offset), loop bench (loop_bw), step bench (disc) at every
       corner; disc_mismatch, 25 samples at ss_cold and ss_hot.
   * - 4
     - Headroom at slow transistors, 1.62 V and low capacitance: va reaches 1.43 V.
     - serious
     - Cf = 400 fF, the plate-A kick kept at 25 mV, va from 0.40 to 1.40 V.
     - ramp bench, row headroom (va, S and both plates), every corner. The cap-low crossing is
       stage 2.
   * - 5
     - Dark current of 3.7 nA at 125 C is missed by a model of gain, bandwidth, ratio, offset
       and noise, and va drifts after rst falls, so it cannot be judged after ready.
     - serious
     - The model takes the dark current and the first residue from the transistors; wake
       judges va while rst is still high.
     - wake bench, every corner (va is judged up to 5 ns before rst falls); model bench,
       model_count and model_residue at every corner (the dark current at 0.9 V and the core's
       own leakage into S measured at the corner, the first residue and count from the ramp).
   * - 6
     - In power-down nbias is pulled to vss while iref still flows, and a vdda-only figure
       does not see it.
     - serious
     - The iref path opens in power-down; pd_ua counts vdda and iref.
     - power bench (pd_current at ff_hot), through a sense source at the iref pin; wake bench
       prints the iref pin's recovery.
   * - 7
     - A reset switch of 2 to 30 kohm adds lag at the reset loop's crossover: 39 to 44 deg.
     - serious
     - At least 57 deg with an ideal short, and the reset switch under 300 ohm or over 100 kohm
       at every corner.
     - loop bench, pm_reset with the real switch and row reset_switch, every corner; the ota
       bench prints the ideal-short margin.
   * - 8
     - CI time of about 190 CPU-minutes.
     - serious
     - Ramp at most 3 min, step at most 30 s a run, faults aimed at short rows, CPU time of
       every bench measured.
     - the CPU time of every bench and of CI in the README. The step bench takes 35 s, over
       its 30 s.
   * - 9
     - The residue sampled at the falling edge sees the comparators' reset kick.
     - minor
     - Residue read 5 ns before the falling edge.
     - ramp and step measurement scripts (a test checks the sample instant).
   * - 10
     - dump_up changes at the falling edge while the window opens 3 ns later, so a switch can
       close on the old request.
     - minor
     - The dump window opens at least 10 ns after the falling edge; bridge delays under 1 ns.
     - step bench, row window_margin at the switch gates, every corner; ramp miscount at
       ff_hot.
   * - 11
     - Settling to 0.05% needs 242 ns at 5 MHz, more than the window.
     - minor
     - Loop bandwidth at least 7 MHz at ss_hot.
     - loop bench, row loop_bw, every corner; step bench.
   * - 12
     - About 464 e- of noise at Cc = 0.5 pF; the vmid network adds 55 e-.
     - minor
     - Cc at least 1.2 pF; the band is stated.
     - noise bench (stretch row), tt, 100 kHz to 1 GHz, reference resistors included.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - Outcome
   * - 1
     - Plate A's parasitic makes up packets larger than down packets by Cpar_A Vs, which no Cf
       can centre once layout adds to it.
     - Held. With the estimated plate-A load alone (4 fF of wire and three transmission gates)
       the step bench at tt gave 2.55% for the up step and 0.19% for the down step. The packet
       network now holds a dummy copy of plate A's wire and switch load, precharged to vrefn
       and joined to S with plate A, so it takes Cpar_A Vs back out of every up packet. The
       same run then gave 0.32% and 0.19%. The dummy is matched to plate A again after
       extraction (stage 2). vrefn is therefore a port of packet and core.
   * - 2
     - A miscount taken clock by clock reads zero when a comparator is dead or a leak inside
       the core adds charge.
     - Held for the clock-by-clock figure. The ramp's miscount compares the total count since
       ready with round(Q/(Cf Vs) - (lambda - lambda0)) at every clock, where Q is the charge
       that the photodiode source and junction took from S (a sense source in series with
       both) and Cf is the kit MIM's value at the corner, from a replica in the deck. The
       clock-by-clock figure is printed beside it as miscount_step. Pytest cases on synthetic
       waveforms with a dead up comparator and with a 5 nA leak in the core fail the total
       figure; neither case was run on the transistors.

Findings on stage 1 and on the plan for stages 2 and 3
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Noise at tt is 1136 e-, not 360 e-: 65% of the power at va lies above the 9 MHz loop
       crossover, where the Rz zero flattens the OTA's gain.
     - serious (stretch row)
     - Three recorded attempts on Rz and the second stage (doc/failures/ota-noise.rst)
       reached 956 to 982 e- on the schematic. The first two missed pm_reset at ff_hot, the
       third cost 53 uW of active power and most of the margin of loop_bw and pm_reset, so
       the stage-1 OTA was kept and drawn. Cc is now 1.15 pF.
     - noise bench at tt on the extracted core (1135 e- in the clean-clone CI run that the
       README names), stretch row, listed in signoff/pending with its best figure.
   * - 14
     - The comparator bench measured nothing in 9 of 12 mismatch samples at ss_cold.
     - serious
     - Decisions at the found threshold plus or minus 1 mV, offset search over 25 mV. The
       25-sample runs then showed a real hysteresis of over 1 mV and an offset of 20.04 mV
       (doc/failures/comparator-mismatch.rst): the strongarm's tail node is now reset and
       the preamp current doubled.
     - comparator bench, 25 samples at ss_cold and ss_hot (row comparator_offset_mismatch).
   * - 15
     - Offsets were never run under mismatch.
     - minor
     - Rows for the OTA offset (at most 2.4 mV) and the comparators' offset (at most 20 mV)
       in every one of 25 samples.
     - ota and comparator benches, rows ota_offset_mismatch and comparator_offset_mismatch
       at ss_cold and ss_hot.
   * - 16
     - The model has no charge gain, and Cf nominal differs from the circuit's by up to 1.4
       packets over the ramp.
     - serious
     - g is measured on the extracted core with a known charge (the model bench's charge
       deck: +100 nA and -100 nA for a clock each, g the mean of both, which agree within
       0.01 %). The ramp's count check takes Cf as the replica's MIM units plus the wiring
       that the extraction puts between pdin and va.
     - model bench, model_residue at every corner (g_v_per_pc printed); ramp bench
       (cf_wiring_ff printed).
   * - 17
     - The model's planned accuracies overspend model_residue at ff_hot.
     - serious
     - The model runs noiseless for the comparison, with g, r_up and r_dn from a one-column
       deck at reltol 1e-5. It is driven by the photocurrent that the ramp deck programs plus
       the dark current measured at the corner (the junction at 0.9 V and the core's own
       leakage), not by the sense source's record, which the ramp's reltol of 1e-3 leaves
       noisy by a few tenths of a femtocoulomb a clock (3.99 % at tt when it drove the model,
       doc/failures/model-sense-record.rst). Two terms that the plan did not have were found
       on the way: the charge that a packet carries off with S's tracking error while a
       current flows (carry_s, doc/failures/model-packet-carry.rst) and the comparators'
       decision instant, which the preamplifier's lag puts 11 to 19 ns before the
       strobe's edge (found from thresholds at two slopes of va).
     - model bench, model_residue at every corner (record_residue_err_pct printed beside it).
   * - 18
     - model_count as a clock-by-clock figure is near chance.
     - serious
     - residue_err_pct on x = m + lambda, count_diff at the end of the ramp (since stage 4
       at every clock, finding 25), and
       count_clocks_differ printed beside them. Thresholds come from a bisection to 0.1 mV
       of va at the strobe instant, with va still and with va rising at the ramp's end slope.
     - model bench, model_count at every corner (count_clocks_differ printed).
   * - 19
     - The loop bench instantiated the OTA and the network apart, so pm and pm_reset never
       saw the extracted core.
     - serious
     - core has an ota_out port, joined to va in afe.spice; the loop bench opens the loop
       between the two ports.
     - loop bench on the extracted core, rows pm, pm_reset, loop_bw, every corner.
   * - 20
     - Under a layout fault only nets labelled in the top cell can be probed.
     - serious
     - plate_a, plate_b, dummy, as_b and bs_b are nets of the core (ports of packet) and
       carry labels in the core's top cell.
     - signoff extract (the five nets in build/extracted/core.spice); ramp and step benches
       probe them on the extracted core.
   * - 21
     - DR at 125 C is overstated without the dark current's shot noise.
     - minor
     - q_floor holds the .noise estimate, the noise from 1 kHz (about one over the record)
       to the .noise band less the junction's shot noise there, and the dark current's
       shot noise over the record.
     - model bench, dr_db at every corner (dynamic_range stretch row); doc/model_records.rst.
       Since stage 4 the floor is read from two-sample readings of the model's records
       (finding 27).
   * - 22
     - Signoff cannot see the common centroid.
     - minor
     - A pytest of the layout script's placement.
     - tests/python/test_layout.py: equal centroids (whole array, by row and by column) and
       exposed edges of the Cp and Cf units, equal plate A and dummy wires; an AABB
       placement is rejected.
   * - 23
     - core.limits.toml was not in the lock.
     - minor
     - Copied from the lock and included by signoff/core.toml.
     - signoff lock check in both configurations.
   * - 24
     - CI time could reach 20 to 32 minutes.
     - minor
     - The circuit fault is aimed at loop_bw (the loop bench, 5 s a corner), the layout fault
       at lvs, the model's circuit fault at disc (the step bench). The packet-ratio run
       has one column and fourteen clocks. Every bench's CPU time is measured.
     - the README's table of bench times. The step bench on the extracted core takes about
       110 s of CPU and the ramp about 230 s, both over their budgets.

Findings on stages 2 and 3 and on the plan for stages 4 to 7
------------------------------------------------------------

Figures in this table come from ``signoff sim`` runs of one bench at one corner made while
the repairs were built (extracted core wherever a bench holds it, the OTA's schematic in the
ota bench), unless the clean-clone CI run that the README names is cited.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The model rows could not fail on a wrong decision: with the up threshold moved by
       +60 mV, residue_err_pct read 0.055% and count_diff 0 while the counts differed at 15
       of 101 clocks.
     - serious
     - Counts are compared at every clock. A clock is excused only where the transistors'
       va at the model's decision instant lay within 2 mV of the measured threshold
       (count_clocks_marginal printed). lambda is compared where the counts agree, x at an
       excused clock (doc/failures/model-count-last-clock.rst).
     - model bench, model_count and model_residue at every corner. scripts/model_moves.py
       on the tt and ff_hot records: +60 mV on the up threshold gives count_diff 14 and
       16, 20 mV either way on either threshold and a decision instant moved by a quarter
       clock each give 1 to 7. Pytest cases on synthetic columns with the same moves.
   * - 26
     - The model bench's measurements had no tests: r_dn with its sign swapped, the decision
       delay reversed, residue_err_pct halved and the dark shot noise doubled each passed
       all 105 tests.
     - serious
     - Known-answer tests on a synthetic charge record (set g, unequal r_up and r_dn, lag
       and carry), a threshold log with set thresholds, a low-band spectrum, a comparison
       with one known error and the printed figures of synthetic benches; a missing or
       garbled input fails.
     - pytest. Each of the four changes, applied to a scratch copy and never committed,
       failed tests: the swapped r_dn six, the reversed delay two, the halved figure eight,
       the doubled dark shot noise three.
   * - 27
     - dr_db came from a formula on one sample, while a reading is the difference of two:
       110.91 dB at tt, where 2000 two-sample dark readings give 1618 e-.
     - serious
     - q_read is the rms of 2000 seeded dark readings of the model's own noisy record over
       the full-scale record, with qn and the noise below its band on each sample, the dark
       current's shot noise and the kT/C of each packet moved; q_read_e is printed and
       dr_db = 20 log10(511 Vs r_up/(g q_read)) (doc/failures/model-dr-one-sample.rst).
     - model bench, dr_db at every corner (dynamic_range stretch row, unmet at every
       corner, in signoff/pending); doc/model_records.rst.
   * - 28
     - Cp/Cf was balanced against wiring that the extraction fixes, so only at the nominal
       MIM skew: disc 0.076% at tt but 0.681% at tt with low R and C.
     - serious
     - Cp and Cf are identical 4.85 um units in a ring of 20 dummies, each role on four
       tracks with equal stubs and spine, Cf's turned 180 degrees from Cp's. The reset
       switch's wiring is repeated across Cp without its devices, since a device copy would
       put about 100 fF more on S in every up dump (doc/failures/layout-reset-copy-load.rst).
       The plate-A dummy is trimmed with wire (42.76 fF against plate A's 42.69 fF).
       Extracted pdin-va is 47.04 fF against plate_a-plate_b 46.30 fF.
     - step bench on the extracted core: disc 0.066% at tt, 0.056% with low and 0.073% with
       high R and C (doc/crossings.rst); disc and disc_core at every corner;
       tests/python/test_layout.py, in which a ringless, a mixed-size and a mistyped
       placement must fail.
   * - 29
     - 25 samples cover only about 2 sigma of the OTA offset's share of disc, and the
       cap-low corner never ran under mismatch.
     - serious
     - The step bench prints the signed discontinuity of the worse instance and of each
       instance. The worse instance's sign flips from sample to sample (five samples at
       ff_hot on the earlier core: mean -0.38%, sigma 0.64%, against 0.10 and 0.40% for the
       up step and -0.56 and 0.31% for the down step alone), which inflates its sigma, so
       each direction has a row of its own, held at mean plus and minus 3 sigma.
     - rows disc_3sigma, disc_up_3sigma and disc_dn_3sigma, 25 samples at ss_cold, ss_hot
       and ff_hot: mean + 3 sigma of the worse step 1.19, 1.30 and 1.29%, under the 1.5%
       goal, and each direction within -1.05 and +1.03% (clean-clone CI run of c3a03c3).
   * - 30
     - Every bias current follows iref, so about -5% of iref failed loop_bw.
     - serious
     - The decks take {iref}, 2 uA unless a row sets another value; iref 2 uA plus or minus
       10% is stated in the datasheet. pm, pm_reset, disc and the settling residual
       (finding 42) are judged at 1.8 and 2.2 uA.
     - rows pm_iref, pm_reset_iref, disc_iref and settle_iref at every corner. At the
       crossing ss_hot_low_rc pm_reset reads 44.15 deg at 1.8 uA on the redrawn core
       (make crossings; 44.81 deg before the redraw, doc/failures/iref-reset-margin.rst),
       listed in signoff/pending.
   * - 31
     - ota_gain was judged at va = 0.9 V alone; the gain falls at the top of the swing.
     - minor
     - The ota bench judges the least of its gains at 0.45, 0.9 and 1.35 V. At 1.62 V the
       output device has 0.27 V across it at 1.35 V, so the row is missed at ss_cold,
       ss_hot and ff_hot (78.9, 69.5 and 79.7 dB). Three changes of the output device were
       run and none kept (doc/failures/ota-gain-swing.rst).
     - ota bench, row ota_gain, every corner; listed in signoff/pending with its best
       figures.
   * - 32
     - The flow timed ss_100C_1v60 alone as its slow corner; ss_n40C_1v60 gives 1.692 ns
       of setup slack against 2.192 ns. Slew and capacitance violations were printed apart.
     - minor
     - flow/config.mk names the timed corners (slow, slow_cold, fast); slack_slow_ns is the
       worst setup or hold slack of both slow corners, and violations counts slew and
       capacitance violations at every timed corner with routing and antennas
       (scripts/flow_figures.py).
     - flow bench, rows flow_slack_slow and flow_violations; tests/python/
       test_flow_figures.py.
   * - 33
     - The reset test skipped the first 500 ns, where all 15 outputs were unknown with pd
       high from time zero.
     - minor
     - pd rises 1 ns after time zero, as at power-up, and the outputs are checked every
       5 ns from then on. A controller without the asynchronous reset on pd gives
       unknown = 15.
     - logic bench, row logic_reset.
   * - 34
     - The packet switches' comments claimed near 0.1% and cancelling charges; an up dump
       opens two switches on S and a down dump one.
     - minor
     - The comments give 0.29 fC and 0.82 fC (0.24 and 0.68% of a packet) and the two
       against one. On the redrawn core r_up - r_dn is +0.056% at tt, against +0.131%
       before.
     - model bench (r_up, r_dn printed); step bench, disc_up and disc_dn.
   * - 35
     - The noise row leaves out the packets' kT/C.
     - minor
     - The model carries sqrt(2 k T Cp) for each packet moved; the datasheet says that the
       noise row leaves it out.
     - model bench (q_ktc_packet_e printed) and its tests; datasheet.
   * - 36
     - There is no power-on reset.
     - minor
     - The datasheet requires pd high while the supplies come up.
     - datasheet; logic bench, reset test from pd's rise.
   * - 37
     - beta, window_open_s and the threshold deck's slope were typed, and a negative
       low-band noise was clamped to zero.
     - minor
     - beta is measured by an AC run with plate A on S, the window opening from the dump
       switches' gates in the charge run and the slope from the corner's own g. The clock's
       period, high half and sample instant are marked as typed in the parameter file. A
       negative low-band remainder is printed with its reason
       (doc/failures/model-typed-values.rst).
     - model bench; model/params.
   * - 38 to 41, 43, 47
     - The residue ADC's DAC mismatch, its timing against the precharge, gapless readings,
       the hold's lag, its comparator noise and its track corner.
     - serious and minor
     - In the plan's Residue ADC section.
     - the residue ADC stage (radc bench, logic bench, the ramp read digitally, the noise
       bench at the hold); not built yet.
   * - 42
     - iref at 1.8 uA scales loop_bw to about 6.7 MHz at ss_hot and ff_hot.
     - serious
     - The settling that 7 MHz stands for is judged at 1.8 and 2.2 uA: the step bench prints
       settle_pct, the deviation of S from vmid 2 ns before the dump switch opens, less its
       value at the next sample instant, in % of Vs (a packet), the worse of up and down.
       loop_bw keeps its row at 2 uA.
     - rows settle and settle_iref at every corner: at most 0.014% over 1.8 to 2.2 uA
       (ss_cold at 1.8 uA, clean-clone CI run of c3a03c3).
   * - 44
     - The 3 sigma basis left out the MIM ratio's own mismatch.
     - minor
     - The kit's mismatch model draws each MIM unit in every sample, so the 3 sigma rows
       hold the ratio's spread with the OTA's.
     - rows disc_3sigma, disc_up_3sigma and disc_dn_3sigma.
   * - 45
     - No circuit opens a hold 5 ns before the falling edge.
     - minor
     - In the plan: the hold opens on the falling edge and the strobe falls at least 5 ns
       later.
     - the stage that draws the phase generator (a margin figure of the phases bench); not
       built yet.
   * - 46
     - The ramp counts up only, so a moved down threshold or r_dn gives count_diff 0.
     - minor
     - A 20-clock record at -60 nA (benches/model/fall.sp) runs beside the ramp, and both
       model figures cover both records.
     - model bench; 20 mV on the down threshold gives count_diff 1 to 3 at tt and ff_hot,
       and r_dn moved by 1% gives residue_err_pct near 4%.

Findings on stage 4
-------------------

The review of stage 4 read the cells, benches, controller and configurations as a designer
would, with the loop bench run at tt, and then reviewed its own overload plan by hand
arithmetic. Figures in this table come from ``signoff sim`` runs of one bench at one corner
made while the repairs were built (extracted core, the other blocks as schematics), unless the
clean-clone CI run that the README names is cited.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - One packet moves in a clock at most, so above Vs/g a clock (234 to 306 nA) va runs
       past the OTA's range, S leaves vmid and each packet moves Cp·(Vs + ΔS) while one is
       counted, with nothing flagged.
     - serious
     - An overload detector (cells/overload.spice): a divider of eight equal poly units from
       va to vmid, tapped at 5/8 so that k = 1.6, compensated by a MIM across its upper
       units, and two comparators of the ordinary kind against vrefp and vrefn, enabled 7
       to 13 ns after the strobe falls and reset when it rises. The controller registers its
       decision as the sticky flag olf.
     - overload bench (overload_false, overload_missed), overload_threshold bench, ramp_olf;
       the planted fault with the detector held in power-down.
   * - 49
     - wake_us read 1.65 us at every corner whatever va did.
     - serious
     - va is settled when its spread over the sample instants of the last three clocks in
       reset is at most 1 mV; an unsettled va adds 5 us a mV to wake_us
       (scripts/wake_figures.py).
     - wake bench, rows wake and wake_va_spread; known-answer tests in which a ring and a
       drift of 1.1 mV/us fail and 0.9 mV/us passes.
   * - 50
     - pd's release went straight to the flops on the falling edge.
     - serious
     - Two release flops on the falling edge; every other flop is reset from the second.
       The flow times recovery and removal on those flops, and pd is cut only to the two.
     - logic bench: pd released at 20 phases of the clock, failures 0; a controller without
       the synchroniser fails 15553 checks; flow recovery and removal slack in
       flow_slack_slow and flow_slack_fast.
   * - 51, 56
     - The residue ADC's decisions against vrefp's recovery, and the first residue's place
       in its range.
     - serious, minor
     - In the plan's Residue ADC section.
     - the residue ADC stage; not built yet.
   * - 52
     - The loop bench never put plate B on S.
     - minor
     - A third configuration with p_am and p_bs high; pm and loop_bw take the least of the
       three.
     - loop bench at every corner. Plate B on S is never the least: at ff_hot loop_bw reads
       9.32, 7.27 and 7.30 MHz with Cp off S, plate A and plate B on S.
   * - 53, 61
     - CI's CPU time was not printed; a 40-clock overload ramp would have cost 143 to 190 s
       a run.
     - minor, serious
     - .ci/run prints its wall and CPU time (make and all its children). The overload bench
       is two short forced-phase instances and the detector's threshold has its own short
       bench; the bench table in the README gives each bench's CPU time.
     - .ci/run's last line.
   * - 54
     - The sign of the decision instant in model_record could be flipped with every model
       test passing.
     - minor
     - A test in which a clock must be excused at the model's decision instant and not at
       the mirrored one.
     - pytest (test_model_bench.py); the flipped sign fails exactly the two new cases.
   * - 55
     - The model's residue error grew linearly along the ramp to 0.25% of a packet at tt.
     - minor
     - The loop's lag had been taken against the sense record, which already holds the
       junction's share of the charge (7.17 ns against 11.15 ns against the programmed
       current); the core's leak was read against a record good only to 1 pA; and the packet
       ratios counted the dark current's carry twice
       (doc/failures/model-lag-sense.rst).
     - model bench; residue_err_pct 0.0446% at tt before the detector was added, 0.27% with
       it (the detector's divider loads vmid, which the model does not hold).
   * - 57, 58, 59
     - A k judged at the strobe could not separate 90 nA from the output range's end; an
       unmatched differential-difference pair moves k with overdrive; a ramp meets the worst
       phase only by chance.
     - serious
     - k = 1.6 from a passive ratio, judged on va just after the read instant; no flag
       required up to 75 nA in the worst phase. The overload bench places va 15 mV inside its
       threshold at a decision with a placement current that stops by itself, then holds
       75 nA for four clocks and 450 nA.
     - overload_threshold at every corner and in 25 samples at ss_cold, ss_hot and ff_hot;
       overload_false 0 at every corner. overload_missed is not met at ss_hot and ff_hot
       (one read each, doc/failures/overload-tracking-error.rst, signoff/pending).
   * - 60
     - The wake criterion as first written failed a settled va on the strobe's kicks.
     - serious
     - The spread over sample instants, each about 230 ns after a kick.
     - wake known-answer test: a settled va with a step after every edge passes.
   * - 62
     - The shortest reset never ran on transistors.
     - minor
     - The wake bench releases pd 4 ns before a falling edge too. With four reset edges that
       release left va unsettled by 2.75 to 5.66 mV (doc/failures/wake-shortest-reset.rst),
       so the controller now holds reset for five falling edges, four whole clocks.
     - wake bench at every corner; logic bench.
   * - 63
     - Four StrongARMs kick va, and no budget covered their sum.
     - minor
     - The kick bench (benches/kick.sp) strobes both comparators with the detector beside them and
       reads the kick on va over every event of the cycle.
     - comparator_kick at every corner; strobe_margin on the step bench with the detector's
       load on the strobe.

Changes found in stage 5
------------------------

Reset of five edges
  Released 4 ns before a falling edge, a reset of four edges left three clocks and 4 ns
  before ready, and va was still returning from the dip that the OTA makes while nbias rises.
  The controller holds reset for five falling edges after pd falls, so ready comes 2.0 to
  2.5 us after the release. The benches release pd 500 ns earlier where they had room, and the
  step and overload benches run 500 ns longer.

Tracking error at 450 nA
  A step of the photocurrent from 75 to 450 nA moves S by 3.6 to 3.9 mV at ss_hot and ff_hot
  within a few tens of ns, through the loop's finite gain-bandwidth, whatever va does. At the
  first read after the step va can still lie inside vmid ± 1.6·Vs, and no detector on va or on
  the comparators' decisions can flag that read (doc/failures/overload-tracking-error.rst).

Detector load on vmid
  The divider returns up to 0.3 uA into vmid, which moves the shared reference by up to
  0.3 mV through the benches' 1 kohm as va moves. It costs about 0.13 points of disc at tt
  and ff_hot and raises the model's residue error, since the model holds vmid still.

Kick bench
  The kick of both comparators and the detector is summed in benches/kick.sp, four runs,
  rather than in the comparator bench, whose offset search runs in 50 mismatch samples and
  needs no detector. The two share one fixture of the comparators' inputs (finding 63).

CPU time of CI
  With the detector in every whole-circuit run, CI takes 13,241 to 15,603 CPU-s against the
  plan's 10,000 (doc/failures/ci-cpu-time.rst); the item stands in signoff/pending.

Changes found in stage 4
------------------------

Reset switch copy
  The plan asked for an off copy of the reset switch across Cp. Its junctions and overlaps
  would load plate A and the dummy with about 100 fF more on S in every up dump, which took
  loop_bw at ff_hot to 7.006 MHz. Only the switch's wiring is repeated (finding 28).

Signed discontinuity
  The worse instance's signed discontinuity changes sign between samples, so its standard
  deviation overstates the spread of either direction. Each direction has its own 3 sigma
  row beside the one on the worse instance (finding 29).

Reference current default
  Each deck that sets the reference current declares iref = 2 uA. signoff writes a row's
  value after the deck, so it overrides the default; a command bench includes only the
  corner's header, so the model bench's decks keep 2 uA.

Changes found in stage 3
------------------------

Model drive
  The model is driven by the ramp deck's programmed photocurrent and the dark current
  measured at the corner, not by the sense source's record (finding 17).

Packet carry
  A packet moved while a current flows takes the charge i·carry_s with it, 3.7 to 5.4 ns of
  the current over the corners, about 0.19 % of a packet at 60 nA. The model has the term
  and the charge deck measures it (doc/failures/model-packet-carry.rst).

Decision instant
  The comparators' preamplifier lags va by 11 to 19 ns, so the decision is taken on va
  before the strobe's edge. The threshold deck finds the threshold with va still and with va
  rising at the ramp's end slope, and the model decides at the strobe's edge plus the delay
  that the two give (negative).

Feedback factor
  The model's static loop error 1/(1 + a·beta) takes a from the ota bench. beta was the
  plan's 0.26 until stage 4, and is now measured at the corner (finding 37). The charge
  deck's ratios already hold the error and the bench divides it out before the model puts it
  back, so beta moves r_up and r_dn by about 1e-4 and the model's figures not at all.

Changes found in stage 2
------------------------

Packet balance after extraction
  The first extraction gave disc of 2.26% up and 5.82% down at tt. Plate B's bottom plate
  coupled 9.2 fF to va's, which adds to Cf during a down dump and stays on plate B, and
  plate A's wiring to still nodes exceeded the dummy's by 8.6 fF. Grounded met3 now runs
  between the Cp and Cf bottom plates, the dummy has a 2.05 um MIM trim to vss, and the Cf
  units (4.74 um) are centred on the extracted wiring (doc/failures/layout-packet-balance.rst).

Step bench stimulus
  The residue after reset sits up to 0.45 packet below vmid at ff, 1.62 V, 125 C, so the
  down instance takes 40 fC before its first sample, not 60 fC, and its step still lands on
  the second to fourth clock at every corner and crossing.

Co-simulation time step
  A rejected ngspice time step after Icarus had advanced voided one mismatch sample. The
  controller's time precision is 100 ps (doc/failures/cosim-time-reversal.rst).

Changes to the plan found in stage 1
------------------------------------

OTA input capacitance
  The OTA with a 100 um2 input pair and cascodes puts 296 to 329 fF on S (ota bench), not the
  200 fF of the plan, so the feedback factor with Cp on S is about 0.235. The loop bandwidth
  row is still met at every corner.

OTA current
  Cascodes were added for 80 dB at ff_hot, and the 7 MHz loop bandwidth at ss_hot then needs
  82 uA. The active power row is still met (power bench).

OTA output in power-down
  The OTA's first cut pulled its output to vdda in power-down. With rst high the reset switch
  joins va to S and the park switch holds S at vmid, so that pull-up would draw current through
  both (found by reading the netlists, not simulated). The OTA now leaves its output to the
  core; the power bench then gave 0.23 uA at ff_hot.

Controller in co-simulation
  Icarus runs once in an ngspice process, so the step bench, with two columns, builds the
  d_cosim wrapper with two controllers (parameter COLUMNS). The two share the up column's clk
  and pd, since d_cosim loses inputs queued behind an output of the other controller.

Step bench stimulus
  The first residue after reset moves by up to a third of a packet over the corners, and the
  increment a clock by 11% either way with the capacitors. With 60 nA from ready alone the
  step could land on the last of six clocks. The bench therefore adds half a packet before the
  first sample, and the clock starts high, so that a falling edge comes while pd is high.

Loop bench
  The core was split into the OTA and core_network, so that the loop bench could open the
  loop at the OTA's output. Since stage 2 the core has an ota_out port instead (finding 19).

Solver tolerance
  The whole-circuit benches run at ngspice's default reltol. With a first-cut OTA, disc at tt
  moved from 2.183% at reltol 1e-4 to 2.181% at 1e-3, and the default runs in two thirds of the
  time. The comparator and OTA benches resolve 1 mV decisions and set their own tighter reltol.
