Overload detector flags its first decision after power-down
===========================================================

What was seen
-------------
In the first threshold runs pd was released 20 ns into the run. At ff_hot the upper instance
flagged its first decision, 290 ns after the release, with va at vmid + 1.40·Vs, and cleared
again at the next. The other corners and the lower instance were clean.

Cause
-----
The tap is fed from 375 kohm. When the comparators' preamps turn on, their tail nodes fall
and pull the tap down through the input pairs' gate capacitance, by 0.36 V at ff_hot (0.22 V
once the compensating MIM was added from va to the tap). The tail nodes then settle over
about 200 ns, and the tap overshot by about 50 mV and was still about 40 mV off when the
preamp was sampled. A tap fed from a low impedance, as the comparators of the loop are, does
not see this.

Fix
---
The detector is left as it is. In the macro the controller holds rst for four falling edges
after pd falls, which holds va at vmid and clears the flag, and the tap settled by the second
decision at ff_hot. The threshold bench therefore holds pd low from the start, so that every
decision that it judges is an ordinary one.
