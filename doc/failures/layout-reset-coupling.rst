Core layout: reset switch wiring in parallel with Cf
=====================================================

What was seen
-------------
Extraction of the reset switch alone (xresetn, xresetp and the rstb inverter, eight fingers
each) gave 23.4 fF between pdin and va, beyond the devices' own overlap capacitance. In the
core that capacitance lies in parallel with Cf and makes it 5.8% larger than Cp.

Cause
-----
The multi-finger MOSFET of layout/devices.py drew each drain's met1 strip the full finger
length and joined the drains with a met2 sheet over the whole diffusion, so every source
strip faced drain metal on both sides and from above.

Fix
---
Wide switches now use ``mosfet(..., drain="below")``. A drain carries met1 only as pads
under its via1s, 2 um apart (li carries the current between them), and a met2 strip over
the drain alone down to a met2 bus below the source bus. The coupling fell to 16.7 fF with
pads every 1 um and to 14.8 fF at 2 um. The rest lies in li and the contacts, and Cf is to
be centred on extracted values.
