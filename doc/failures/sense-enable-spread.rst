Spread of the sense-enable race
===============================

With mismatch on every device, the split at SAE, derated to a 3-sigma weak cell, fell to 13.0 mV in one of 20 samples at sf_cold and to 17.1 mV with ff transistors at 1.08 V and 125 C, against the project's 25 mV. Without mismatch the same testbench gave 43.3 and 43.5 mV. Each was run with ``signoff sim`` over 20 samples of the sense-enable path testbench (``benches/path.sp``).

Cause
-----

SAE and the wordline race from the clock through two chains of about twenty small gates each, and their mismatch does not cancel. The time from the wordline to SAE had a sigma of 17 ps at sf_cold and 11 ps at the crossing, and a sample with an early SAE is low on every bit.

Fix
---

The split stages of the SAE chain were slowed from 0.4/1.0 and 1.6/0.4 um to 0.4/0.6 and 1.2/0.4 um, the least added delay of four settings tried on the worst sample (13.0, 23.3, 26.4 and 27.6 mV). A later attempt to run the chain's WLEN replica at half scale moved SAE up to 50 ps earlier and was not kept (``doc/failures/supply-current.rst``). In the clean-clone CI run of 2abd2ee the rows ``split_at_sae_path`` and ``split_at_sae_path_ff_low`` read at least 28.9 and 35.1 mV over 20 samples each, and the nominal split at SAE stays at most 138.8 mV.
