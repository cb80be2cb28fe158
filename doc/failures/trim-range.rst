Trim range short of the offset spread
=====================================

In the sense-row testbench at ss_hot over four mismatch samples, amplifier 3 of sample 1 had a pre-trim offset near -36 mV. Its trim saturated, and its residual lay beyond the measurement ramp, so the run gave no figures.

Cause
-----

The pre-trim offset sigma is about 10 mV, twice the plan's estimate, while the trim step with 0.15/0.13 um units was 1.9 to 2.1 mV at ss_hot. Fifteen steps gave 28 to 33 mV.

Fix
---

The unit capacitors were widened to 0.3/0.13 um. At ss_hot the step became 2.7 to 2.9 mV, and every row of the sense-row testbench was met, with a least trim margin of 6.9 mV. The step scales with the input pair's overdrive, so it is about 2.3 times larger at ff_hot than at sf_cold, and no unit size alone gives a wide range at sf_cold and a fine step at ff_hot. Cutting the offset itself, with a larger cross-coupled pair, is the remaining route.

At ff_hot the larger step left residuals of 3 to 5 mV at the amplifier inputs, beyond the reach of the residual ramp, because the split at the inputs when SAE fires is 1 to 2 mV smaller than the forced split. The residual ramp now spans plus and minus 8 mV.
