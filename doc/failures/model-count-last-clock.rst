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

The model bench's comparison was rerun with one parameter moved at a time on the records of
its own runs on the extracted core (``python3 scripts/model_moves.py`` on the run folders of
``signoff sim signoff/mimtally.toml model`` at tt and ff_hot):

.. csv-table::
   :header: "move", "count_diff, tt", "count_diff, ff_hot", "residue_err_pct, tt", "residue_err_pct, ff_hot"

   "none", "0", "0", "0.465", "0.136"
   "up threshold +60 mV", "14", "16", "0.438", "0.136"
   "up threshold +20 mV", "4", "5", "0.457", "0.136"
   "up threshold -20 mV", "7", "2", "0.478", "0.296"
   "down threshold +20 mV", "1", "3", "0.465", "0.136"
   "down threshold -20 mV", "1", "2", "0.465", "0.136"
   "decision instant +125 ns", "6", "4", "0.474", "0.146"
   "decision instant -125 ns", "4", "3", "0.459", "0.177"
   "r_dn +1 %", "0", "0", "3.994", "3.843"
   "r_dn -1 %", "0", "2", "3.988", "4.100"

Every move fails model_count or model_residue at both corners. The down moves are seen only
on the fall, which moves three or four packets, so a down move of less than about 20 mV can
still pass there by chance. The bench's own tests build synthetic columns on which each of
these moves changes at least one count.
