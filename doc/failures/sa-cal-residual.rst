Residual offset over 5 mV at the hot corners
============================================

With the sense-row testbench built on the product's columns and control block, fs_hot sample 1 gave a residual of 5.26 mV on amplifier 0 and sample 3 gave 5.85 mV on amplifier 7, both over the 5 mV limit of the specification. At ff_hot, sample 2 gave 5.91 mV (amplifier 3, code -2) and sample 1 gave 4.99 mV. The run was made with a copy of the sense row whose TH pin is left open, so the half step that TH adds after READY was not applied. Every ramp of the run was monotonic.

What the run shows
------------------

Amplifier 0 read 0 at a forced split of -9.6 mV and 1 at -3.8 mV before trim. During calibration it decided 0 at code +2 and 1 at code +1, and the controller kept code +1. With a mean step of 3.07 mV, those two decisions put the offset seen by the search between -6.1 and -3.1 mV. After READY the same code read 0 at -5.7 mV and 1 at -4.8 mV, so the offset seen by a read was near -8.3 mV. The search and the read therefore disagree by at least 2.2 mV on this amplifier.

In sample 3, amplifier 7 read 0 at +8.7 mV and 1 at +16.1 mV before trim, so a search with a step of 2.97 mV should have ended near code -4. It decided 1 at code -2 and 0 at code -1 and kept -1, so the search saw an offset of about -0.5 mV at code -1. After READY the same code read 0 at +4.9 mV and 1 at +6.8 mV (5.85 mV). Here the two disagree by about 6.4 mV. The inputs showed a split of -0.5 to -0.8 mV during the calibration cycles, with the equaliser on, which accounts for little of it.

Cause
-----

Not yet found. A calibration cycle keeps the equaliser on through SAE, so both inputs sit on one shorted pair, while a read connects each input to its own bitline. Kickback from the input pair and the common mode at SAE differ between the two, and either can move the offset. A testbench run that calibrates with a forced split of zero on separate inputs would separate the two.

Fix
---

None yet. The half step that TH will add centres the residual and would bring this amplifier to about -3.7 mV, but it does not remove a difference between the offset seen in calibration and the one seen in a read.
