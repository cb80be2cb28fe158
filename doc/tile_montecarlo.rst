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

The figures below come from one run of ``make tile-montecarlo`` on the schematic of commit 2abd2ee, the resized amplifier (input pair 3/0.5 um, cross-coupled NMOS 3/0.5 um, fixed load 2.5/1 um, unit capacitor 0.22 um): 100 samples at each of the five sign-off corners and the four crossings, 900 runs in all, which ended ``SIGNOFF PASS`` with no unbracketed search and no undecided decision. The runs took 7,881 CPU seconds of analysis (8.8 s a run on average, 17.8 s at most) on three cores while other simulations shared the machine. ss_hot and ss_rc_fast differ only in their passive corners, which the tile does not use, so they agree.

The smallest range over sigma is at the ss_cold crossing, 5.19, so the range covers 5 sigma where the step is smallest. Counting the mean offset of +1.5 mV there, which uses up part of the side that code -15 reaches, 4.98 sigma are covered on the weaker side. Among the sign-off corners the least is sf_cold, 6.36. Before the resize the same run gave 3.87 at ss_cold and 4.71 at sf_cold.

.. tile-montecarlo-table-start

.. table:: Pre-trim offset and trim range of one amplifier

   ==========  =======  ==========  =========  ============  =========  ===============  ==========  =============  ===============
   Corner      Samples  Sigma (mV)  Mean (mV)  Largest (mV)  Step (mV)  Least step (mV)  Range (mV)  Range / sigma  Covered (sigma)
   ==========  =======  ==========  =========  ============  =========  ===============  ==========  =============  ===============
   tt          100      6.84        +2.26      19.40         3.538      3.477            52.8 (+)    7.72           7.47
   ss_hot      100      6.65        +2.06      18.88         3.063      3.013            45.7 (+)    6.87           6.63
   ff_hot      100      8.44        +3.19      21.66         5.220      5.071            77.9 (+)    9.23           8.95
   sf_cold     100      5.83        +1.75      17.69         2.485      2.425            37.1 (+)    6.36           6.12
   fs_hot      100      7.35        +2.32      20.66         3.518      3.464            52.5 (+)    7.14           6.90
   ss_cold     100      5.74        +1.50      17.44         1.995      1.948            29.8 (+)    5.19           4.98
   ff_low_hot  100      7.55        +2.62      20.59         4.027      3.961            60.1 (+)    7.95           7.70
   ss_rc_fast  100      6.65        +2.06      18.88         3.063      3.013            45.7 (+)    6.87           6.63
   ff_rc_slow  100      7.21        +2.61      20.04         4.239      4.167            63.2 (+)    8.77           8.50
   ==========  =======  ==========  =========  ============  =========  ===============  ==========  =============  ===============

The smallest range over sigma is 5.19 at ss_cold, so the range covers 5 sigma there (29.8 mV against 5 x 5.74 mV).

.. tile-montecarlo-table-end

What was not run
----------------

The testbench simulates the schematic tile, not the extracted row, with no noise source, and alone, without the column mux and the neighbouring amplifiers. TH was held low throughout, so the half step was not measured. The offset is that of the amplifier with its precharge devices. The bitline cells' own mismatch and the calibration search's decisions are not part of it.
