Overload flag misses the first read after a step to 450 nA
==========================================================

What was seen
-------------
The overload bench holds 75 nA for four clocks and then 450 nA in each direction, and counts a
read instant as missed where S has moved by more than 3 mV from its value at the first read
and olf is still clear one clock later. With the detector of the plan (va judged just after
the read instant against vmid ± 1.6·Vs), ``signoff sim signoff/mimtally.toml overload``
missed one read at ss_hot and one at ff_hot, and none at tt and ss_cold:

=======  ========  ========================  ===============
corner   instance  residue at the read       S moved
=======  ========  ========================  ===============
ss_hot   down      -1.601 Vs                 +3.62 mV
ff_hot   up        +1.356 Vs                 -3.90 mV
=======  ========  ========================  ===============

Both are the first read after the step, 265 ns into the 450 nA.

Cause
-----
S moves with the current itself. The OTA holds S at vmid only to within the slope of va over
its gain-bandwidth, so S sits off vmid by 0.9 mV at 75 nA and by 4.8 mV at 450 nA at
ff_hot, a few tens of ns after the step, whatever va does. At the first read after the step va
has risen by only about one clock's charge and can lie anywhere in the band, so a detector on
va cannot see that read. Neither can the comparators' decisions: the first two packets in
consecutive clocks at ff_hot are decided at the second and third rising edges after the step,
and their count reaches the controller one clock after the read had to be answered. A
comparator on S itself would need a threshold near 3 mV, below the offset, tracking error and
kicks that S carries at a decision (about 5 mV together, as the plan's Overload section found).

The read is a real error: the residue misreads the charge on Cf by ΔS/Vs, 1.2 to 1.3% of a
packet, and a packet dumped there is short by Cp·ΔS.

Attempts
--------
1. The plan's detector, k = 1.6 and a divider compensated flat by a 116 fF MIM (the detector
   as built): missed one read at ss_hot and one at ff_hot, as above.
2. A phase advance in the divider: the MIM across the upper units enlarged to about 400 fF, so that
   the tap runs ahead of va by about 60 ns of its slope and the detector judges where va is
   heading. ss_hot then flagged its read (0 missed), but ff_hot still missed its read (S
   -3.91 mV), where va lay 0.24·Vs under the threshold. No false flag at 75 nA at either.
3. A larger advance, the MIM enlarged to about 590 fF: ff_hot still missed the same read
   (S -3.91 mV), again with no false flag at 75 nA. The tap's own capacitance and the
   comparators' inputs take part of the advance that the MIM alone would give.

Attempts 2 and 3 were run at ff_hot (and 2 at ss_hot) in a scratch copy of the project and
not kept.

An advance large enough for ff_hot leaves the read at 75 nA in the worst phase (1.514·Vs at
ff_hot, rising at 0.69·Vs/us) within about 0.01·Vs of the threshold, less than the detector's
offset under mismatch, so it would trade the missed read for false flags. Raising the loop's
gain-bandwidth by about 30%, so that S moves by less than 3 mV more at 450 nA than at 75 nA,
would remove the cause, but it is a redesign of the drawn OTA (its current, Cc and Rz against
pm, pm_reset and power) and was not attempted here.

Status
------
Open. overload_missed stands in signoff/pending with the figures above; the detector of the
plan (attempt 1) is kept.
