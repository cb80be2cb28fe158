Spread of the sense-enable race
===============================

With mismatch on every device, the split at SAE, derated to a 3-sigma weak cell, fell to 13.0 mV at sf_cold and to 17.1 mV with ff transistors at 1.08 V and 125 C, against the project's 25 mV. Without mismatch the same testbench gave 43.3 and 43.5 mV there. Each corner was run with `signoff sim` over 20 mismatch samples of the sense-enable path testbench (`benches/path.sp`), which holds the control block, the decoder, row 0 with its 16 cells, the eight columns and the sense row.

Cause
-----

SAE and the wordline race from the clock through two chains of about twenty small gates each, and their mismatch does not cancel. The time from the wordline's rise to SAE had a sigma of 17 ps at sf_cold and 11 ps at ff transistors at 1.08 V, against a nominal 92 and 69 ps. The samples with the least split were those in which SAE came earliest (60.5 ps at sf_cold in sample 12), and every bit of such a sample is low by about as much.

Fix
---

The split stages of the SAE chain were slowed, which adds the least delay of the changes tried. Every attempt below was run on sample 12 at sf_cold, the worst one, and the kept one was then run over all 40 samples and at the five corners without mismatch.

.. list-table::
   :header-rows: 1

   * - Split stages (PMOS/NMOS, um)
     - SAE after the wordline (ps)
     - Derated split (mV)
   * - 0.4/1.0, 1.6/0.4 (before)
     - 60.5
     - 13.0
   * - 0.4/0.7, 1.2/0.4
     - 76.8
     - 23.3
   * - 0.4/0.6, 1.2/0.4 (kept)
     - 81.3
     - 26.4
   * - 0.4/0.7, 1.0/0.4
     - 82.8
     - 27.6
   * - 0.4/0.5, 1.0/0.4
     - 92.6
     - 35.1

With the kept stages the least derated split over 20 samples is 26.4 mV at sf_cold and 30.1 mV with ff transistors at 1.08 V. Without mismatch, SAE comes 65 to 143 ps after the wordline, the largest bitline split is 123.6 mV (at tt and at ff_hot), the access time grows by 13 to 28 ps, and the read wordline still ends at least 44 ps after SAE (34 ps in the worst sample). Over the samples the largest bitline split reaches 153.9 mV at sf_cold, which the nominal row on the largest split does not judge.

Note that the testbench integrates at a relative tolerance of 1e-4. At 1e-3, as in the macro testbench, the least split at tt came out 13 mV lower.
