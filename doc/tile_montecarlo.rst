Tile Monte Carlo
================

Each sense amplifier carries a signed 5-bit trim (sign TS, magnitude TM3 to TM0, 15 steps each way), and its range must cover the spread of the offset before trim at every corner. The tile Monte Carlo measures that spread and the trim's reach on one amplifier with its real loads, over 100 mismatch samples at each sign-off corner and each corner crossing. It runs outside CI, and you start it with one command::

    make tile-montecarlo

The target runs ``signoff run -j 3 montecarlo/tile.toml`` (three simulations at a time) and then ``montecarlo/summary.py``, which reads the run's ``build/signoff/tile_montecarlo/spec/values.csv`` and writes the table below into this page. Rerun it after any change to the amplifier's sizes. Each run is one sample, and its seed is fixed by signoff, so a rerun on the same netlist gives the same figures.

Testbench
---------

The testbench (``benches/tile.sp``) drives the inputs as in a read. The product's precharge cell holds both inputs at the supply and releases them at 0.3 ns, so they float from then on. Each input carries 50 fF of bitline-like load: 40 fF to ground and 10 fF to a split node. The split node of the low side is stepped down from 0.4 ns to 0.6 ns through 1 kOhm, which removes charge from that input and leaves it floating. The split node then stays still, so when SAE rises at 0.9 ns each input sees 50 fF to AC ground and no resistor holds it. The kickback therefore meets a bitline's load.

Q is loaded with a flip-flop input and 20 fF. SAE and the precharge come through the kit's standard-cell buffers. The trim and TH bits are static through each decision and are fed through 1 kOhm and 5 fF.

The split is measured as v(INP) - v(INN) when SAE crosses half the supply. Every decision is a transient of its own from the reset state, and Q is read 4 ns after SAE (it settles 2.5 ns after SAE at ss_hot for a split 0.2 mV past the turnover). One run keeps its mismatch draw across every ``alter``, so one run is one amplifier. The bisection stops when the two measured splits that bracket the turnover are within 0.25 mV, and a bracket that never closes is widened threefold, twice at most.

The testbench prints these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - offset_mv
     - Split at which Q turns over, code 0 with TH low (the offset before trim); Q is high above it
   * - offset_plus_mv
     - The same at code +15 (TS high, all four magnitude bits high)
   * - offset_minus_mv
     - The same at code -15 (TS low, all four magnitude bits high)
   * - step_mv
     - (offset_plus_mv - offset_minus_mv) / 30
   * - unbracketed
     - Searches whose bracket never closed; the offsets are then not printed, so their rows fail
   * - undecided
     - Decisions with Q more than 10 % of the supply from both rails when read

A run takes 22 decisions and 4 to 8 CPU seconds. The deck uses reltol = 1e-3, which halves the run time against 1e-4 and moved the offsets of two samples at tt by 0.16 mV at most.

Figures
-------

For each corner the summary gives the sigma (with n - 1) and mean of offset_mv, its largest magnitude, the mean and least of step_mv, and the trim range. Code +15 raises the turnover by offset_plus_mv - offset_mv and code -15 lowers it by offset_mv - offset_minus_mv. The range is the smaller of these two reaches, each averaged over the samples, so it is 15 steps on the weaker side (marked + or - in the table). The range over sigma is the figure that the architecture's trim-range row names (5 sigma at the corner with the smallest step).

An amplifier with offset o can be trimmed to zero when -(reach of +15) <= o <= (reach of -15). The amplifier's built-in unit on X and its mismatch give a mean offset of a few mV, which uses up part of one side. The last column therefore gives the smaller of (reach of -15 - mean) / sigma and (reach of +15 + mean) / sigma, which is the number of sigma covered on the weaker side once the mean is counted.

Results
-------

The figures below come from one run of ``make tile-montecarlo`` on the schematic: 100 samples at each of the five sign-off corners and the four crossings, 900 runs in all, which ended ``SIGNOFF PASS`` with no unbracketed search and no undecided decision. The runs took 5,074 CPU seconds of analysis (5.6 s a run on average, 9.3 s at most) and 30 minutes on three cores. ss_hot and ss_rc_fast differ only in the passive corners, which the tile does not use, so their figures are equal.

The generated paragraph after the table names the corner with the smallest range over sigma. In this run it is the ss_cold crossing (3.87), and among the sign-off corners it is sf_cold (4.71). Neither covers 5 sigma, and ss_hot falls just short (4.97). Counting the mean offset of about +1.5 to +3.3 mV, which uses up the side that code -15 reaches, only ff_hot and ff_rc_slow cover 5 sigma. Every one of the 900 samples can still be trimmed through zero (code +15 above and code -15 below zero); the closest is 3.8 mV inside the range at ss_cold.

.. tile-montecarlo-table-start

.. table:: Pre-trim offset and trim range of one amplifier

   ==========  =======  ==========  =========  ============  =========  ===============  ==========  =============  ===============
   Corner      Samples  Sigma (mV)  Mean (mV)  Largest (mV)  Step (mV)  Least step (mV)  Range (mV)  Range / sigma  Covered (sigma)
   ==========  =======  ==========  =========  ============  =========  ===============  ==========  =============  ===============
   tt          100      7.14        +2.60      20.35         4.751      4.678            70.9 (+)    9.93           9.67
   ss_hot      100      6.96        +2.38      19.83         4.083      4.017            60.9 (+)    8.75           8.51
   ff_hot      100      8.85        +3.74      22.90         7.013      6.813            104.5 (+)   11.81          11.53
   sf_cold     100      6.09        +1.99      18.43         3.360      3.288            50.1 (+)    8.24           8.00
   fs_hot      100      7.69        +2.69      21.49         4.691      4.624            69.9 (+)    9.09           8.86
   ss_cold     100      5.94        +1.71      18.42         2.699      2.631            40.3 (+)    6.78           6.56
   ff_low_hot  100      7.94        +3.03      21.50         5.402      5.315            80.5 (+)    10.15          9.89
   ss_rc_fast  100      6.96        +2.38      19.83         4.083      4.017            60.9 (+)    8.75           8.51
   ff_rc_slow  100      7.54        +3.01      21.12         5.732      5.640            85.5 (+)    11.34          11.07
   ==========  =======  ==========  =========  ============  =========  ===============  ==========  =============  ===============

The smallest range over sigma is 6.78 at ss_cold, so the range covers 5 sigma there (40.3 mV against 5 x 5.94 mV).

.. tile-montecarlo-table-end

What was not run
----------------

The testbench simulates the schematic tile, not the extracted row, with no noise source, and alone, without the column mux and the neighbouring amplifiers. TH was held low throughout, so the half step was not measured. The offset is that of the amplifier with its precharge devices. The bitline cells' own mismatch and the calibration search's decisions are not part of it.
