Core layout: packets short of a span after extraction
======================================================

What was seen
-------------
The step bench on the extracted core at tt gave 2.26% of a packet for the up step and 5.82%
for the down step (``signoff sim signoff/core.toml step --corner tt``). From the samples of
m + lambda, an up packet moved va by 0.977 of a span and a down packet by 0.942.

Cause
-----
Three extracted loads were not in the schematic's balance.

- The wiring and the reset switch across Cf (48.4 fF from pdin to va) exceeded the wiring
  across Cp (29.4 fF from plate_a to plate_b), so every packet was 4% short.
- plate_b had 9.2 fF to va, mostly bottom plates of Cp beside those of Cf and the plate_b
  channels beside Cf units. Plate B sits on S during a down dump, so this capacitance acts
  as feedback capacitance while va steps, and its charge stays on plate B when the switch
  opens. Down packets were 2% smaller on that count.
- Plate A had 15.4 fF to nodes that hold still during a dump, the dummy 6.8 fF. The dummy
  takes back only its own share, so up packets were 2% larger on that count.

Fix
---
A met3 line on vss now runs between the bottom plates and wires of the two roles: on the
side of every unit that faces the other role's channel, between the rows, and between the
array and its spines. The shield keeps 1.34 um from every capm (Magic's capm.11), so the
bottom plate overhang went down to 0.14 um and the pitch up from 9.0 to 9.4 um. plate_b to
va fell below 0.01 fF and plate_a to va to 0.11 fF. pdin gained 2 fF to other nets.

The dummy has a trim capacitor to vss, a 2.05 um square MIM unit (9.7 fF in the tt model),
beside its riser. With it the dummy's load to still nodes is 17.15 fF against plate A's
17.13 fF.

The Cf unit is 4.74 um square, centred on the 4.85 um sites of Cp. Cf and its 42.0 fF of
wiring come to 426.4 fF in the tt model, against 425.5 fF for Cp and its 23.7 fF of wiring.
An exact match of the two would take 4.735 um, which cannot be centred on the 0.005 um grid,
and the bench puts packets about 0.2% above the capacitor ratio in any case. The same bench
then gave 0.08% up and 0.05% down at tt.
