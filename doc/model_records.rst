Model records
=============

These records are too long for the transistor benches and run on the behavioural model
(model/mimtally.py) alone, with the residue noise on where stated. This page is generated
by ``python3 scripts/model_records.py``, which reads one parameter file per corner:

* tt: ``model/params/tt.toml`` (signoff model bench at tt, extracted core), seed 101
* ss_cold: ``model/params/ss_cold.toml`` (signoff model bench at ss_cold, extracted core), seed 102
* ss_hot: ``model/params/ss_hot.toml`` (signoff model bench at ss_hot, extracted core), seed 103
* ff_hot: ``model/params/ff_hot.toml`` (signoff model bench at ff_hot, extracted core), seed 104

Linearity
---------

The photocurrent rises linearly from 0 to 60 nA over the record, with the corner's dark
current added, and the record length is set so that the charge comes to 511.5 up packets.
The count therefore reaches +511 a few clocks before the end without overflow. The first
residue is 0 and the count starts at 0. x = m + λ is compared with the charge in spans,
g·ΔQ/Vs, as the counter reads it. Its error at the end holds the packet ratio accumulated
over 511 packets, a gain error that one calibration of the column removes. The integral
nonlinearity is x less its best straight line against the charge, in % of a span. Its bow
comes from the charge that each packet carries off in proportion to the current (carry_s),
which grows along the ramp, with the loop's lag behind the rising current. On it lie the
sawtooth of the packet ratio at each count step and, with noise on, the residue noise
σ = qn·e·g/Vs (against the line of the noiseless record). A full scale is 511 spans, so
1 % of a span is about 20 ppm of it.

.. csv-table::
   :header: "corner", "clocks", "count at end", "packet (% of Vs)", "x less charge, end (%)", "gain error (%)", "INL, worst (%)", "INL, rms with noise (%)"

   "tt", "4348", "511", "99.888", "-7.1", "-0.006", "7.940", "3.005"
   "ss_cold", "4974", "511", "99.994", "-50.4", "-0.092", "6.652", "2.502"
   "ss_hot", "4224", "511", "99.915", "-39.3", "-0.069", "9.538", "3.701"
   "ff_hot", "3210", "511", "99.699", "63.1", "0.132", "10.419", "4.048"

.. image:: model_linearity.png

Dynamic range
-------------

The dynamic range is 20·log10(511·r_up·Vs/(g·q_floor)). The floor q_floor holds the
.noise estimate qn, the noise below the .noise band and the dark current's shot noise
over the time that 511 up packets take at 60 nA, added in quadrature.

.. csv-table::
   :header: "corner", "record (ms)", "qn (e-)", "below band (e-)", "dark (e-)", "q_floor (e-)", "dr_db"

   "tt", "1.084", "1135", "89", "204", "1156", "110.91"
   "ss_cold", "1.240", "1248", "89", "83", "1253", "111.38"
   "ss_hot", "1.239", "1407", "0", "6421", "6573", "96.98"
   "ff_hot", "0.942", "1113", "0", "5596", "5706", "95.82"

.. image:: model_dr.png
