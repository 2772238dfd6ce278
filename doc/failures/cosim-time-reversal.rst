Co-simulation time reversal in a mismatch sample
================================================

What was seen
-------------
Sample 3 of 25 of the step bench at ss_cold stopped counting as a run: ngspice printed
"Error: time reversal (6.277e-09->6.27454232e-09) in Icarus Shim VPI!" 6.3 ns into the
transient, just after pd rises, and signoff voids a run on any error line.

Cause
-----
ngspice rejected a time step after d_cosim had let Icarus advance to the end of it. The shim
reports an error when Icarus is ahead of the new target by more than one tick of the
Verilog time precision, which was 1 ps, and the step back was 2.6 ps.

Fix
---
The controller and its d_cosim wrapper use a precision of 100 ps, so a step back of under
100 ps is no longer an error. The controller is clocked at 2 MHz and its outputs pass
kit buffers with 1 ns edges, so a 100 ps grid for its events changes no figure.
