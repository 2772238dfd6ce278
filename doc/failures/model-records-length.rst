Model records: the linearity ramp stopped one count short of +511
=================================================================

What was seen
-------------
Once the model had its carry term, ``make model-records`` stopped with "tt: the ramp ended at
count 510", where the linearity record must reach +511 without overflow.

Cause
-----
The record length was set from the up packet alone: 511.5 packets of r_up·Vs. Each packet near
the end of the ramp also carries off 60 nA times carry_s, about 0.19 % of a packet at tt, and
va lags the charge by the loop's delay, so the charge fell about a packet short.

Fix
---
scripts/model_records.py sizes the record with the packet plus its carry at 60 nA and adds the
lag's charge. Every corner then reaches +511 without overflow one or two clocks before the
end (doc/model_records.rst).
