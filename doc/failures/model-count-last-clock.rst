Model bench: the model rows could not see a wrong decision
==========================================================

What was seen
-------------
With model/params/tt.toml and the ramp's programmed input standing in for the transistors,
the model's up threshold was moved by +60 mV (20 % of Vs). The model bench still printed
residue_err_pct 0.055 % and count_diff 0, while the counts differed at 15 of 101 clocks.

Cause
-----
count_diff compared the counts at the last clock only, and residue_err_pct compared
x = m + λ, which carries across a count step: a decision taken a clock late leaves x where
it would have been and moves only m and λ. The ramp also counts up only, so nothing compared
the down threshold, r_dn or a down decision.

Fix
---
The counts are compared at every clock. A clock whose counts differ is excused only where the
transistors' va at the model's decision instant of the strobe that made the difference lay
within 2 mV of the measured threshold, and the excused clocks are printed as
count_clocks_marginal. residue_err_pct is the worst λ error where the counts agree, with x
compared at an excused clock. A twenty-clock record at -60 nA (benches/model/fall.sp, four
down packets) runs beside the ramp, and both figures cover both records.

Rerun on the transistor records of the model bench at tt on the extracted core, the moved
thresholds now fail model_count: +60 mV on the up threshold gives count_diff 14, ±20 mV on
it 4 and 7, ±20 mV on the down threshold 1 each (on the fall), and a decision instant moved
by a quarter clock 6 and 4. r_dn moved by ±1 % gives residue_err_pct 3.99 %. The bench's own
tests build synthetic columns on which each of these moves at least one count.
