Clock pin spacing violation at the core ring
============================================

One flow run of the controller still had one routing violation after 16 stubborn-tiles iterations of the detailed router, when it was stopped: a Metal3 spacing error between the CLK net and VDD at the right edge of the die (x = 140.24 um, y = 68.14 um).

Cause
-----

The platform's grid brings every row's Metal1 rail to the core ring through a via stack from Metal1 to TopMetal1. On the left and right edges these stacks sit at every rail, between the ring and the die edge, so a pin on Metal2 or Metal3 placed at a row boundary has no room to escape. The pin placer put CLK there in that run.

Fix
---

``PLACE_PINS_ARGS`` excludes the left and right edges, so every pin is placed on the top or bottom edge, where the rails do not reach the ring. The runs since then routed with no violation.
