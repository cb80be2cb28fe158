Residual offset over 5 mV at fs_hot
===================================

With the sense-row testbench built on the product's columns and control block, fs_hot sample 1 gave a residual of 5.26 mV on amplifier 0, over the 5 mV limit of the specification. The run was made with a copy of the sense row whose TH pin is left open, so the half step that TH adds after READY was not applied. Every ramp of the run was monotonic.

What the run shows
------------------

Amplifier 0 read 0 at a forced split of -9.6 mV and 1 at -3.8 mV before trim. During calibration it decided 0 at code +2 and 1 at code +1, and the controller kept code +1. With a mean step of 3.07 mV, those two decisions put the offset seen by the search between -6.1 and -3.1 mV. After READY the same code read 0 at -5.7 mV and 1 at -4.8 mV, so the offset seen by a read was near -8.3 mV. The search and the read therefore disagree by at least 2.2 mV on this amplifier.

Cause
-----

Not yet found. A calibration cycle keeps the equaliser on through SAE, so both inputs sit on one shorted pair, while a read connects each input to its own bitline. Kickback from the input pair and the common mode at SAE differ between the two, and either can move the offset. A testbench run that calibrates with a forced split of zero on separate inputs would separate the two.

Fix
---

None yet. The half step that TH will add centres the residual and would bring this amplifier to about -3.7 mV, but it does not remove a difference between the offset seen in calibration and the one seen in a read.
