Comparator bench wrong at the default reltol
============================================

What was seen
-------------
Once signoff/mimtally.toml no longer set reltol, every signoff run of the comparator bench
failed: at tt du10 and dd10 found nothing, and at ff_hot cmp_delay_ns read 1000.8 with
cmp_offset_mv at 1.02. Local runs of the same cell at reltol 1e-4 passed.

Cause
-----
At the default reltol of 1e-3 the voltage tolerance on the 1.2 V inputs and the 1.7 V
preamp outputs is 1.2 to 1.7 mV, as large as the 1 mV overdrive and its 2 to 3 mV image at
the preamp output, so the decisions were numerical noise.

Fix
---
The bench sets .options reltol=1e-4 itself. At 1e-5 the tt figures move by under 0.01 ns
and the offset is unchanged.
