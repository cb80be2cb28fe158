Calibration and read see different offsets
==========================================

A calibration cycle used to keep the equaliser on through SAE, so both amplifier inputs sat on one shorted pair, while a read releases the equaliser at CLK rise and each input floats on its own precharged bitline. The offset that the search cancels was therefore not the offset that a read meets. With the half step that TH adds after READY, a search that saw the same offset as a read would leave at most half a step, about 0.8 mV at ff_hot and 0.6 mV at fs_hot.

Cause
-----

The two cycles differ in kickback and in the charge that the input pair shares with its inputs when SAE fires. On the shorted pair the kickback of both input devices lands on one node, and in a read each lands on its own bitline. The difference is set by each amplifier's mismatch, so it varies in size and sign from one amplifier to the next.

Attempt
-------

The equaliser gate in the control block was changed to ignore CALR (its second input tied high, so EQ_N kept the delay of the read path). The equaliser then released at CLK rise in every cycle, and a calibration cycle became a read of a zero split with no wordline and no write. With the cycle check of the timing testbench changed to require the release in the calibration cycle, ``signoff sim signoff/arnica.toml timing --corner tt`` gave no failed check.

The change does not close the gap (table below), so the control block and the timing testbench keep the equaliser on through calibration. The cause of the gap is still open.

Runs
----

Both runs of each sample use the same testbench (attempt 3 of the note on the run time of the sense-row testbench) and the same seed, made from the deck alone with ``ngspice -b``. Only the equaliser gate differs. A residual is the offset after trim, from the forced splits after READY.

.. list-table::
   :header-rows: 1

   * - Run
     - Equaliser in calibration
     - Residual, worst amplifier
     - Residuals of amplifiers 0 to 7
     - CPU time
   * - ff_hot sample 2
     - on through SAE
     - 4.34 mV
     - -3.12, -2.94, +0.66, +0.51, -4.34, +1.77, -3.27, -1.50 mV
     - 1,314 s
   * - ff_hot sample 2
     - released at CLK rise
     - 3.27 mV
     - -1.74, -2.94, +1.71, +0.51, -2.57, +0.69, -3.27, +0.63 mV
     - 1,123 s
   * - fs_hot sample 3
     - on through SAE
     - 3.32 mV
     - +2.01, +3.32, -1.85, +0.73, +3.03, +3.17, -1.80, +0.65 mV
     - 1,309 s
   * - fs_hot sample 3
     - released at CLK rise
     - 5.09 mV
     - +3.15, +5.09, -1.80, -0.60, +3.06, +4.91, -1.75, +0.64 mV
     - 1,123 s

At ff_hot the change moved four amplifiers closer to zero and left the worst one unchanged. At fs_hot it moved three amplifiers further out, and the residual passed the specification's 5 mV. Every residual of these runs is larger than the half step that a search without a gap leaves, with the equaliser on or off.
