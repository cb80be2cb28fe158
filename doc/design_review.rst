Design review
=============

The plan was reviewed twice before design work, by reading it against the specification, the kit and the installed tools. The first round found R1 to R11. The second round found three cases, S1 to S3. Each line gives the failing case, its severity, the fix, and the test or run that covers it. Where nothing covers a case yet, the line says so, and the missing part is in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A trial code launched at CLK rise reaches the trim switches about 1 ns later, after SAE, so every decision tests the previous code and the residual offset grows to about 13 mV.
     - serious
     - The controller samples Q and launches the next code at CLK fall, so a code has 5 ns plus the SAE delay to settle.
     - ``sa_cal`` prints ``trim_to_sae_ns`` and ``code_mismatch`` (codes at the TRIM gates against the codes the controller reports). The controller testbench ``ctrl_tb`` (row ``ctrl_bench``) delays the codes by 1 ns to the model's trim gates and checks each trial code that an amplifier decides on (``doc/controller.rst``).
   * - R2
     - The d_cosim shim tests output bits with a 32-bit mask, so bits 31 and up of a wide port carry other bits and three amplifiers calibrate open loop.
     - serious
     - No port is wider than 31 bits (one input vector, two output vectors of 21 bits), and ``make cosim`` stops if vlnggen orders the ports differently.
     - ``tests/test_bridge_walk.py`` walks a single 1 across all 42 outputs through the bridges and checks each one. ``sa_cal`` compares the codes at the gates.
   * - R3
     - With the controller's clock gated after READY, a reset after READY is never synchronised and no recalibration follows.
     - serious
     - The reset synchroniser and the clock gate's enable run on the ungated clock.
     - The controller testbench ``ctrl_tb`` (row ``ctrl_bench``) resets for 1 cycle, 5 cycles and 2 ns after READY in both clock phases and checks the whole rerun. The planted fault ``gate_enable`` drops the reset from the gate's enable and is caught.
   * - R4
     - The macro run was costed at 2,300 devices and without a largest time step, so CI would pass its 120-minute limit.
     - serious
     - The macro runs without mismatch, once a corner. Mismatch acts in ``sa_cal`` and ``snm``. The deck caps the step at 0.5 ns. Faults aim at short rows only.
     - The macro run at tt took 58.8 CPU minutes (89,407 iterations) and at ss_hot 56.3, in scratch runs of the signoff deck. The first attempt, with the sparse solver and a relative tolerance of 1e-4, was stopped after 30 CPU minutes. The whole CI run took 55.7 minutes on 8 cores (361 CPU minutes), so the 30-minute aim is missed.
   * - R5
     - An SAE delay padded for the untrimmed offset gives a 200 to 280 mV split, and a chain that does not copy the decoder path drifts against the wordline.
     - serious
     - The SAE chain copies the CLK-to-wordline path stage by stage and adds only the split delay.
     - ``macro`` prints ``split_sae_mv``, ``split_sae_max_mv`` and ``split_sae_weak_mv`` on every read (rows ``split_at_sae`` and ``split_at_sae_max``). The nominal split at SAE is at most 97.9 mV and the 3-sigma weak split at least 33.3 mV over the five corners in the clean-clone CI run of a4e8122 (see V1). The model prints the read-error probability against the SAE delay, with and without trim (``doc/model.rst``).
   * - R6
     - CAL arriving mid-cycle lets the first write act before READY, and a CAL rise mid-write cuts the wordline.
     - minor
     - The core registers CAL at CLK rise with A and WE.
     - None yet. The short deck that holds WE and data through calibration and reads the word back is not written.
   * - R7
     - 15 steps of 1.2 mV fall short of the 25 mV range, and the step moves with overdrive across corners.
     - minor
     - Step of 1.8 to 3.3 mV and a range of 27 mV at the smallest step.
     - ``sa_cal`` prints ``trim_step_mv``, and the ``trim_covers`` row holds the range against each amplifier's pre-trim offset (least margin 3.9 mV at sf_cold in the CI run). The residual at ff_hot is 6.7 mV, over the 5 mV limit, because the step there is 4.0 to 4.6 mV.
   * - R8
     - Length mismatch alone gives 6.5 mV of offset at L = 0.13 um, and the input gate was missing from the bitline load.
     - minor
     - Input pair L of 0.5 um, and a 45 fF load in the plan and in the bitline equivalent.
     - ``sa_cal`` reports ``pretrim_mv`` at every corner over four samples.
   * - R9
     - With Q held and reads in address order, a read that expects the previous data cannot show an amplifier that never fired.
     - minor
     - The read-back order alternates the data (superseded by S3).
     - ``tests/test_schedule.py`` and the ``read_toggle`` row.
   * - R10
     - Bridge levels default to 0 and 1 V, unknown inputs are ignored by the shim, standby read too early includes precharge, and a failed measure keeps its old value.
     - minor
     - Bridge levels and thresholds follow ``{vdd}``. Q is checked against the rails at every calibration sample. Standby is averaged from 30 ns after the clock stops. A figure that cannot be found fails the run.
     - ``tests/test_macro.py`` (undecided outputs, missing SAE, short run, missing and garbled files), and the ``cal_decided`` row.
   * - R11
     - Supply current and CLK-to-wordline budgets did not add up with kit-like flip-flops.
     - minor
     - Budgets moved to 200 uA and 0.9 ns. The limits stay.
     - ``macro`` measures ``idd_read_ua`` at tt, and ``benches/timing.sp`` measures CLK to wordline.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Nothing checks the split that the macro delivers when SAE fires. A 4 % tracking error of the SAE chain takes 20 mV from a 30 mV split, the noiseless macro still reads, and ``sa_cal`` forces its own split, so the two benches pass together while a weak cell misreads.
     - serious
     - The macro measures the split on the selected pair at SAE on every read and derates it to a 3-sigma weak cell, from read-current probes of the cell's read stack with each device 1 sigma slow.
     - The ``split_at_sae`` row: ``macro.split_sae_weak_mv`` of at least 20 mV at every corner (480 mV or more at tt, ss_hot, sf_cold and fs_hot in the CI run; the ff_hot run stopped before its figure).
   * - S2
     - Writing is never simulated with bitcell mismatch at sf_cold, where a weak access device and a strong pull-up may keep a cell from flipping.
     - serious
     - A write bench of one cell with its mux, driver and bitline load.
     - The ``write_flip`` row (20 mismatch samples at sf_cold) and the ``write_3sigma`` row (access device 3 sigma weak, pull-up 3 sigma strong). In the write testbench at sf_cold, over three mismatch samples on top of the shift, the 3-sigma cell flipped in 0.16 to 0.24 ns.
   * - S3
     - In the order 1, 0, 1, 3, 2, 5, 4, words 2 and 5 and words 4 and 7 hold equal data, so 14 reads do not toggle Q and an amplifier that never fires passes them.
     - serious
     - The order is 1, 0, 1, 3, 2, 4, 5, 7, 6, 8, 9, 11, 10 and so on, whose data alternate on every read.
     - ``tests/test_schedule.py`` checks that every read toggles every output. The ``read_toggle`` row fails a run in which any read after the first leaves an output unchanged (no such read at tt, ss_hot, sf_cold and fs_hot in the CI run).

Review of the first whole macro
-------------------------------

A clean-clone CI run of the first whole macro and a reading of its netlists, benches, measurement and controller found V1 to V13. Two single-tile probes of the sense amplifier backed V8, V9 and V12.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The split at SAE is 717 mV on the nominal cell at tt (620 mV for a 3-sigma weak cell), so SAE fires long after the bitline resolves, and the amplifier trimmed at VDD reads 0.3 to 0.4 V lower in common mode.
     - serious
     - The SAE chain copies the path only as far as WLEN, the SAE gate and driver stand in for the row gate and wordline driver, and two split stages set the split (SAE 71 ps after the wordline at tt, 48 to 111 ps over the corners, timing testbench). The read mux is 3 um wide, so the amplifier inputs follow the bitlines (``doc/failures/split-at-amplifier-inputs.rst``).
     - Rows ``split_at_sae`` (weak-cell split on the smaller of bitlines and amplifier inputs, raised to at least 25 mV, the specification's 20 mV plus the 5 mV residual) and ``split_at_sae_max`` (nominal split at most 150 mV) in the macro testbench at every corner. Whole-core probes are in ``doc/failures/sense-enable-late.rst``. Macro runs with ``signoff sim`` after the mux and split stages changed gave a weak-cell split of 40.7 mV at ff_hot and 45.0 mV at tt (schematic row) and 43.7 mV at ss_hot (extracted row), with the nominal split at most 106.6 mV.
   * - V2
     - The wordline stays high for the whole high phase, so every read swings 16 bitlines by about 1 V and supply current is 265.6 uA at tt.
     - serious
     - The read wordline ends a fixed three stages after the delayed clock, just after SAE. Writes keep the whole high phase.
     - ``cycle_checks`` holds the read wordline to end after SAE and within 1 ns, and the write wordline to last over 4 ns. ``write_flip`` and ``write_3sigma`` stay met at sf_cold. ``supply_current`` is still open: the bitline swing halved but the probe's current fell only from 277 to 267 uA, because about 1 pC a cycle goes into resetting the sense amplifiers.
   * - V3
     - Pre-trim offset sigma is about 10 mV, twice the budget, and the step runs from 2.2 to 4.6 mV across corners, leaving 6.7 mV residual at ff_hot.
     - serious
     - A sensitivity run found the input pair and the cross-coupled NMOS dominant. Input pair 6/0.75 um, cross-coupled NMOS 4/0.5 um, PMOS 1/0.26 um. The unit gives 1.05 mV a step at sf_cold to 2.33 mV at ff_hot. A half unit, switched on by TH from READY after calibration, centres the search.
     - 30-seed single-tile Monte Carlo at tt: sigma 4.43 mV, worst 9.8 mV (``doc/failures/sense-offset-sigma.rst``). The ``trim`` testbench measures every position at every corner (rows ``trim_monotonic`` and ``trim_step_uniform``), and ``residual_offset`` holds the result. ``residual_offset`` is met: at most 4.83 mV over 20 runs in the clean-clone CI run of a4e8122, after the 3 um read mux (``doc/failures/split-at-amplifier-inputs.rst``).
   * - V4
     - Five of 20 sense-row runs and the ff_hot macro run stop with a time step too small.
     - serious
     - The power-up state of V7 removes the metastable start of the macro. The sense-row testbench runs at reltol 1e-4, under which its ramps stay monotonic. The macro integrates with Gear again, because trapezoidal steps rang on the supply current and stopped the ss_hot macro run with mismatch of sample 2 (``doc/failures/macro-trapezoidal-ringing.rst``).
     - Every row at every corner and sample in CI, where a stopped run fails its rows. The three sense-row samples that stopped before (ff_hot 2, fs_hot 1 and 3) ran to the end on the rebuilt testbench.
   * - V5
     - CI passes a small machine's limit: 268 CPU minutes before the drawn row, faults and model.
     - serious
     - The macro runs with the trapezoidal method and a 1 ns largest step (a fifth fewer iterations over its first 300 ns), and the sense tile went from 125 to 95 devices.
     - Open. ``make test`` prints the CPU sum of the whole sign-off, recorded in the README with the run that made it: 451 CPU minutes in the clean-clone CI run of cb44bfe (570 in that of a4e8122), still far above 180 CPU minutes. The macro integrates with Gear again (V4), which costs about a quarter more iterations than the trapezoidal method, and the sense-row testbench loosens its step control between each clock fall and the next rise. The sense-row testbench runs at trtol 30, about half its former CPU time with every figure within 0.13 mV, and a looser tolerance did not cut the macro's iterations (see ``doc/failures/macro-run-time.rst`` and ``doc/failures/sa-cal-run-time.rst``).
   * - V6
     - A split ladder of 20, 10, 5, 4 and 3 mV reports an amplifier that fails at 10 mV as about 18 mV.
     - minor
     - The ladder is 20, 16, 12, 10, 8, 6, 5, 4 and 3 mV.
     - ``min_split`` in ``sa_cal``.
   * - V7
     - The initial solution puts both storage nodes of all 256 cells at 0.55 V, so the first wordline resolves 16 metastable cells.
     - serious
     - Every cell has a fixed-seed power-up state typed out by the array generator, and the input registers and sense latches start with Q low.
     - The ``power_up`` testbench and its row ``power_up_state`` (no storage node within 10 % of mid-supply) at every corner. ``tests/test_power_up.py``.
   * - V8
     - At hot corners the simulator decides near-threshold reads, and ``offset()`` returns a midpoint of a ramp that is not monotonic.
     - serious
     - ``offset()`` fails on a ramp that turns over more than once. Single-tile decisions are monotonic with Gear at reltol 1e-4 and a 50 ps largest step, and no ramp of the sense-row testbench turned over at reltol 1e-4.
     - ``tests/test_sa_cal.py`` (case ``sa_cal_turned.txt``), and every ramp of every ``sa_cal`` run in CI. The tolerance study is in ``doc/failures/sense-decision-tolerance.rst``.
   * - V9
     - ``trim_covers`` is extrapolated from a mean step, and the X side covers less than the formula says.
     - serious
     - ``sa_cal`` forces codes of +15 and -15 through kit mux cells in two phases, and judges each amplifier on the side that its offset needs.
     - ``trim_covers`` in ``sa_cal``, and ``tests/test_sa_cal.py`` (case ``sa_cal_short_code.txt``).
   * - V10
     - CAL is low during reset and for two falls after, so a write in that window lands, reads run at code 0, and a warm reset clears the codes under a read.
     - serious
     - CAL rises at reset assertion and stays high until done. The codes and READY change only at a falling edge.
     - The macro schedule holds WE, address 1 and data 0xFF through a warm reset and the first three cycles after release, then reads word 1 back as 0x00 (``checkerboard`` and ``function_tt``). Failure notes ``doc/failures/reset-access.rst`` and ``doc/failures/warm-reset-write.rst``.
   * - V11
     - ``sa_cal`` lacks the amplifier-input precharge, fires SAE from a bench pulse and holds the bitlines through calibration.
     - serious
     - ``sa_cal`` is built from ``column`` and ``control``, with the forcing network behind pass gates that open only in the ramps and the ladder.
     - Every ``sa_cal`` run.
   * - V12
     - The trim's weight follows overdrive (2.0 mV a unit cold at 1.08 V, 4.6 mV hot at 1.32 V) while the offset does not, so a 3-sigma offset trimmed cold reads hot with about 19 mV left.
     - serious
     - The design recalibrates on request: a pulse on RST_N reruns the search without raising a wordline, so the array keeps its data (see the ``V10`` fix). ``doc/trim_drift.rst`` gives how far the temperature may move between calibrations.
     - The stretch row ``trim_drift`` (testbench ``trim_drift``, one amplifier, four samples at tt, ss_hot and ff_hot) calibrates at 1.08 V and -40 C and reads at 1.32 V and 125 C with the same sample and code, and the reverse. Not met: 11.8 mV at ss_hot sample 1 (``signoff sim``, schematic tile).
   * - V13
     - Checkerboard words are all zeros or all ones, so swapped D or Q wires pass, and the split is measured only on the bitlines.
     - minor
     - A walking one with its complement read in between, and the split on the amplifier inputs behind the mux.
     - ``checkerboard`` and ``function_tt`` count the walking-one reads. ``split_at_sae`` takes the smaller of the two splits.

Review of the drawn row and the model
-------------------------------------

A clean-clone CI run of the macro with its drawn sense row, and a reading of the amplifier, testbenches, measurement, model, layout and controller, found W1 to W11. The plan's budgets for the amplifier (a pre-trim sigma of 5 mV and a step of 2.5 mV at ff_hot) were withdrawn with it, since they were never the specification's. W4 (the drawn tile), W5 (the model's error probability), W8 (READY through a reset) and W10 (floating nodes above the supply) are not fixed yet, and stand in ``signoff/pending`` where a row covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Calibration and a read see different amplifiers. The equaliser shorted both inputs through SAE in a calibration cycle, while each input floats on its own bitline in a read, and the sense-row testbench held its forced splits through 2 kOhm during SAE. Residuals were 3 to 5 times the half step.
     - serious
     - A calibration cycle is a read of a zero split: the equaliser lets go with precharge, no wordline rises, the mux selects column 0. The sense-row testbench sets its splits as a charge step on the floating bitlines as precharge lets go, and bisects each amplifier's offset before trim, at its cancelling code and after READY (``doc/failures/sa-cal-equaliser.rst``).
     - ``sa_cal`` rows ``residual_offset``, ``min_split`` and the new project row ``residual_in_step`` (amplifiers more than 1 mV beyond half their own step), four samples at every corner. In the clean-clone CI run of 2abd2ee the worst residual is 1.84 to 4.32 mV over the corners, but ``residual_in_step`` counts one amplifier at tt and one at ff_hot and stays in ``signoff/pending`` (``doc/failures/residual-in-step.rst``). The timing testbench's ``cycle_checks`` requires the equaliser to release in a calibration cycle.
   * - W2
     - The trim range covered 3.6 sigma at sf_cold, and 2.6 sigma at ss transistors, 1.08 V and -40 C.
     - serious
     - The unit's weight against the fixed load was raised, which the specification's 5 mV of residual allows.
     - ``make tile-montecarlo`` runs one tile over 100 samples at the five corners and the four crossings: 5.19 sigma of range at the ss_cold crossing, where the step is smallest, and 4.98 sigma beyond the mean offset there (``doc/tile_montecarlo.rst``, run of 2abd2ee). ``trim_covers`` in CI: at least 21.1 mV of range left (sf_cold).
   * - W3
     - Each amplifier moved 0.33 pC a read, and the macro drew 350.3 uA at tt against 250 uA.
     - serious
     - The amplifier was resized for its charge (input pair 3/0.5 um, cross-coupled NMOS 2.5/0.5 um, fixed load 2/1 um, smaller resets and Q driver), the precharge devices were halved and the SAE chain's WLEN replica runs at half scale. The macro testbench reads each block's current from a supply pin of its own (``doc/failures/supply-current.rst``, ``doc/failures/block-supply-sources.rst``).
     - ``supply_current`` at tt, with the block shares printed by the macro testbench and listed in the README. Not met: 270.1 uA for words 0 and 31 in the CI run of 2abd2ee (sense row 123.0, control block 93.5 uA), so the row stays in ``signoff/pending``.
   * - W6
     - The supply-current reads alternated words 0 and 1, so the address registers and predecoder never switched.
     - minor
     - The macro schedule also writes word 31 with the opposite of word 0 and alternates words 0 and 31. ``supply_current`` takes the larger window.
     - ``tests/test_schedule.py`` checks both windows; the macro prints ``idd_read_near_ua`` and ``idd_read_far_ua``.
   * - W7
     - Pre-trim offsets were ladder midpoints, so anything from 9 to 17 mV read as 13 mV.
     - minor
     - Bisection, as in W1.
     - ``pretrim_offset`` at every corner. ``tests/test_sa_cal.py`` holds each bisected figure to half its last bracket.
   * - W9
     - SAE follows the wordline by tens of picoseconds, and the split at SAE was never judged with path mismatch: 13.0 mV derated at sf_cold in one sample.
     - serious
     - The split stages of the SAE chain were slowed until the derated split held over 20 samples (``doc/failures/sense-enable-spread.rst``).
     - The sense-enable path testbench (``benches/path.sp``) and its rows ``split_at_sae_path`` (sf_cold) and ``split_at_sae_path_ff_low`` (ff transistors at 1.08 V and 125 C), 20 samples each: at least 28.9 and 35.1 mV in the CI run of 2abd2ee.
   * - W11
     - The supply current left the controller out, and its clock tree alone would have drawn about 400 uA with the flow's default activity.
     - serious
     - The controller's Q inputs are held while it does not search, and its clock tree is built on the gated clock alone (``doc/failures/controller-read-current.rst``).
     - The project row ``ctrl_read_current`` (``ctrl_flow``, activity of a read phase from a simulation of the routed netlist, typical Liberty), at most 40 uA: 27.2 uA in the CI run of 2abd2ee. The datasheet gives the total of core and controller, about 297 uA at tt, which is not within 250 uA.
   * - W12
     - The documents called the drawn row not run in the macro, and said calibration cancels the offset of either column.
     - minor
     - Corrected: the drawn row fails the supply current more widely; the offset figures are column 0's.
     - None: documents only.
