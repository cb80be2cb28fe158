Trim step ten times too large
=============================

In the first trim probe at tt, one unit of the trim bank moved the offset by 22 mV, which put the 15-step range near 330 mV.

Cause
-----

The trim loads hang on X and Y, the drains of the input pair, whose own capacitance is small. A 0.3/0.2 um unit was a large share of it.

Fix
---

The units are minimum 0.15/0.13 um gate capacitors, and a fixed 4/1 um gate load on each of X and Y sets the node capacitance that the units are weighed against. The step came to about 2.2 mV at tt in the sense-row testbench.
