Macro testbench too slow for CI
===============================

The first macro run at tt was stopped after 30 CPU minutes without a result. A 25 ns piece of the same deck took 2,567 iterations at 62 ms each.

Cause
-----

The core has 3,506 transistors, and with the bench's drivers, flip-flop loads and the controller's buffers the deck holds about 4,000. The sparse solver's time per iteration was three times the estimate from a small probe, and the relative tolerance of 1e-4 that the corners need for sign-off doubled the number of time points.

Fix
---

The macro deck uses KLU and the default relative tolerance of 1e-3, and it keeps XSPICE from cutting the truncation tolerance. The same 25 ns piece then took 1,136 transient iterations at 34 ms each. The sense row's offsets, which need the tighter tolerance, are measured in the sense-row testbench.

Looser relative tolerance
-------------------------

The first 300 ns of the macro deck at tt were run twice from the same folder. At a relative tolerance of 2e-3 the run took 13,264 iterations and 1,679 accepted points in 431 s, against 13,941 iterations and 2,160 points in 436 s at 1e-3. The points fell by a fifth but the iterations a point rose from 5.3 to 6.8, so the cost stayed, and the deck keeps 1e-3. A macro run of 200 cycles still takes about 40 CPU minutes against the 20 that a 2-core CI machine allows.
