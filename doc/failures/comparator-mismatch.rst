Comparator under mismatch: hysteresis and offset
================================================

What was seen
-------------
The comparator bench was first run with 12 mismatch samples at ss_cold and gave no value in
9 of them: its 1 mV decisions sat at 0 V and its offset search spanned only 8 mV. With the
decisions moved to the found threshold plus or minus 1 mV and the search widened to 25 mV,
25 samples at ss_cold still gave three misses. The first decision after wake-up went the wrong
way in one sample, and in two samples a 1 mV decision after one of the other sign (or after
a 200 mV overload) never flipped the output. At ss_hot one sample had an offset of 20.04 mV,
over the 20 mV budget.

Cause
-----
The strongarm's tail node (sat) floated during reset and charged through the input pair to
a level set by the last decision, about 7 mV different between the two, which is a
hysteresis of more than 1 mV at the input. The preamp gain was only 2 to 2.7, so the latch's
own offset (its 1 um2 input pair and 0.3 um2 regeneration pairs) dominated the offset, with
a sigma of about 6.5 mV. The miss after wake-up is the preamp still settling 365 ns after pd
falls, which the macro never sees because the controller holds reset for four clocks.

Fix
---
A minimum pfet resets sat to vdda with the other reset devices. The preamp tail was doubled
(w 4, four times the reference), which doubles the gain to 4 to 5 with a 0.2 V drop. Longer
triode loads were tried first (two L 15 in series), but they settled too slowly after the
200 mV overload and the decision after it was missed at ss_cold. The bench's first decision
after wake-up is now 20 mV and not judged. After the fix all 25 samples measure at ss_cold
and ss_hot, with a worst offset of 6.6 mV at ss_cold and 7.9 mV at ss_hot, and a worst
decision delay of 2.2 ns. The kickback at the 5 kohm input rose from 0.9 to 3.8 mV at tt
(5.8 mV at ss_hot), within its 10 mV budget.
