# Mimtally datasheet

Mimtally is a column readout macro for an automotive HDR image sensor in SKY130. An OTA
integrates the photodiode current on a feedback capacitor Cf. Two clocked comparators watch the
integrator output va, and each time va leaves the band between vrefn and vrefp a charge packet
of Cp·Vs is moved back into the summing node S and a 10-bit counter steps up or down. The
reading is x = m + λ, the count m plus the residue λ = (va - vmid)/Vs, in packets. The
integrator therefore never saturates, and the residue carries the fraction of a packet that a
column ADC resolves. Cp and Cf are eight kit MIM units each in one common-centroid array, so one
packet moves va by one residue span. The technique follows M. D. Bryant et al., "A Mixed Signal
(Analog-Digital) Integrator Design", IEEE Transactions on Circuits and Systems I, 59(7), 2012.

| Figure | Value |
|---|---|
| Process | SKY130 (sky130A), 1.8 V devices |
| Supply, vdda and vddd | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -40 to 125 C |
| Clock | 2 MHz, 50% duty |
| Residue span Vs | 0.3 V (vrefp 1.2 V, vmid 0.9 V, vrefn 0.6 V) |
| Packet Cp·Vs | 120 fC (eight 50 fF MIM units at 0.3 V) |
| Count | 10-bit two's complement, -512 to +511, saturating, sticky overflow flag |
| Full scale | 511 packets (61 pC), about 1 ms of 60 nA |
| Photocurrent | 0 to 60 nA, simulated |
| Core, drawn | 183.8 x 82.5 um (15165 um2) |

The analog front end (afe, cells/afe.spice) holds the core, two comparators, the overload
detector, the bias and the phase generator. The core (cells/core.spice, drawn by layout/core.py) holds the OTA, the packet
network with its dummy, Cf, the reset switch and the park switch. The controller
(rtl/controller.sv) is synthesisable SystemVerilog and runs from vddd.

## Block diagram

```
       vmid vrefp vrefn             clk    pd                 iref
        |    |     |                 |      |                   |
 +------|----|-----|-----------------|------|-------------------|-------------+
 | afe  |    |     |                 v      v                   v             |
 |      |    |     |            +----------------+         +---------+        |
 |      |    |     |            |     phases     |         |  bias   |--nbias |
 |      |    v     v            +----------------+         +---------+        |
 |      |  +--------------+       |            | strobe                       |
 |      |  | packet: Cp,  |<------+ p_pre p_as |                              |
 |      |  | dummy, five  |   p_am p_bm p_bs   v                              |
 |      |  | switches     |         +----------------------+                  |
 |      |  +------+-------+         | comparator up        |--- up ------+    |
 |      |         | S               |   va > vrefp         |             |    |
pdin -------------+---[ Cf ]---+    | comparator dn        |--- dn ---+  |    |
 |      |         |            |    |   va < vrefn         |          |  |    |
 |      |         +--(-)       |    | overload detector    |-- over +  |  |    |
 |      |           [ OTA ]----+    |   |va - vmid| > 1.6 Vs         |  |  |    |
 |      +------------(+)       |    +-----------+----------+       |  |  |    |
 |              reset switch,  +----------------+                  |  |  |    |
 |              va to S (rst)  |                                   |  |  |    |
 +-----------------------------|-----------------------------------|--|--|----+
                               v                                   v  v  v
                         va to the column ADC                   +--------------+
                                                                |  controller  |
          rst, dump_up, dump_dn to phases and core  <-----------|  (vddd)      |
                                                                +--------------+
                                                                count[9:0] ovf olf ready
```

## Pins

The levels and loads are those that the testbenches apply (benches/column.spice). The benches
hold vddd equal to vdda at every corner, and other combinations are not simulated.

| Pin | Direction | Supply | Function | Level or load in the benches |
|---|---|---|---|---|
| vdda | supply | | analog supply | 1.62, 1.8 or 1.98 V by corner |
| vddd | supply | | controller and interface buffers | equal to vdda |
| vss | ground | | analog and digital ground | 0 V |
| clk | input | vddd | clock, phases and controller | 2 MHz square wave through sky130_fd_sc_hd__buf_2, 1 ns source edges |
| pd | input | vddd | power-down, active high | through sky130_fd_sc_hd__buf_2 |
| iref | input | vdda | bias reference current, sunk by the macro, 2 uA ± 10% | 2 uA from a kit pfet_01v8 mirror (W 4 um, L 2 um) on its own 1.8 V supply; the rows marked iref also at 1.8 and 2.2 uA |
| vmid | input | vdda | integrator reference and residue zero | 0.9 V source through 1 kohm, 10 pF to vss |
| vrefp | input | vdda | upper threshold and packet precharge level | 1.2 V through 1 kohm, 10 pF to vss |
| vrefn | input | vdda | lower threshold and dummy precharge level | 0.6 V through 1 kohm, 10 pF to vss |
| pdin | input | vdda | summing node S, held at vmid by the loop | photocurrent from pdin to vss beside a kit n+/p-well diode of 527 um2 (about 0.5 pF at 0.9 V) |
| va | output | vdda | residue voltage for the column ADC | 200 fF of kit MIM (9.85 x 9.85 um) |
| count[9:0] | output | vddd | count m, two's complement | controller output |
| ovf | output | vddd | overflow, sticky | controller output |
| olf | output | vddd | overload, sticky: a reading was taken with va beyond vmid ± 1.6·Vs | controller output |
| ready | output | vddd | reset done, readings valid | controller output |

The analog front end and the controller are joined by six nets. Each must pass through a kit
buffer as in benches/column.spice, since the benches judge the timing with those loads.

| Net | From | To | Function | Interface in the benches |
|---|---|---|---|---|
| up | comparator up | controller | va was above vrefp at the strobe | sky130_fd_sc_hd__buf_2 on vddd |
| dn | comparator dn | controller | va was below vrefn at the strobe | sky130_fd_sc_hd__buf_2 on vddd |
| over | overload detector | controller | va lay beyond vmid ± 1.6·Vs just after the last read instant | sky130_fd_sc_hd__buf_2 on vddd |
| rst | controller | phases, core | closes the reset switch, blocks dumps | sky130_fd_sc_hd__buf_2 on vddd |
| dump_up | controller | phases | up packet in the next low half clock | sky130_fd_sc_hd__buf_2 on vddd |
| dump_dn | controller | phases | down packet in the next low half clock | sky130_fd_sc_hd__buf_2 on vddd |

## Operation and timing

### Clock and phases

Every register of the controller is clocked on the falling edge of clk. The phase generator splits
each period into a high half, in which the packet capacitor is precharged and the comparators
decide, and a low half, in which a packet moves if the controller asked for one.

| Phase | Switches on | Plate A | Plate B | Charge into S |
|---|---|---|---|---|
| precharge | p_pre, p_bm | vrefp | vmid | none |
| up dump | p_as, p_bm | S | vmid | +Cp·Vs, va falls by one span |
| down dump | p_am, p_bs | vmid | S | -Cp·Vs, va rises by one span |
| hold | none | open | open | none |

A dummy of plate A's wire and switch load is precharged to vrefn and joined to S with plate A,
which takes plate A's parasitic charge back out of each up packet.

| Event | Time |
|---|---|
| dump switches open (turn off) | rising edge of clk |
| precharge (p_pre, p_bm) | from the rising edge plus t_no to the falling edge |
| strobe rises, comparators evaluate | after the precharge starts, at least 5 ns after the dump switches open |
| decisions held | in the comparators' SR latches until the next strobe |
| residue sample instant | 5 ns before the falling edge |
| strobe falls, controller registers up, dn and over | falling edge |
| overload detector decides | 7 to 13 ns after the falling edge, before the dump window opens |
| dump window (p_as, or p_am and p_bs) | from at least 10 ns after the falling edge to the next rising edge |

The strobe never overlaps a dump, so comparator kickback is not trapped on Cp. The residue must
be sampled 5 ns before the falling edge, where λ pairs with the count m as it stood before that
edge. The decision of each strobe is counted at the next falling edge, and its packet moves
in the low half that follows. A threshold crossing just after a strobe is therefore removed
one and a half clocks later, and the va range allows for the charge of that delay at 60 nA.

![phases at tt](timing_tt.png)

The plot comes from the phases bench at tt on the schematic of the phase generator with
estimated switch loads, made by `make timing-plot` (scripts/plot_timing.py) on commit 760f4fe.
It shows an up dump and a down dump. Red dashed lines mark the residue sample instants and green
dotted lines the rising edges of the strobe.

### Count, reset and saturation

| Register | Width | After pd or rst | Function |
|---|---|---|---|
| count | 10 | 0 | m in two's complement from -512 to +511, stepped by one per decision and saturating at both ends |
| ovf | 1 | 0 | set when a step is asked at either end of the count, cleared only by reset |
| olf | 1 | 0 | set at the falling edge after the detector flags a read, held low while rst is high, cleared only by reset |
| ready | 1 | 0 | high from the fifth falling edge after pd falls |
| rst | 1 | 1 | closes the reset switch from va to S and blocks dumps, falls as ready rises |
| dump_up, dump_dn | 1 each | 0 | packet request for the low half that follows |
| released | 2 | 0 | pd's release synchroniser, clocked on the falling edge; the other registers take their reset from it |
| reset_edges | 2 | 0 | falling edges counted after the synchroniser's two |

A decision of up moves an up packet and counts up, and a decision of dn does the opposite. With
up and dn high together, no packet moves and nothing is counted. At either end of the count the
packet still moves, so that va stays in range, and ovf is set. A down step from reset is counted
as -1. Current drawn out of pdin raises va and counts up.

A reading over an integration time is the difference of two samples, Δx = Δm + Δλ, in
packets of Cp·Vs. The first residue after ready is the reset level of va plus
the OTA offset, and it moves by up to about half a packet over the corners and the supply range
(doc/design_review.rst), so a reading must take the first sample after ready as its zero.
While a current flows, each packet also carries off 4 to 5 ns of it, 0.16 to 0.24 % of a packet
at 60 nA over the corners, so x reads slightly low at high currents (the Model section gives
carry_s at each corner, and doc/model_records.rst its effect over a whole record).

### Power-down and wake-up

The macro has no power-on reset. pd must be high while the supplies come up, because the
controller's registers take their only reset from pd, asynchronously, and are unknown until
it has been asserted. While pd is high the controller is held in reset (rst high, ready low, count and ovf cleared),
the phase outputs and the strobe are held low, the comparators stay reset, the bias opens the
iref path and pulls nbias to vss, the OTA is off and the park switch holds S at vmid. The clock
may keep running. After pd falls, the bias restarts, the OTA settles va to its reset level
through the closed reset switch, and the controller raises ready at the fifth falling edge of
clk after pd falls, so that reset lasts four whole clocks after the first edge wherever pd
falls. A release just after a falling edge waits almost five whole clocks for ready. pd's
release reaches the registers through two flops on the falling edge. Timing of the routed
controller puts their uncertain window 0.3 to 1.4 ns after an edge, so where pd falls
that close after an edge, ready may come one edge early, after a reset of four clocks less
about a ns. pd cuts a dump at once, without waiting for the clock.

### Overload flag

One packet moves in a clock at most, so the column carries at most Vs/g a clock, g being the
core's charge gain: 268, 306, 306 and 234 nA at tt, ss_cold, ss_hot and ff_hot, about four
times full scale. Above that rate, or for a pulse whose charge in one clock exceeds va's range, va
runs past the range in which the OTA holds S at vmid, and each packet then dumps against a
displaced S and moves more charge than it counts. When the light falls back the loop
recovers, and the reading is low by the charge lost, with no other sign of it.

The overload detector judges va at every clock, 7 to 13 ns after the falling edge, against
vmid ± k·Vs. k comes from a divider of eight equal poly units between va and vmid, so it
follows Vs and neither temperature nor the comparators' overdrive moves it. The controller
registers the decision at the next falling edge into olf, which stays set until pd or rst.

| Figure | Condition | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Rate, Vs/g | one packet a clock at 2 MHz, nA | 268 | 306 | 306 | 234 | model bench, extracted core |
| k, upper and lower trip | a staircase of nine levels of va from 1.40 to 1.80·Vs, so each trip is known to within 0.0125 near 1.6 | 1.588, 1.613 | 1.588, 1.613 | 1.588, 1.588 | 1.587, 1.612 | schematic |
| k, mismatch | 25 samples, least and greatest of the trip farther from 1.6 | | 1.563 to 1.638 | 1.526 to 1.675 | 1.525 to 1.674 | schematic |

A reading taken while olf is set may be low by any amount, so it bounds the light from below
only. olf was set in no run of ordinary operation: the ramp to 60 nA at every corner, and the
overload bench's four clocks at 75 nA (1.25 times full scale) in the worst phase, va 15 mV
inside a threshold at a decision, in both directions at every corner. At the first read after a step to 450 nA,
however, the loop's tracking error moves S by 3.6 to 3.9 mV at ss_hot and ff_hot while va may
still lie inside the band, and that read carries an error of about 1.3% of a packet with olf
clear; the flag comes one clock later (doc/failures/overload-tracking-error.rst).

### Timing characteristics

The figures below come from the clean-clone CI run of commit 2c064e1.

| Parameter | Condition | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Non-overlap t_no | dump phase off to precharge on | at least 3 ns | 6.04 | 8.60 | 9.41 | 5.19 | schematic |
| Phase overlap | phase pairs on together, above 10% of vdda | at most 0 pairs | 0 | 0 | 0 | 0 | schematic |
| Strobe margin | dump switch open to strobe, at the switch gates | at least 5 ns | 10.2 | 14.3 | 15.8 | 8.76 | extracted core |
| Window margin | falling edge to dump switch closing, at the switch gates | at least 10 ns | 18.4 | 25.6 | 28.2 | 15.9 | extracted core |
| Comparator decision | 1 mV overdrive at 0.6 and 1.2 V | at most 20 ns | 0.87 | 1.48 | 1.29 | 0.65 | schematic |
| Bias settling | pd fall to nbias within 1 mV of final | at most 1 us | 0.50 | 0.49 | 0.56 | 0.54 | schematic |
| Wake-up | pd fall to the latest of ready, nbias within 1 mV and va settled (a spread of at most 1 mV over the sample instants of the last three clocks in reset), the worse of a release 100 ns after a rising edge and one 4 ns before a falling edge | at most 5 us | 2.15 | 2.15 | 2.15 | 2.15 | extracted core |
| Spread of va at the end of reset | as above, the worse release | at most 1 mV | 0.0000 | 0.0021 | 0.0001 | 0.0002 | extracted core |
| Overload detector decision | falling edge to the detector's enable | at least 5 ns | 8.48 | 11.95 | 12.56 | 7.10 | schematic |

## Electrical characteristics

The figures below come from the clean-clone CI run of commit 2c064e1, which ran `signoff run`
on signoff/mimtally.toml and signoff/core.toml. An empty cell is a corner at which the row is
not run. "Extracted core" marks a bench whose deck holds the core as extracted from its layout
(capacitance only) beside schematic comparators, bias and phases. "Schematic" marks a block
bench on schematics with junction areas and estimated wire loads. "Model" marks a figure of
model/mimtally.py with its parameters from block benches at the same corner.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ss_hot | slow | 1.62 V | 125 C | high |
| ff_hot | fast | 1.98 V | 125 C | low |

| Parameter | Condition | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Packet discontinuity | worse of an up and a down step, six clocks each, before trim | at most 2% of a packet | 0.193 | 0.153 | 0.152 | 0.212 | extracted core |
| Packet discontinuity, iref 1.8 and 2.2 uA | as above | at most 2% of a packet | 0.212, 0.177 | 0.162, 0.148 | 0.182, 0.128 | 0.239, 0.191 | extracted core |
| Packet discontinuity, core configuration | signoff/core.toml, as above | at most 2% of a packet | 0.065 | 0.089 | 0.038 | 0.089 | extracted core |
| Packet discontinuity, mismatch | worst of 25 fixed-seed samples | at most 2% of a packet | | 1.04 | 1.00 | | extracted core |
| Packet discontinuity, mismatch, 3 sigma | signed, worse step, mean - 3 sigma and mean + 3 sigma of 25 samples | at most 2% of a packet | | -1.15, 0.56 | -1.20, 0.86 | -1.26, 0.74 | extracted core |
| Packet discontinuity, mismatch, each step | signed, mean - 3 sigma and mean + 3 sigma of 25 samples, up; down | -2 to 2% of a packet | | -1.10, 0.78; -0.89, 0.50 | -1.09, 0.78; -0.74, 0.60 | -1.19, 0.73; -0.76, 0.63 | extracted core |
| Residual on S at dump switch opening | worse of up and down, iref 2 uA; 1.8 and 2.2 uA | at most 0.05% of a packet | 0.0009; 0.0012, 0.0001 | 0.0117; 0.0139, 0.0099 | 0.0023; 0.0037, 0.0016 | 0.0035; 0.0044, 0.0022 | extracted core |
| Miscount | 0 to 60 nA ramp over 100 clocks after ready | at most 0 clocks | 0 | 0 | 0 | 0 | extracted core |
| Headroom | least distance of va, S and both packet plates from either rail over the ramp | at least 0.2 V | 0.503 | 0.329 | 0.347 | 0.662 | extracted core |
| Overload flag on the ramp | clocks with olf set | at most 0 | 0 | 0 | 0 | 0 | extracted core |
| Overload flag at 75 nA, worst phase | clocks flagged, either direction | at most 0 | 0 | 0 | 0 | 0 | extracted core |
| Overload reads missed | reads with S moved by more than 3 mV and olf clear one clock later, 75 then 450 nA | at most 0 | 0 | 0 | 1 (not met) | 1 (not met) | extracted core |
| Overload threshold k | the trip farther from 1.6 | 1.5 to 1.7 | 1.588 | 1.613 | 1.588 | 1.587 | schematic |
| Overload threshold k, mismatch | 25 samples, least and greatest | 1.5 to 1.7 | | 1.563 to 1.638 | 1.526 to 1.675 | 1.525 to 1.674 | schematic |
| Phase margin, integrating | Cf, photodiode, 200 fF, both comparators and the overload detector on va, the least of Cp off S, plate A on S and plate B on S | at least 55 deg | 79.6 | 92.5 | 82.0 | 68.8 | extracted core |
| Phase margin, integrating, iref 1.8 and 2.2 uA | as above | at least 55 deg | 77.5, 81.7 | 90.1, 94.6 | 79.9, 84.0 | 67.3, 70.3 | extracted core |
| Phase margin, reset | real reset switch closed | at least 45 deg | 57.7 | 51.6 | 59.8 | 49.2 | extracted core |
| Phase margin, reset, iref 1.8 and 2.2 uA | as above | at least 45 deg | 56.9, 57.5 | 55.5, 47.1 | 59.2, 59.4 | 46.9, 51.3 | extracted core |
| Loop bandwidth | the least of Cp off S, plate A on S and plate B on S | at least 7 MHz | 8.98 | 14.0 | 7.39 | 7.27 | extracted core |
| Reset switch | closed, at 0.9 V | at most 300 ohm | 45 | 240 | 125 | 29 | extracted core |
| Active power | vdda, 20 clocks at 60 nA | at most 220 uW | 160.6 | | | | extracted core |
| Power-down current | vdda and iref, clock running | at most 2 uA | | | | 0.238 | extracted core |
| OTA DC gain | the least of va = 0.45, 0.9 and 1.35 V | at least 80 dB | 85.4 | 78.9 (not met) | 69.5 (not met) | 79.7 (not met) | schematic |
| OTA offset | systematic, magnitude | at most 2.4 mV | 0.026 | 0.036 | 0.074 | 0.052 | schematic |
| OTA offset, mismatch | worst of 25 fixed-seed samples | at most 2.4 mV | | 1.91 | 1.94 | | schematic |
| Kickback on va | both comparators and the overload detector strobed together, summed as on one node | at most 10 mV | 3.76 | 4.58 | 5.94 | 2.59 | schematic |
| Comparator offset | systematic, magnitude | at most 20 mV | 0.055 | 0.055 | 0.043 | 0.079 | schematic |
| Comparator offset, mismatch | worse of up and down, worst of 25 samples | at most 20 mV | | 6.62 | 7.93 | | schematic |
| Model residue | worst residue against the transistors over the ramp and the fall where counts agree | at most 1% of a packet | 0.274 | 0.234 | 0.147 | 0.328 | model |
| Model count | clocks whose counts differ over the ramp and the fall, less those within 2 mV of a threshold | at most 0 counts | 0 | 0 | 0 | 0 | model |
| Input-referred noise (stretch) | .noise at va, no packet events, 100 kHz to 1 GHz, an estimate | at most 300 e- rms | 1137 | | | | extracted core |
| Dynamic range (stretch) | 511 packets over the rms of 2000 two-sample dark readings of the model's noisy record | at least 110 dB | 108.42 | 108.99 | 96.39 | 95.09 | model |

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise
figure is an estimate from .noise with the loop held between packet events. It leaves out the
packets' own kT/C noise: each precharge of Cp samples about 254 e- rms at 27 C (the square root
of kT·Cp), so a reading that moves n packets carries that noise n times over, added in power.
The model carries it packet by packet (Model). Stretch rows are printed and gate nothing.

The controller is judged by its RTL bench in Icarus and by the kit's stock OpenROAD flow for
sky130hd, timed at the flow's slow and fast corners and at the cold slow corner with a 5% derate. The figures below come
from the clean-clone CI run of commit 2c064e1.

| Parameter | Condition | Limit | Figure | Source |
|---|---|---|---|---|
| Failed checks | self-checking bench against a reference model | 0 | 0 | RTL |
| Unknown outputs after reset | reset test | 0 | 0 | RTL |
| Routing, DRC, antenna, slew and capacitance violations | routed, every timed corner | 0 | 0 | routed netlist |
| Worst slack, slow corners | setup, hold, recovery or removal at ss_100C_1v60 and ss_n40C_1v60, 5% derate | at least 0 ns | 0.155 | routed netlist |
| Worst slack, fast corner | setup, hold, recovery or removal, 5% derate | at least 0 ns | 0.117 | routed netlist |

The shortest bench of each block was also run outside CI at seven crossings of the supply,
temperature and process ranges that the four corners leave out (`make crossings`), and
doc/crossings.rst holds those results.

## Model

model/mimtally.py steps the column one clock at a time: the charge into S moves va by g·ΔQ
with the loop's lag, the comparators decide at the strobe instant less their preamplifier's
delay, the count saturates at both ends, and a packet moves va by r_up·Vs or r_dn·Vs and
carries off the current times carry_s. With its noise on, each sample carries the .noise
estimate and the noise below its band, the record the dark current's shot noise, and each
packet moved the kT/C of its precharge. The model bench measures the parameters at each
corner on the extracted core with short noiseless decks (one column with the dump requests
from sources, the comparators with va from a source, an AC run for the feedback factor, the
OTA and .noise), runs the transistor ramp and a 20-clock fall beside them, and compares the
model with both clock by clock. The figures below were printed by the model bench in the
clean-clone CI run of commit 2c064e1, the run of the tables above.

| Parameter | Meaning | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| g (V/pC) | charge gain from S to va | 2.2389 | 1.9618 | 1.9616 | 2.5687 |
| r_up, r_dn | packet ratios, up and down | 0.99928, 0.99952 | 0.99968, 0.99907 | 1.00009, 1.00061 | 0.99867, 0.99940 |
| beta | feedback factor with plate A on S | 0.233 | 0.242 | 0.240 | 0.227 |
| lag (ns) | va's lag behind a steady programmed current | 11.25 | 10.42 | 14.90 | 13.02 |
| carry (ns, up and down) | charge a packet carries off, per ampere flowing | 4.91, 4.79 | 4.49, 4.52 | 6.29, 6.12 | 5.68, 5.44 |
| strobe edge, decision delay (ns) | clock edge to strobe, and the decision's offset from it | 10.84, -12.58 | 15.33, -14.44 | 16.70, -18.61 | 9.22, -11.61 |
| vos_up, vos_dn (mV) | comparator thresholds from vrefp and vrefn at the decision | -0.140, -0.208 | -0.151, -0.116 | -0.140, -0.077 | -0.140, -0.216 |
| dark current (pA) | junction at 0.9 V plus the core's own leakage into S | 2.0 | 2.4 | 5333 | 5332 |
| qn, below band, dark shot, kT/C a packet (e-) | terms of the noise | 1137, 96, 119, 380 | 1242, 86, 139, 358 | 1407, 0, 6585, 467 | 1125, 0, 5749, 408 |
| q_read (e-) | rms of 2000 two-sample dark readings | 1620 | 1732 | 7390 | 6545 |

## Curves

![ramp at tt](ramp_tt.png)

The ramp bench counts a photocurrent rising from 0 to 60 nA over 100 clocks on the extracted
core at tt. The plot shows va, the count m and x = m + λ less its first sample, read at the
sample instants. It was made by `make ramp` on the redrawn core (design of c3a03c3).

![model residue at tt](model_residue_tt.png)

The model against the transistors over the same ramp at tt: x = m + λ from both, and their
difference. The model is driven by the photocurrent that the ramp deck programs and by the dark
current measured at the corner, with its parameters from the model bench's block benches on
the extracted core. It was made by `make model-params` on the design of commit 16b50c4, with
the overload detector on va.

![noise at tt](noise_tt.png)

The noise density at va with no packet events, and its integral as charge on Cf, come from the
noise bench at tt on the extracted core, made by `make noise-plot` on the redrawn core (design of c3a03c3). Most of
the noise power lies above the loop crossover, where the compensation zero flattens
the OTA's gain (doc/failures/ota-noise.rst).

![model linearity](model_linearity.png)

The linearity of x over a ramp to +511 packets runs on the model alone, since the record is far
too long for a transistor run. The plot shows x less its best straight line against the charge,
in % of a span, with the residue noise off (lines) and on (dots). The bow comes from the charge
that each packet carries off in proportion to the current, which rises along the ramp. It was
made by `make model-records` from the parameter files in model/params, which `make
model-params` wrote from the model bench at each of the four corners on the redrawn core,
and doc/model_records.rst holds its tables.

![model dynamic range](model_dr.png)

The dynamic range is 20·log10 of 511 packets over q_read, the rms of 2000 seeded dark
readings of the model's noisy record, each the difference of two samples over the time that
511 packets take at 60 nA. It was made by `make model-records` from the same parameter files.

![core layout](core_layout.png)

The plot of the drawn core is made by `make layout-plot` from build/gds/core.gds, on the
redrawn core. Cp and Cf are identical units in one common-centroid array (rows ABBA, BAAB,
BAAB, ABBA) inside a ring of dummy units, with the packet switches and plate A's dummy below
it, the reset switch to the right of the array and the OTA beyond it.

## What is not met

The items below stand in signoff/pending, and their figures come from the clean-clone CI run
of commit 2c064e1 and from `make crossings`. No release is cut while a binding row or an
unbuilt part stands there. A stretch row is printed and gates nothing.

| Item | Kind | Limit | Figure | Status |
|---|---|---|---|---|
| OTA DC gain over the swing | project row, every corner | at least 80 dB | 85.4, 78.9, 69.5, 79.7 dB at tt, ss_cold, ss_hot, ff_hot; 63.5 dB at ff, 1.62 V, 125 C | met at tt only |
| Reset-loop phase margin at 1.8 uA of iref | crossing ss, 1.62 V, 125 C, low R and C | at least 45 deg | 44.15 deg | not met; met from about 1.85 uA |
| Overload reads missed | project row, every corner | at most 0 reads | 1 at ss_hot and at ff_hot, 0 at tt and ss_cold | not met at two corners |
| Overload fault | planted fault on overload_missed | caught | 4 missed reads at tt against 0, by hand; signoff cannot judge it while its row fails at two corners | pending |
| CPU time of CI | whole .ci/run | at most 10,000 CPU-s | 13241 CPU-s | not met |
| Input-referred noise | stretch row, tt | at most 300 e- rms | 1137 at tt | not met |
| Dynamic range | stretch row, model | at least 110 dB | 108.42, 108.99, 96.39, 95.09 dB at tt, ss_cold, ss_hot, ff_hot | not met |

At 1.62 V the OTA's output device has 0.27 V across it at va = 1.35 V, against a saturation
voltage near 0.26 V at ss_hot, so the gain falls to 69.5 dB there. With a feedback factor
near 0.24 that leaves a static error of about 0.1% of the residue span, and only near the top
of va's swing. Three changes of the output device were run and none was kept
(doc/failures/ota-gain-swing.rst). A fix needs a second stage that swings within 0.2 V of a
1.62 V rail, with the layout following.

Every bias current follows iref, and at the slow, hot crossing with low resistors and
capacitors the reset loop's margin falls below 45 degrees at 1.8 uA. It needs more
second-stage current or Rz and Cc retuned (doc/failures/iref-reset-margin.rst).

The noise estimate is about four times the stretch row. Three recorded attempts on the OTA's
compensation and second stage (doc/failures/ota-noise.rst) lowered it by less than a fifth on
the schematic, and each cost the margin of another row, so the OTA as drawn was kept. The
analysis there puts the floor of this OTA with a single-pole roll-off near 460 e-, so the row
needs a different OTA or a band-limited hold before the residue is sampled.

A reading is the difference of two samples, so the .noise estimate enters it twice, and the
dynamic range at tt is 108.42 dB. At 125 C it is bound by the photodiode's own dark current,
about 5.3 nA from the kit's n+/p-well junction of the benches, whose shot noise over the
1.0 to 1.3 ms that 511 packets take at 60 nA is 5,700 to 6,600 electrons, with the kT/C of the
45 packets that it moves. That alone limits the range to about 97 dB whatever the macro does,
so no design change was tried on it.

At the first read after a step of the photocurrent from 75 to 450 nA, the loop's tracking
error moves S by 3.6 to 3.9 mV at ss_hot and ff_hot, an error of about 1.3% of a packet in
that reading, while va can still lie inside the detector's band, so olf comes one clock late.
Three attempts are recorded in doc/failures/overload-tracking-error.rst; the remedy is about
30% more gain-bandwidth in the drawn OTA.

The step, ramp and model testbenches exceed the CPU budgets that the README gives under
Benches, and so does the whole of CI. None was shortened, since the clocks that they simulate
are what their rows judge. The overload detector about doubles the CPU time of a step run.

The comparators, the overload detector, the bias and the phase generator are not drawn, and their figures come from
schematics with estimated wire loads. Photocurrents above 60 nA, a vddd that differs from vdda,
and clock frequencies other than 2 MHz are not simulated.
