Corner crossings
================

Beyond the five sign-off corners, each block's shortest testbench was run once at the crossings that the supply and temperature ranges allow, and with the passives at the opposite extreme to the transistors. The configuration is ``crossings/crossings.toml`` and ``make crossings`` runs it outside CI. It uses the same testbenches and the same bounds as the sign-off rows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_rc_fast
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - ff_rc_slow
     - ff
     - 1.32 V
     - -40 C
     - wcs

Results
-------

All figures come from one run of ``signoff run crossings/crossings.toml`` on the schematic, which ended ``SIGNOFF PASS`` (read noise margin and write over 20 mismatch samples at each crossing, the rest without mismatch).

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold
     - ff_low_hot
     - ss_rc_fast
     - ff_rc_slow
     - Bound
   * - Read noise margin, least of 20 samples (mV)
     - 245.9
     - 172.4
     - 212.7
     - 258.1
     - at least 120
   * - Cells that fail to write, 20 samples
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 3-sigma cell that fails to write
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Failed cycle checks
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Trim positions out of order
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Largest trim step over the mean
     - 1.23
     - 1.20
     - 1.22
     - 1.16
     - at most 2

No block stopped working or missed a bound at a crossing, so no crossing was added as a row. The sense-row calibration and the whole macro were not run at the crossings, because each run costs tens of CPU minutes.
