Overload detector draws current in power-down with the clock running
====================================================================

What was seen
-------------
With the detector beside the comparators in the comparator bench, whose strobe keeps running
in power-down, the detector drew 265 nA from vdda in power-down at tt.

Cause
-----
The enable's delay chain and nor took the strobe straight in. Their long-L inverters switch
slowly, so each edge drew crowbar current as well as the chain's gate charge. In the macro
the phases cell holds the strobe low in power-down, but the comparators gate their clock
with pd themselves, and the detector did not.

Fix
---
The chain's first stage is a nor with pd, which holds the chain still and the enable low in
power-down whatever the strobe does. The detector now draws 11 nA in power-down at ff_hot
with the strobe running.
