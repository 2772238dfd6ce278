Controller stuck in reset in some mismatch samples
==================================================

What was seen
-------------
In the 25 mismatch samples of the step bench at ss_cold, five samples kept one of the two
controllers in reset for the whole run, so that column never counted and the sample gave no
figure (``signoff run``, disc_mismatch). The same five samples failed with the controller
built by Verilator instead of Icarus, and each failed again when rerun alone. ``eprint``
showed pd and every clock edge reaching the d_cosim instance, yet rst never fell.

Cause
-----
Both controllers sit in one d_cosim instance, since Icarus runs once a process. When the
co-simulation produces an output inside an analog time step, d_cosim cuts the step short and
discards the input changes that it had queued after that output, while its record of the
inputs already holds the new values, so those changes are never passed on. Each column had
its own clk and pd buffer, so with mismatch one controller's clock edges or pd release could
arrive just after the other's output and be lost. A d_cosim output delay of 0.9 ns instead of
0.1 ns made both controllers fail in both samples checked.

Fix
---
Both controllers take clk and pd from the up column's buffers, as the columns of a sensor
share theirs, so their outputs change together and no input is queued behind the other's
output. Samples 1 and 16 at ss_cold, which had failed, then left reset at the fourth edge.
The single-column benches have one controller, whose outputs change only just after its own
clock edge, when none of its other inputs changes.
