OTA layout: nsdm spacing in the input pair
==========================================

What was seen
-------------
KLayout's deck gave nine nsdm.1 errors (0.38 um spacing) along the input pair.

Cause
-----
The pair is drawn as eight two-finger units and two dummies with 0.5 um between their
diffusions. Each unit brings its own nsdm, 0.125 um around its diffusion, which leaves
0.25 um between neighbours.

Fix
---
One nsdm rectangle covers the whole row. The gap between units stays 0.5 um, so every
unit sees the same diffusion edges and the same neighbours.
