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
         +-------- S --(-)[ OTA ]---+--- va (residue) --> ADC               (SystemVerilog) ovf ready
                vmid --(+)   ^      +-->[ comparator up: va > vrefp ]------- up   ^   ^
                             | nbias+-->[ comparator dn: va < vrefn ]------- dn --+   |
  iref -->[ bias ]-----------+                                                        |
```

The analog front end (cells/afe.spice) holds the core, two comparators, bias and phases. The
core (cells/core.spice) holds the OTA, the packet network, Cf, the reset switch from va to S
and the park switch that holds S at vmid in power-down.

| Block | File | Ports |
|---|---|---|
| ota | cells/ota.spice | vdda vss inp inn out nbias pd |
| packet | cells/packet.spice | vdda vss vmid vrefp vrefn s p_pre p_as p_am p_bm p_bs |
| core | cells/core.spice | vdda vss vmid vrefp vrefn pdin va nbias pd rst p_pre p_as p_am p_bm p_bs |
| comparator | cells/comparator.spice | vdda vss clk pd inp inn out |
| bias | cells/bias.spice | vdda vss iref pd nbias |
| phases | cells/phases.spice | vdda vss clk pd rst dump_up dump_dn p_pre p_as p_am p_bm p_bs strobe |
| afe | cells/afe.spice | vdda vss clk pd iref vmid vrefp vrefn pdin va rst dump_up dump_dn up dn |
| controller | rtl/controller.sv | clk pd up dn, rst dump_up dump_dn ready count[9:0] ovf |

The controller registers on the falling edge of clk. After pd falls it holds rst high and ready
low for four falling edges. The count is two's complement from -512 to +511, saturates at both
ends and sets a sticky ovf. Each decision moves one packet in the low half of the next clock;
with up and dn both high nothing moves and nothing is counted.

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated
wire loads, no layout), from one `signoff run signoff/mimtally.toml` over the corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C).
That run is `.ci/run` on a clean clone of commit babf6e3, with an empty HOME. The bench
that made each figure is named in its row. Rows of the specification come first (count_typ to
noise), then the project's own rows.

| Row | Bench | Limit | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| count_typ | ramp | at most 0 | clocks | 0 | | | |
| count | ramp | at most 0 | clocks | 0 | 0 | 0 | 0 |
| headroom | ramp | at least 0.2 | V | 0.488 | 0.341 | 0.321 | 0.625 |
| disc | step | at most 2 | % | 0.322 | 0.366 | 0.256 | 0.354 |
| disc_mismatch, worst of 25 samples | step | at most 2 | % | | 1.13 | 1.07 | |
| pm | loop | at least 55 | deg | 82.0 | 95.7 | 84.5 | 70.9 |
| pm_reset | loop | at least 45 | deg | 61.2 | 52.6 | 62.9 | 52.7 |
| wake | wake | at most 5 | us | 1.65 | 1.65 | 1.65 | 1.65 |
| power | power | at most 220 | uW | 153 | | | |
| pd_current | power | at most 2 | uA | | | | 0.233 |
| noise (stretch) | noise | at most 300 | e- rms | 1136 | | | |
| ota_gain | ota | at least 80 | dB | 88.8 | 88.5 | 86.2 | 80.9 |
| ota_offset (systematic) | ota | at most 2.4 | mV | 0.028 | 0.038 | 0.078 | 0.055 |
| loop_bw | loop | at least 7 | MHz | 9.23 | 14.6 | 7.56 | 7.40 |
| reset_switch | loop | at most 300 | ohm | 45 | 237 | 124 | 29 |
| strobe_margin | step | at least 5 | ns | 10.2 | 14.3 | 15.7 | 8.74 |
| window_margin | step | at least 10 | ns | 18.4 | 25.6 | 28.2 | 15.9 |
| non_overlap | phases | at least 3 | ns | 6.04 | 8.60 | 9.41 | 5.19 |
| phase_overlap | phases | at most 0 | pairs | 0 | 0 | 0 | 0 |
| comparator_delay | comparator | at most 20 | ns | 0.93 | 1.92 | 1.36 | 0.68 |
| comparator_kick | comparator | at most 10 | mV | 0.88 | 0.72 | 0.75 | 1.14 |
| comparator_offset (systematic) | comparator | at most 20 | mV | 0.10 | 0.023 | 0.070 | 0.12 |
| bias_settle | bias | at most 1 | us | 0.43 | 0.41 | 0.47 | 0.45 |

The verdict of that run is SIGNOFF OPEN: every row above is met except the noise stretch
row, which gates nothing, and the rows of the model, the controller's bench and its flow are
not built yet.

The model, the controller's full bench and flow, and the drawn core are later stages; their
rows stand in [signoff/pending](signoff/pending) with every other open item.

## Use

```
make ramp    # whole-circuit ramp at tt; writes doc/ramp_tt.png (va, count, x = m + λ)
make test    # what CI runs: build the controller, its Icarus test, pytest, signoff run
```

The project needs `signoff`, its sign-off command (`signoff help`), on the PATH, with
ngspice 45, Icarus Verilog 13 and the sky130A kit under PDK_ROOT. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is listed in signoff/pending, which `make test` prints at the end. `.ci/run`
installs the Python packages (numpy, scipy, pytest, matplotlib) and runs `make test`.

![ramp at tt](doc/ramp_tt.png)

The plot was made by `make ramp` on the schematic at tt; the residue is read at the sample
instants of the count check.

## Benches

Each bench is a plain ngspice deck under benches/ that drives the macro as the sensor would:
references through 1 kohm with 10 pF, 2 uA of iref from a kit PMOS mirror, clk and pd
through kit buffers, the photodiode as an ideal current beside a kit n+/p-well diode of
527 um2, 200 fF of kit MIM on va, and the controller from its RTL in d_cosim under Icarus
with its outputs through kit buffers. Measurement scripts under scripts/ are tested by
pytest under tests/python. CPU time is user time of one `signoff sim` run at tt, one ngspice
thread.

| Bench | What it runs | Figures | CPU at tt |
|---|---|---|---|
| ramp | the whole circuit, 0 to 60 nA over 100 clocks after ready | miscount, miscount_step, headroom_v | 118 s |
| step | two columns with 60 nA out of and into S, six clocks after ready | disc_pct (worse of disc_up_pct and disc_dn_pct), strobe_margin_ns, window_margin_ns | 35 s |
| loop | AC loop gain at the OTA output by Tian's double injection: Cp off S, Cp on S, reset switch closed | pm_deg, pm_reset_deg, loop_bw_mhz, reset_switch_ohm | 5 s |
| wake | 3 us of power-down, then release | wake_us, bias_settle_us, va_settle_us, iref_settle_us | 21 s |
| power | 10 us of power-down with the clock running, then 20 clocks at 60 nA | pd_ua, active_uw | 53 s |
| noise | .noise at va with no packet events, 100 kHz to 1 GHz, times Cf | qn_e | 2 s |
| ota | OTA alone with its loads | ota_gain_db, ota_offset_mv, loop and reset margins, ota_idd_ua | 8 s |
| comparator | both comparators at 0.6 V and 1.2 V, 1 mV decisions, offset search | cmp_delay_ns, cmp_kick_mv, cmp_offset_mv, cmp_power_uw | 18 s |
| phases | phases with estimated loads through up, down, both and reset cycles | t_no_ns, strobe_margin_ns, window_margin_ns, phases_overlap | 27 s |
| bias | bias with the OTA's sinks as load | nbias_v, bias_settle_us, bias_pd_na | 2 s |

The ramp and step times are from `signoff sim` runs at tt on a clean clone of commit babf6e3;
the other benches' times are from earlier runs of the same decks. The step bench is over its
30 s budget: it simulates two whole columns of about 300 devices each for eleven clocks, four
of which are the reset that the controller requires. The ramp took 118 s here, and five
earlier runs of the same deck and seed took 123 to 228 s, so it is at times over its
3 minutes; the spread comes from the machine, not the deck. The whole of `.ci/run`, with 25
mismatch samples of the step bench at ss_cold and ss_hot, took 359 s of wall time on 8 cores
(the run that the Results name; an earlier run of the same benches took 613 s).

A sample instant is 5 ns before each falling edge of clk after ready, where λ pairs with the
count before that edge. The ramp's miscount compares the total count since ready with
round(Q/(Cf·Vs) - (λ - λ0)) at every clock, where Q is the charge that the photodiode source
and junction took from S and Cf is the kit MIM's value at the corner, so a dead comparator or
a leak inside the core is counted. The step bench takes every count step with no step beside
it and compares the increment of x across it with the mean of its two neighbours.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| rtl/ | controller and its d_cosim wrapper |
| benches/ | ngspice decks, and the column fixture that they share |
| scripts/ | measurement scripts run after a deck, and the ramp plot |
| sizing/ | gm/ID sweep script and the tables it generated |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | pytest tests of the scripts, the controller's Icarus bench |
| doc/ | design review, failure notes, plots |
