Model bench: a packet carries off the summing node's tracking error
===================================================================

What was seen
-------------
Driven by the programmed photocurrent, the model's x drifted above the transistors' by
1.81 % of a packet over the ramp at tt. Clock by clock the difference stepped only where a
packet moved, by 0.06 % at 18.6 nA and 0.185 % at 58.8 nA: in proportion to the current
that was flowing, about 4 ns of it a packet.

Cause
-----
While a current flows, the loop holds S off vmid by the error that drives va's slope through
the OTA, about 0.6 mV at 60 nA (g·i over 2π times the OTA's unity-gain frequency). The plate
that sits on S during the dump leaves with that error when its switch opens, and precharge
then resets it, so the charge Cp·ΔS never reaches Cf. The same error, on the whole of S's
capacitance, is the loop's lag of about 7 ns behind the charge.

Fix
---
The model has a parameter carry_s: each packet also takes the charge i·carry_s out of the
integrator, i being the current when the window closes. The charge deck measures it with an
up and a down packet moved while ±100 nA flows, against packets moved with no current, and
the model takes the mean of the two. A first version took the current at the window's end
from the sense source's record, where the plate's disconnection puts a spike, and read
-18 ns for the up packet at ff_hot; the bench now takes the programmed current there. In
the model bench runs the two directions then agree within 0.2 ns at every corner (3.7 to
5.4 ns), and the residue error is 0.09 to 0.46 %.
