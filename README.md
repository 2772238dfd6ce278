# Mimtally

Mimtally is a column readout macro for an automotive HDR image sensor, in SKY130 at 1.8 V
(1.62 to 1.98 V, -40 to 125 C). An OTA integrates the photodiode current on a feedback
capacitor Cf. Two clocked comparators watch the integrator output va. When va rises above
vrefp = vmid + Vs, a packet of charge Cp·Vs is moved back into the summing node S and a 10-bit
counter counts up; below vrefn = vmid - Vs a packet of the other sign moves and the counter
counts down. The result is x = m + λ, the count m plus the residue λ = (va - vmid)/Vs, so a
bright column never saturates. Cp and Cf are eight 50 fF kit MIM units each, so one packet
moves va by one residue span, and a dummy of the packet's top-plate load keeps up and down
packets equal. The technique follows M. D. Bryant et al., "A Mixed Signal (Analog-Digital)
Integrator Design", IEEE Transactions on Circuits and Systems I, 59(7), 2012.

```
             vrefp vmid vrefn                                 clk   pd
               |    |    |                                     |     |
  pdin --+-----+----+----+-- S --[ packet: Cp, dummy, switches ]<--[ phases ]<-- dump_up dump_dn rst
         |                  |                                      | strobe          ^
    photodiode            [Cf]  reset switch, park switch          v                 |
         |                  |       |                        comparators' clock [ controller ]--> count[9:0]
         +-------- S --(-)[ OTA ]---+--- va (residue) --> ADC               (SystemVerilog) ovf olf ready
                vmid --(+)   ^      +-->[ comparator up: va > vrefp ]------- up   ^   ^   ^
                             |      +-->[ comparator dn: va < vrefn ]------- dn --+   |   |
                             | nbias+-->[ overload: |va - vmid| > 1.6 Vs ]-- over ----+   |
  iref -->[ bias ]-----------+                                                            |
```

The analog front end (cells/afe.spice) holds the core, two comparators, the overload detector,
bias and phases. The core (cells/core.spice) holds the OTA, the packet network, Cf, the reset switch from va to S
and the park switch that holds S at vmid in power-down. The core is drawn (layout/core.py) and
every bench simulates its extracted netlist. The OTA's output leaves the core as ota_out,
which afe.spice joins to va, so the loop bench can open the loop between two ports of the
drawn core.

| Block | File | Ports |
|---|---|---|
| ota | cells/ota.spice | vdda vss inp inn out nbias pd |
| packet | cells/packet.spice | vdda vss vmid vrefp vrefn s p_pre p_as p_am p_bm p_bs plate_a plate_b dummy as_b bs_b |
| core | cells/core.spice, layout/core.py | vdda vss vmid vrefp vrefn pdin va ota_out nbias pd rst p_pre p_as p_am p_bm p_bs |
| comparator | cells/comparator.spice | vdda vss clk pd inp inn out |
| bias | cells/bias.spice | vdda vss iref pd nbias |
| phases | cells/phases.spice | vdda vss clk pd rst dump_up dump_dn p_pre p_as p_am p_bm p_bs strobe |
| overload | cells/overload.spice | vdda vss clk pd va vmid vrefp vrefn over |
| afe | cells/afe.spice | vdda vss clk pd iref vmid vrefp vrefn pdin va rst dump_up dump_dn up dn over |
| controller | rtl/controller.sv | clk pd up dn over, rst dump_up dump_dn ready count[9:0] ovf olf |

The controller registers on the falling edge of clk. pd resets it at once, and its release
reaches the registers through two flops on the falling edge, so rst stays high and ready low
until the fifth falling edge after pd falls: reset lasts four whole clocks after the first
edge, wherever in the clock pd falls. The count is two's complement from -512 to +511,
saturates at both ends and sets a sticky ovf. Each decision moves one packet in the low half
of the next clock; with up and dn both high nothing moves and nothing is counted.

The overload detector (cells/overload.spice) judges va just after the residue's read
instant. A divider of eight equal poly units from va to vmid, tapped at 5/8 and compensated by
a MIM across its upper units, is compared against vrefp and vrefn by two comparators of the
ordinary kind, so it trips where va lies beyond vmid ± k·Vs with k = 1.6, a ratio that follows
Vs. Its comparators are enabled 7 to 13 ns after clk falls, after the read instant and
before the dump window opens, and reset when the strobe rises, with the loop's comparators.
The controller registers the decision at the next falling edge into olf, a sticky flag cleared
by pd and rst. olf marks a reading taken while va was beyond the range in which the loop holds
S, for example light above the column's rate of one packet a clock (Vs/g, 234 to 306 nA over
the corners) or a pulse whose charge in one clock exceeds va's range.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 2c064e1 with an empty
HOME, which ran `make test` (the controller's logic bench, 274 pytest tests and `signoff
run` on signoff/core.toml and signoff/mimtally.toml) over the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). The core is the
extracted layout (capacitance only) of the redrawn array in every bench that holds it. The
comparators, the overload detector, bias and phases are schematics with junction areas and
estimated wire loads, and the ota bench runs the OTA's schematic alone. signoff's table for
signoff/mimtally.toml marks these rows "met on the schematic"; their decks hold schematic
cells beside the core, and each run folder's cells.spice opens the core with "core,
extracted by Magic". The model rows compare model/mimtally.py with the transistor ramp and
fall on the extracted core. Rows of the specification come first, then the project's own
rows. A row marked iref runs at 1.8 and 2.2 uA of iref, and its cell gives both figures;
every other row runs at 2 uA.

| Row | Bench | Netlist | Limit | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|---|
| count_typ | ramp | extracted core | at most 0 | clocks | 0 | | | |
| count | ramp | extracted core | at most 0 | clocks | 0 | 0 | 0 | 0 |
| headroom | ramp | extracted core | at least 0.2 | V | 0.503 | 0.329 | 0.347 | 0.662 |
| disc | step | extracted core | at most 2 | % | 0.193 | 0.153 | 0.152 | 0.212 |
| disc_mismatch, worst of 25 samples | step | extracted core | at most 2 | % | | 1.04 | 1.00 | |
| pm, least of three configurations | loop | extracted core | at least 55 | deg | 79.6 | 92.5 | 82.0 | 68.8 |
| pm_reset | loop | extracted core | at least 45 | deg | 57.7 | 51.6 | 59.8 | 49.2 |
| wake, worse of two releases | wake | extracted core | at most 5 | us | 2.15 | 2.15 | 2.15 | 2.15 |
| power | power | extracted core | at most 220 | uW | 160.6 | | | |
| pd_current | power | extracted core | at most 2 | uA | | | | 0.238 |
| model_residue | model | model and extracted core | at most 1 | % | 0.274 | 0.234 | 0.147 | 0.328 |
| model_count | model | model and extracted core | at most 0 | counts | 0 | 0 | 0 | 0 |
| logic | logic | RTL, Icarus | at most 0 | checks | 0 | | | |
| logic_reset | logic | RTL, Icarus | at most 0 | outputs | 0 | | | |
| flow_violations | flow | routed controller | at most 0 | violations | 0 | | | |
| flow_slack_slow | flow | routed controller | at least 0 | ns | 0.155 | | | |
| flow_slack_fast | flow | routed controller | at least 0 | ns | 0.117 | | | |
| noise (stretch) | noise | extracted core | at most 300 | e- rms | 1137 | | | |
| dynamic_range (stretch) | model | model | at least 110 | dB | 108.42 | 108.99 | 96.39 | 95.09 |
| core_area (reported) | lvs | drawn core | | um2 | 15165 | | | |
| ota_gain, least of va = 0.45, 0.9, 1.35 V | ota | OTA schematic | at least 80 | dB | 85.4 | 78.9 | 69.5 | 79.7 |
| ota_offset (systematic) | ota | OTA schematic | at most 2.4 | mV | 0.026 | 0.036 | 0.074 | 0.052 |
| ota_offset_mismatch, worst of 25 | ota | OTA schematic | at most 2.4 | mV | | 1.91 | 1.94 | |
| loop_bw, least of three configurations | loop | extracted core | at least 7 | MHz | 8.98 | 14.03 | 7.39 | 7.27 |
| settle | step | extracted core | at most 0.05 | % | 0.0009 | 0.0117 | 0.0023 | 0.0035 |
| pm_iref (1.8, 2.2 uA) | loop | extracted core | at least 55 | deg | 77.5, 81.7 | 90.1, 94.6 | 79.9, 84.0 | 67.3, 70.3 |
| pm_reset_iref (1.8, 2.2 uA) | loop | extracted core | at least 45 | deg | 56.9, 57.5 | 55.5, 47.1 | 59.2, 59.4 | 46.9, 51.3 |
| disc_iref (1.8, 2.2 uA) | step | extracted core | at most 2 | % | 0.212, 0.177 | 0.162, 0.148 | 0.182, 0.128 | 0.239, 0.191 |
| settle_iref (1.8, 2.2 uA) | step | extracted core | at most 0.05 | % | 0.0012, 0.0001 | 0.0139, 0.0099 | 0.0037, 0.0016 | 0.0044, 0.0022 |
| disc_3sigma, mean - 3 sigma and mean + 3 sigma of 25 | step | extracted core | at most 2 | % | | -1.15, 0.56 | -1.20, 0.86 | -1.26, 0.74 |
| disc_up_3sigma, mean - 3 sigma and mean + 3 sigma of 25 | step | extracted core | -2 to 2 | % | | -1.10, 0.78 | -1.09, 0.78 | -1.19, 0.73 |
| disc_dn_3sigma, mean - 3 sigma and mean + 3 sigma of 25 | step | extracted core | -2 to 2 | % | | -0.89, 0.50 | -0.74, 0.60 | -0.76, 0.63 |
| reset_switch | loop | extracted core | at most 300 | ohm | 45 | 240 | 125 | 29 |
| wake_va_spread, worse of two releases | wake | extracted core | at most 1 | mV | 0.0000 | 0.0021 | 0.0001 | 0.0002 |
| strobe_margin | step | extracted core | at least 5 | ns | 10.21 | 14.27 | 15.78 | 8.76 |
| window_margin | step | extracted core | at least 10 | ns | 18.44 | 25.65 | 28.18 | 15.86 |
| non_overlap | phases | schematic | at least 3 | ns | 6.04 | 8.60 | 9.41 | 5.19 |
| phase_overlap | phases | schematic | at most 0 | pairs | 0 | 0 | 0 | 0 |
| comparator_delay | comparator | schematic | at most 20 | ns | 0.87 | 1.48 | 1.29 | 0.65 |
| comparator_kick, both comparators and the detector | kick | schematic | at most 10 | mV | 3.76 | 4.58 | 5.94 | 2.59 |
| comparator_offset (systematic) | comparator | schematic | at most 20 | mV | 0.055 | 0.055 | 0.043 | 0.079 |
| comparator_offset_mismatch, worst of 25 | comparator | schematic | at most 20 | mV | | 6.62 | 7.93 | |
| bias_settle | bias | schematic | at most 1 | us | 0.50 | 0.49 | 0.56 | 0.54 |
| ramp_olf | ramp | extracted core | at most 0 | clocks | 0 | 0 | 0 | 0 |
| overload_false | overload | extracted core | at most 0 | clocks | 0 | 0 | 0 | 0 |
| overload_missed | overload | extracted core | at most 0 | reads | 0 | 0 | 1 | 1 |
| overload_threshold, k | overload_threshold | schematic | 1.5 to 1.7 | Vs | 1.587 | 1.613 | 1.588 | 1.587 |
| overload_threshold_mismatch, least and greatest of 25 | overload_threshold | schematic | 1.5 to 1.7 | Vs | | 1.563 to 1.638 | 1.526 to 1.675 | 1.525 to 1.674 |
| overload_strobe | overload_threshold | schematic | at least 5 | ns | 8.48 | 11.95 | 12.56 | 7.10 |

The verdict of that run is SIGNOFF PASS for signoff/core.toml (DRC clean in KLayout and Magic,
LVS matched with 100 devices and 16 ports, the layout fault caught) and SIGNOFF OPEN for
signoff/mimtally.toml. Every row of the specification is met at its corners. Of the
project's rows, ota_gain is missed at ss_cold, ss_hot and ff_hot (at 1.62 V the output
device leaves the saturation region near va = 1.35 V; three changes of it are recorded in
doc/failures/ota-gain-swing.rst) and overload_missed at ss_hot and ff_hot: at the first read
after a step from 75 to 450 nA the loop's tracking error moves S by 3.6 to 3.9 mV while va
still lies inside the detector's band (doc/failures/overload-tracking-error.rst, three
attempts). Both stand in [signoff/pending](signoff/pending) with their figures. Three planted
faults are caught: the bias fault by loop_bw (3.40 MHz at ss_hot), the count-wrap fault by
logic (16960 failed checks) and the missing Cp unit by disc (11.5 to 11.8 % at every corner).
The fourth, the overload detector held in power-down, aims at overload_missed, which fails
without it at two corners, so signoff cannot judge it and it stands in signoff/pending; run
by hand at tt it gives 4 missed reads against 0. Two stretch rows, which gate nothing, are not
met: noise at tt, and dynamic_range at every corner. The whole `.ci/run` took 1820 s of wall
time and 13241 s of CPU time on 8 cores, over both its 30 minutes and its 10,000 CPU-s
(Benches, doc/failures/ci-cpu-time.rst). An earlier clean-clone run of 16b50c4, the same
design, gave the same value of every row at every corner and sample.

Against the stage before the detector, disc at tt reads 0.19 % instead of 0.07 %: the
detector's divider returns up to 0.3 uA into vmid, which the benches' 1 kohm reference moves
by up to 0.3 mV as va moves, and the packet's precharge and S follow vmid. The model, which
holds vmid still, reads 0.15 to 0.33 % of a packet off the transistors, where the same model
bench read 0.04 to 0.16 % on the column without the detector (runs made while the model's lag
was repaired, doc/failures/model-lag-sense.rst). Ready now comes at the fifth falling edge
after pd falls, so wake reads 2.15 us at every corner for a release 100 ns after a rising edge,
and a release just after a falling edge waits almost five whole clocks. The wake bench's second
release, 4 ns before a falling edge, reads the same spread of va as the first.

The shortest bench of every block also ran at seven crossings of the specification's ranges
(`make crossings`, outside CI, on the design of c3a03c3, before the overload detector and the
five reset edges; not run again on this design), with the step bench at tt beside them. Of 140 row results, 135 are met. ota_gain is missed at four crossings (63.5 dB at ff,
1.62 V, 125 C), and pm_reset at 1.8 uA of iref reads 44.15 deg at ss, 1.62 V, 125 C with low
resistors and capacitors; both are in signoff/pending. disc with low and with high resistors
and capacitors at tt reads 0.056 and 0.073 %, against 0.066 % at tt. Four of the crossings
were run a second time, alone, after their step runs had passed the step bench's time-out
with the model bench running beside them. doc/crossings.rst holds the results, and
doc/datasheet.md is the macro's datasheet.

![noise at tt](doc/noise_tt.png)

The noise spectrum at va (top) and its integral as charge on Cf (bottom) come from the noise
bench at tt on the extracted core (`make noise-plot`, run on c3a03c3). 88% of the noise power
lies above the 9 MHz loop crossover (433 e- integrate to 10 MHz). Three attempts to lower it
are recorded in doc/failures/ota-noise.rst; none was kept, for the reasons given there.

## Model

model/mimtally.py steps the column one clock at a time. The charge drawn from S moves va by
g·ΔQ, lagging a flowing current by the loop's delay; the comparators decide on va at the strobe
instant, which their preamplifier puts 11 to 19 ns before the strobe's edge; the count
saturates at -512 and +511 with a sticky ovf; a packet moves va by r_up·Vs or r_dn·Vs and
carries off the current that flows when its window closes times carry_s (doc/failures/
model-packet-carry.rst). With its noise on, each sample carries the .noise estimate qn and
the noise below its band, the record carries the dark current's shot noise, and each packet
moved carries the kT/C of its precharge, √(2·k·T·Cp).

The model bench (scripts/model_bench.py) composes its decks from the corner's header and the
cells that signoff netlists, the extracted core among them. Its charge deck runs one column
for fourteen clocks with the dump requests from sources at reltol 1e-5 and gives g, the lag
(against the programmed current, since the sense record already holds the junction's share of
the charge), the core's own leakage into S (the drift of va in quiet clocks less the
junction's current at the operating point), r_up and r_dn (less the dark current's carry),
carry_s and the dump window's opening (doc/failures/model-lag-sense.rst); its
threshold deck finds each comparator's threshold to 0.1 mV with va still and rising at the
corner's own slope; an AC deck gives the feedback factor beta with plate A on S and the
overload detector on va; the ota and
noise decks give A and the noise terms. The transistor ramp (0 to 60 nA over 100 clocks) and
a 20-clock fall at -60 nA (benches/model/fall.sp, which moves down packets) run beside them.
The model, driven by each deck's programmed photocurrent with the dark current measured at
the corner and its noise off, is compared with both records clock by clock:

| Figure | Definition |
|---|---|
| count_diff | clocks whose counts differ, less the excused ones; a clock is excused only where the transistors' va at the model's decision instant lay within 2 mV of the measured threshold |
| count_clocks_marginal | the excused clocks |
| residue_err_pct | worst \|λ_model - λ_transistors\| over the clocks whose counts agree, and x = m + λ at an excused clock, in % of a packet |
| q_read_e | rms of 2000 seeded dark readings of the model's noisy record, each the difference of two samples over the time that 511 packets take at 60 nA |
| dr_db | 20·log10(511·Vs·r_up/(g·q_read)) |

scripts/model_moves.py reruns the comparison on a run folder with one parameter moved: on the
tt record a threshold moved by 20 mV or a decision instant moved by a quarter clock gives a
count_diff of 1 to 7 (doc/design_review.rst, finding 25).

The figures below were printed by the model bench in the clean-clone CI run that the Results
name, on the extracted core.

| Figure at the corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| g (V/pC) | 2.2389 | 1.9618 | 1.9616 | 2.5687 |
| r_up, r_dn | 0.99928, 0.99952 | 0.99968, 0.99907 | 1.00009, 1.00061 | 0.99867, 0.99940 |
| beta, feedback factor with plate A on S | 0.233 | 0.242 | 0.240 | 0.227 |
| lag against the programmed current (ns) | 11.25 | 10.42 | 14.90 | 13.02 |
| carry, up and down (ns) | 4.91, 4.79 | 4.49, 4.52 | 6.29, 6.12 | 5.68, 5.44 |
| dump window opens after the falling edge (ns) | 18.8 | 26.3 | 28.7 | 16.2 |
| decision from the clock's rising edge (ns, decision_ns) | -1.74 | 0.88 | -1.91 | -2.40 |
| carry at 60 nA (% of a packet, carry_at_60na_pct) | 0.22 | 0.18 | 0.24 | 0.29 |
| dark current into S (pA) | 2.0 | 2.4 | 5333 | 5332 |
| qn, below band, dark shot, kT/C a packet (e-) | 1137, 96, 119, 380 | 1242, 86, 139, 358 | 1407, 0, 6585, 467 | 1125, 0, 5749, 408 |
| q_read_e, two-sample dark readings (e-) | 1620 | 1732 | 7390 | 6545 |
| residue_err_pct with the sense source's record instead | 3.35 | 1.28 | 2.76 | 4.32 |
| count_clocks_marginal, count_clocks_differ | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

At 125 C the band below 100 kHz holds no more than the dark current's own shot noise, so its
term reads 0 and the record's shot noise stands for it (doc/failures/model-typed-values.rst).

`make model-params` runs the model bench at the four corners and copies each parameter file to
model/params (generated, committed); `make model-records` runs the full records on the model
alone from them: linearity over a ramp to +511 and the dynamic range
(doc/model_records.rst, doc/model_linearity.png, doc/model_dr.png).

![model against the transistors at tt](doc/model_residue_tt.png)

## Controller

rtl/controller.sv is checked by tests/rtl/controller_bench.sv, a self-checking bench around
its own reference model: 7269 clocks of fixed-seed random up, dn and over with directed runs to
both saturations, pd in the middle of a count and in reset, both comparators high, over held
high through reset, and pd released at 20 phases of the clock (none on an edge, where Icarus
would race the release against the clock), 254688 checks (failures = 0). The model accepts
ready one edge late only where pd fell less than 0.6 ns before the first edge; in Icarus every
release gave the fifth edge. tests/rtl/reset_test.sv raises pd 1 ns after time zero, as at
power-up, and checks the 16 output bits every 5 ns from then on, through three falling edges
with pd high, the five reset edges and eight clocks after ready (unknown = 0). Both run in
scripts/logic_bench.sh (`make logic`). The planted count-wrap fault fails 16960 checks. A
controller without the synchroniser failed 15553 checks and one that did not hold olf clear
during rst 5155, in scratch copies of the controller with four reset edges, not kept.

scripts/flow_bench.sh (`make flow`) runs the kit's stock OpenROAD flow on it for sky130hd
(flow/config.mk, flow/controller.sdc): 188 cells on a 48.3 um square die, routed with no DRC
or antenna violation, and timed one corner at a time in OpenSTA on the final result with a 5%
derate, at the flow's slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners and at the cold
slow corner (ss_n40C_1v60). pd is asynchronous: it is cut only to the two release flops, and
the other flops' recovery and removal are timed from the second release flop's clock edge. The
detector's over is referred to the falling edge, since it changes 7 to 13 ns after one and is
captured at the next.

| Slack (ns) | setup | hold | recovery | removal |
|---|---|---|---|---|
| slow, ss_100C_1v60 | 2.074 | 0.220 | 498.015 | 0.220 |
| cold slow, ss_n40C_1v60 | 1.543 | 0.155 | 497.905 | 0.155 |
| fast, ff_n40C_1v95 | 4.007 | 0.117 | 499.254 | 0.117 |

flow_slack_slow is the worst of both slow corners and flow_slack_fast that of the fast one,
each over all four checks; the worst hold path is a removal check at every corner. violations
counts routing DRC markers, antennas and slew and capacitance violations at every timed corner
(scripts/flow_figures.py). Timing of the routed block puts the first release flop's uncertain
window 0.3 to 1.4 ns after an edge, so in silicon pd falling that close after an edge may count
that edge, and ready comes one edge early, after four clocks less about a ns. The flow's `make
lvs` is not used.

## Layout of the core

![core layout](doc/core_layout.png)

layout/core.py draws the core with gdstk (`make layout` writes build/gds/core.gds): Cp and
Cf as one common-centroid array of identical MIM units (rows ABBA, BAAB, BAAB, ABBA, A for
Cp) inside a ring of 20 dummy units, the packet switches and plate A's dummy in a row below
it, the reset switch to the right of the array, and the OTA of layout/ota.py to the right.
The plot is made by `make layout-plot` from that GDS. The core measures 183.8 x 82.5 um,
15165 um2 (signoff's core.area_um2).

| Part | As drawn |
|---|---|
| Cp | eight 4.85 um units, plate A on the top plates (met4), plate B on the bottom plates (met3), on four full-height tracks with equal stubs and a spine |
| Cf | eight units of the same size on the same kind of tracks, turned 180 degrees about the array's centre, S on the top plates, va on the bottom plates |
| ring | 20 units of the same size around the array, both plates on vss, so that no Cp or Cf unit sits at an edge |
| reset switch copy | the reset switch's source and drain wiring repeated across Cp without its devices, so Cp carries the same plate-to-plate wiring as Cf (extracted pdin-va 47.04 fF, plate_a-plate_b 46.30 fF) |
| shield | vss met3 lines between every track and the other role's units, and between rows |
| dummy | plate A's wire and switch load repeated, trimmed with wire to 42.76 fF to still nodes against plate A's 42.69 fF, never with a MIM, so that it follows plate A at every capacitor skew |
| OTA | input pair as eight two-finger units ABBAABBA with end dummies, load mirror interdigitated with dummies, Cc (1.15 pF) and Rz beside the second stage |

Every port is labelled on metal in the top cell, and so are the nets that benches probe
(plate_a, plate_b, dummy, as_b, bs_b). tests/python/test_layout.py checks the placement that
no sign-off check sees: identical units, the ring, equal centroids, exposed edges and wiring
of the Cp and Cf units, and equal loads of plate A's wire and the dummy's. A ringless, a
mixed-size and a mistyped placement are kept as cases that must fail.

## Use

```
make all           # the controller for d_cosim and the core's layout, build/gds/core.gds
make test          # what CI runs: build, the logic bench, pytest, signoff run on every configuration
make ramp          # whole-circuit ramp at tt on the extracted core; writes doc/ramp_tt.png
make noise-plot    # noise bench at tt on the extracted core; writes doc/noise_tt.png
make timing-plot   # phases at tt on the schematic, three clocks; writes doc/timing_tt.png
make layout-plot   # doc/core_layout.png from build/gds/core.gds
make model-params  # model bench at the four corners; writes model/params and doc/model_residue_tt.png
make model-records # linearity and dynamic range on the model alone; writes doc/model_records.rst
make logic         # the controller's bench and reset test in Icarus
make flow          # the controller through the stock OpenROAD flow for sky130hd
make crossings     # each block's shortest bench at seven crossings; writes doc/crossings.rst
```

The project needs `signoff`, its sign-off command (`signoff help`), on the PATH, with
ngspice 45, Icarus Verilog 13, KLayout, Magic, OpenROAD with Yosys, OpenROAD-flow-scripts
under FLOW_HOME (default /opt/orfs/flow) and the sky130A kit under PDK_ROOT. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is listed in signoff/pending, which `make test` prints at the end. `.ci/run`
installs the Python packages (numpy, scipy, pytest, matplotlib, gdstk) and runs `make test`.

![ramp at tt](doc/ramp_tt.png)

The plot comes from the ramp bench at tt on the extracted core, the run whose CPU time is
given under Benches, drawn by scripts/plot_ramp.py (as `make ramp` does); the residue is
read at the sample instants of the count check.

## Benches

Each bench is a plain ngspice deck under benches/ that drives the macro as the sensor would:
references through 1 kohm with 10 pF, iref from a kit PMOS mirror (the deck parameter iref,
2 uA unless a row asks for 1.8 or 2.2 uA), clk and pd through kit buffers, the photodiode as
an ideal current beside a kit n+/p-well diode of 527 um2, 200 fF of kit MIM on va, and the
controller from its RTL in d_cosim under Icarus with its outputs through kit buffers. Every
bench that holds the core simulates its extracted netlist. Measurement scripts under
scripts/ are tested by pytest under tests/python. CPU time is the user time of one `signoff
sim signoff/mimtally.toml BENCH --corner tt` run on the decks of 16b50c4, one ngspice thread a
run, with at most three other such runs on the machine (/usr/bin/time over the whole process
tree; the loop and step benches run their two iref variants too, and their figure is a third of
the total). The last column is the number of runs of each bench in CI, samples and planted
faults included.

| Bench | What it runs | Figures | CPU at tt | Runs in CI |
|---|---|---|---|---|
| ramp | the whole circuit, 0 to 60 nA over 100 clocks after ready | miscount, miscount_step, headroom_v, olf_clocks | 227 s | 4 |
| step | two columns with 60 nA out of and into S, six clocks after ready | disc_pct (worse of disc_up_pct and disc_dn_pct), disc_signed_pct with disc_up_signed_pct and disc_dn_signed_pct, settle_pct (worse of up and down), strobe_margin_ns, window_margin_ns, olf_clocks | 83 s | 95 |
| overload | two columns placed 15 mV inside a threshold at a decision, four clocks at 75 nA, then 450 nA (out of S in one, into S in the other) | false_clocks, missed_reads, each instance's read by read | 92 s | 4 |
| loop | AC loop gain at the OTA output by Tian's double injection: Cp off S, plate A on S, plate B on S, reset switch closed; the detector on va | pm_deg, pm_reset_deg, loop_bw_mhz, reset_switch_ohm, each configuration's figures | 12 s | 12 |
| wake | 3 us of power-down, release 100 ns after a rising edge; 1.65 us of power-down, release 4 ns before a falling edge | wake_us, wake_va_spread_mv, each release's ready, bias and iref settling, olf_clocks | 36 s | 4 |
| power | 9.6 us of power-down with the clock running, then 20 clocks at 60 nA | pd_ua, active_uw, olf_clocks | 75 s | 2 |
| noise | .noise at va with no packet events, 100 kHz to 1 GHz, times the feedback capacitance that an AC run of the same deck measures | cf_ff, qn_e | 4 s | 1 |
| ota | OTA schematic alone with its loads, gain at va = 0.45, 0.9 and 1.35 V | ota_gain_db (the least), ota_gain_lo_db, ota_gain_mid_db, ota_gain_hi_db, ota_offset_mv, loop and reset margins, ota_idd_ua | 5 s | 54 |
| comparator | both comparators at 0.6 V and 1.2 V, offset search, then decisions at the found threshold plus and minus 1 mV | cmp_delay_ns, cmp_offset_mv, cmp_power_uw, each comparator's kick | 10 s | 54 |
| kick | both comparators and the overload detector strobed together, decisions at 1 mV and after 200 mV overloads | kick_mv (the sum of the three as on one va), each one's kick, the detector's power | 20 s | 4 |
| overload_threshold | two detectors on the phase generator's strobe, va a staircase of nine levels up and down | overload_k (the trip farther from 1.6), overload_k_up, overload_k_dn, overload_strobe_ns | 11 s | 79 |
| phases | phases with estimated loads through up, down, both and reset cycles | t_no_ns, strobe_margin_ns, window_margin_ns, phases_overlap | 18 s | 4 |
| bias | bias with the OTA's sinks as load | nbias_v, bias_settle_us, bias_pd_na | 1 s | 4 |
| model | the charge, threshold, feedback factor, ota and noise decks and the fall one after another beside the ramp, then the model (command bench, every corner) | residue_err_pct, count_diff, count_clocks_marginal, count_clocks_differ, q_read_e, dr_db and the model's parameters | 421 s (247 s of wall time, two threads) | 4 |
| logic | the controller's bench and reset test in Icarus (command bench, no corners) | failures, unknown | 1 s | 2 |
| flow | the stock OpenROAD flow and three OpenSTA sessions (command bench, no corners, two threads) | violations, slack_slow_ns, slack_fast_ns | 92 s (two threads; a run on the controller branch, before the reset grew to five edges) | 1 |

Benches over their budgets: the step bench (at most 45 s a run), the ramp (at most 3
minutes), the model bench (at most 5 minutes a corner), the overload bench (at most 90 s a
run) and the threshold bench (at most 10 s a run), as the table gives them. The step bench
simulates two whole columns for twelve clocks, five of which are the reset that the
controller requires, and the overload detector about doubled its cost: scratch copies at tt
took 33 s of analysis without the detector and 63 s with it (doc/failures/ci-cpu-time.rst).
The ramp simulates 100 clocks of one column, and the model bench runs that ramp again beside
its block decks and the 20-clock fall, since benches share no results. None was shortened,
since the reset clocks, the six clocks of the step, the hundred of the ramp and the fall's
down packets are what their rows judge. The whole of `.ci/run` on a clean clone took 1820 s
of wall time and 13241 s of CPU time on 8 cores, over its 30 minutes and its 10,000 CPU-s;
on a machine of two cores that is at least 6620 s of wall time, within CI's two hours only if
both cores stay busy throughout. The item stands in signoff/pending.

A sample instant is 5 ns before each falling edge of clk after ready, where λ pairs with the
count before that edge. The ramp's miscount compares the total count since ready with
round(Q/(Cf·Vs) - (λ - λ0)) at every clock, where Q is the charge that the photodiode source
and junction took from S. Cf is the value at the corner of a replica of the eight drawn Cf
units in the deck, plus the wiring capacitance between pdin and va that the extraction puts
in the run's netlist (47 fF at tt); the script refuses a replica whose units differ from the
core's. So a dead comparator or a leak inside the core is counted. The step bench takes every count step with no step beside
it and compares the increment of x across it with the mean of its two neighbours.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | the core's gdstk script (core.py), the OTA's (ota.py) and the two device functions (devices.py) |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks, and the fixtures that they share (the column, the controller, the two comparators); benches/model/ holds the model bench's charge, threshold, feedback factor and fall decks |
| model/ | the column model (mimtally.py) and its parameter files at the four corners (params/, generated by the model bench) |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| scripts/ | measurement scripts run after a deck, the model, logic and flow benches with the flow's figures, the plots, the model's full records, the model with one parameter moved (model_moves.py) and the crossings table |
| sizing/ | gm/ID sweep script and the tables it generated |
| signoff/ | sign-off configurations (mimtally.toml, core.toml), the locked limits, the pending list |
| crossings/ | the configuration of the seven crossings, run by `make crossings` outside CI |
| tests/ | pytest tests of the scripts, the model and the layout's placement, the controller's bench and reset test, the planted faults (tests/faults/) |
| doc/ | datasheet, design review, crossings table, model records, failure notes, plots |
