Flow: the first release flop had no timed data path
===================================================

What was seen
-------------
The first cut of pd's synchronised release was the usual two flops set by pd, with a
constant shifted in behind them. The flow routed cleanly, but the timing session of its slow
corner stopped with ``no max path to: {release_sync[0]$_DFF_NP1_/D}`` (``bash
scripts/flow_bench.sh``), so the flow gave no figures.

Cause
-----
Synthesis tied the first flop's data pin to a ``sky130_fd_sc_hd__conb_1`` output. A tie cell
starts no timing path, and the timing session requires a timed path to every register data
pin, so that a lost constraint cannot pass as slack.

Fix
---
The release flops are cleared by pd and the first loads ``released[0] | rst``. rst is high
throughout the reset, so the first flop goes high at the first falling edge after pd falls and
then holds itself, as a tied input would. Its data pin is now timed from the rst and release
flops. The logic bench saw no change in behaviour. The flow then ran clean on the routed
controller (``bash scripts/flow_bench.sh build/flow``): violations 0, slack_slow_ns 0.500 and
slack_fast_ns 0.198, with the worst removal slack 0.870 ns at the cold slow corner.
