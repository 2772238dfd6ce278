Model bench: the controller image lost in a path with capitals
==============================================================

What was seen
-------------
A clean-clone CI run in a folder made by mktemp (/tmp/tmp.MsnC8SufaD) left model_residue and
model_count without a value at every corner: "model_bench: ready never rises". The ramp's log
held "/tmp/tmp.msnc8sufad/build/rtl/controller.vvp: Unable to open input file" and a warning
of mismatched co-simulator counts, and ngspice still exited 0. Three earlier clean clones, in
folders with lower-case names, had passed.

Cause
-----
The bench put the project's path in place of $ROOT in the d_cosim model line, and ngspice
lowercases the netlist, the quoted path included. signoff itself copies the image into each
run folder, which is why the ramp and step benches passed in the same run. The log check did
not know Icarus's message, so the run went on to read a trace with no controller in it.

Fix
---
The bench copies every file that a deck names under $ROOT into the run folder and names it
there (./controller.vvp), and a log that says "unable to open" or "mismatched
XSPICE/co-simulator" fails the run at once. tests/python/test_model_bench.py covers both,
with a project folder whose name has capitals.
