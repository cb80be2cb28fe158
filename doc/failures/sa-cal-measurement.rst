Sense-row testbench runs that gave no figures
=============================================

The first run of the sense-row testbench at tt over four mismatch samples gave no figures.

Cause
-----

The measurement looked for a clock fall after the last sense enable of the run, which the deck does not have, so three samples stopped with an error. On the fourth, one amplifier's pre-trim offset lay beyond the ramp of plus and minus 24 mV, so its offset could not be found.

Fix
---

The measurement keeps only the sense enables that a clock fall follows, and the ramp spans plus and minus 36 mV in 3 mV steps. The pre-trim spread is about twice the plan's estimate, which is still open (see the open items).
