# arnica-sense

arnica-sense is a 256-bit synchronous SRAM macro (32 words of 8 bits) on IHP SG13G2 for automotive and industrial microcontrollers. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C, and a read or a write takes one cycle of a 100 MHz clock. Each of its eight StrongARM sense amplifiers carries a signed 5-bit switched-load trim. After reset release a calibration controller trims all eight amplifiers in parallel, so the sense-enable delay is set for the offset left after trim rather than for the untrimmed spread, and a read resolves a 20 mV bitline split at 125 C.

The macro is designed at transistor level. Leaf cells are xschem schematics, the levels above them are SPICE netlists, the controller is synthesisable SystemVerilog, and everything is simulated in ngspice, with the controller running through d_cosim and Verilator.

The datasheet is `doc/datasheet.rst`, with its plots drawn by `make plots` from the last sign-off run.

## Block diagram

```
 A[4:1] ─► registers ─► predecode ─► 16 wordline drivers ──WL[15:0]──► 16 x 16 array of 6T cells
 CLK ──► clock buffer ─┬─► PRE_N, EQ_N ──────────────────────────► precharge and equaliser
                       ├─► WLEN (off in calibration) ──► decoder        │ BL/BLB x 16
                       └─► SAE chain (copies the wordline path) ─┐      ▼
 A[0], D[7:0], WE, CAL ─► registers ─► column select, write drivers ─► 2:1 column mux
                                                                 ▼      ▼ 8 amplifier inputs
                       TRIM[39:0] ──────────► sense row: 8 x (StrongARM, trim banks, SR latch) ─► Q[7:0]
 RST_N ─► arnica_cal (calibration controller, falling edge) ◄── Q[7:0]     CAL, READY ◄── arnica_cal
```

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone of commit 2abd2ee with an empty HOME, on 8 cores, while three other simulations shared the machine. That run ended `SIGNOFF OPEN` for the sense row and `SIGNOFF FAIL` for the macro, only because the planted trim-weighting fault no longer applied to the resized amplifier's schematic. The fault was retargeted in the next commit. In a run of `signoff run signoff/arnica.toml --only faults` on that commit the patched schematic failed `trim_monotonic` at all five corners (one code each); that run was stopped before its rerun of the clean testbenches finished, so its verdict was not read. The macro testbench integrates with Gear (`doc/failures/macro-trapezoidal-ringing.rst`). The macro, sense-row and model testbenches simulate the schematic sense row. With the drawn row the macro fails the supply-current limit by a far wider margin. The sense-row figures are over four mismatch samples of eight amplifiers at each corner, with every split set on floating bitlines as precharge lets go and every offset found by bisection. A figure that misses its limit is listed in `signoff/pending` with its reason.

| Figure | tt | ss_hot | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Errors over the checkerboard, its inverse, a walking one and a warm reset | 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, CLK to the last Q (ns) | 1.39 | 2.23 | 1.09 | 1.75 | 1.82 | at most 4 |
| Calibration, cycles from reset release to READY | 8 | 8 | 8 | 8 | 8 | at most 64 |
| Supply current, reads alternating words 0 and 31 at 100 MHz (uA) | 270.1 | 235.2 | 335.3 | 233.0 | 248.9 | at most 250 at tt (not met) |
| Supply current, reads alternating words 0 and 1 (uA) | 250.5 | 217.2 | 311.2 | 215.9 | 230.7 | |
| Standby current, clock stopped (uA) | 0.07 | 0.16 | 6.16 | 0.03 | 1.05 | at most 2 at ff_hot (stretch, not met) |
| Nominal bitline split at SAE, largest (mV) | 138.8 | 110.9 | 130.3 | 107.4 | 127.0 | at most 150 |
| Split at SAE, derated to a 3-sigma weak cell, least (mV) | 78.9 | 66.2 | 74.8 | 62.2 | 70.9 | at least 25 |
| Residual offset after trim, worst of 4 samples (mV) | 3.08 | 1.91 | 4.32 | 1.84 | 1.92 | at most 5 |
| Amplifiers more than 1 mV beyond half their own step | 1 | 0 | 1 | 0 | 0 | 0 (not met) |
| Pre-trim offset, worst of 4 samples (mV) | 14.2 | 14.4 | 23.3 | 14.2 | 13.7 | reported |
| Trim range beyond the pre-trim offset, least (mV) | 37.7 | 31.7 | 59.7 | 21.1 | 36.7 | at least 0 |
| Smallest split read correctly, worst (mV) | 3.6 | 2.5 | 4.8 | 2.4 | 2.5 | at most 20 |
| Trim step, mean over the amplifiers (mV) | 3.47 to 3.55 | 3.01 to 3.07 | 5.28 to 5.43 | 2.44 to 2.49 | 3.40 to 3.48 | |
| Largest trim step over the mean, one amplifier | 1.20 | 1.18 | 1.25 | 1.19 | 1.21 | at most 2 |
| Read noise margin at 1.08 V, least of 20 samples (mV) | 220.4 | 212.7 | 172.4 | 255.2 | 166.4 | at least 120 |
| Storage nodes near mid-supply at power-up | 0 | 0 | 0 | 0 | 0 | 0 |
| Model access time against the transistors (%) | 2.8 | 4.4 | 2.4 | 3.5 | 3.9 | at most 10 |
| Model read-error probability of a word at the design's SAE delay | 9.7e-107 | 2.4e-69 | 3.4e-211 | 6.3e-53 | 4.0e-98 | below 1e-6 (stretch) |
| Offset left by a calibration at the other extreme, worst of 4 samples (mV) | 13.7 | 15.7 | 9.6 | | | at most 5 (stretch, not met) |

The sense-enable path testbench (`benches/path.sp`) runs the race between the SAE chain and the wordline path with mismatch on every device: the derated split at SAE is at least 28.9 mV over 20 samples at sf_cold and 35.1 mV over 20 samples with ff transistors at 1.08 V and 125 C, against 25 mV (`doc/failures/sense-enable-spread.rst`). The tile Monte Carlo gives a trim range of 5.19 sigma at ss transistors, 1.08 V and -40 C, where the step is smallest (`doc/tile_montecarlo.rst`).

### Supply current by block

The macro testbench feeds each block of the core from a supply pin of its own and reads each one's share over the reads of words 0 and 31, the larger window (CI run of 2abd2ee). The controller is not in the core's figure: with the activity of a read phase it draws a further 27.2 uA at typ (`doc/controller_flow.rst`), so the whole macro draws about 297 uA at tt against the 250 uA limit.

| Block | tt | ss_hot | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Sense row (uA) | 123.0 | 106.9 | 161.0 | 104.5 | 115.6 |
| Control block: clock, precharge and equaliser drivers, column selects, SAE chain (uA) | 93.5 | 81.2 | 111.1 | 83.3 | 83.4 |
| Input registers (uA) | 22.3 | 19.5 | 28.2 | 20.2 | 20.7 |
| Column periphery: precharge, mux, write drivers (uA) | 15.9 | 14.0 | 14.0 | 11.6 | 14.6 |
| Decoder and wordlines (uA) | 15.4 | 13.6 | 19.4 | 13.4 | 14.3 |
| Array (uA) | 0.0 | 0.0 | 1.6 | 0.0 | 0.4 |
| Core (uA) | 270.1 | 235.2 | 335.3 | 233.0 | 248.9 |

The drawn sense row (`signoff/sense_row.toml`, extracted, at tt, ss_hot and ff_hot) still carries the previous amplifier's sizes, so its LVS against the resized schematic fails and stands in `signoff/pending` with the planted layout fault that LVS catches. Its own rows, run on its extraction, still pass. It covers 8,002 um2 (`doc/layout.rst`). The controller's testbench and reset test report 0 failures and 0 unknown outputs. Through the kit's OpenROAD flow the controller routes with no violation, with setup and hold slack of 0.146 and 0.414 ns at the slow corner and 0.552 and 0.143 ns at the fast corner, and draws 27.2 uA at typ in a read phase at 100 MHz, which the macro's supply-current figure does not include (`doc/controller_flow.rst`, flow run of 4c4d69b). The corner crossings are in `doc/crossings.rst`, the tile Monte Carlo in `doc/tile_montecarlo.rst`, the trim drift in `doc/trim_drift.rst` and the model in `doc/model.rst`.

In the run of 2abd2ee each macro run took 3,480 to 3,780 s of analysis time for its 209 cycles and each sense-row run about 465 s for its 31 cycles, while more simulations than cores shared the machine. The 20 sense-row runs took 155 CPU minutes of analysis against 208 in the run of 3d5e348, on a machine loaded with three more simulations, and a lone run at tt took 309 s against 754 to 870 s before. The whole sign-off of both configurations, faults included, took 433 CPU minutes of user time (summed over every process by `make test`), and the whole `.ci/run` 74 minutes. That is far above the 180 CPU minutes that a 2-core CI machine allows: the five macro runs carry 301 of them (`doc/failures/macro-run-time.rst`, `doc/failures/sa-cal-run-time.rst`).

## Setting up and running

You need ngspice 45 with d_cosim and vlnggen, xschem, Magic, KLayout's Python module in `$PYTHON_EXE`, Verilator, Icarus Verilog, Yosys and OpenROAD-flow-scripts with `$FLOW_HOME` set to its `flow` folder (for the controller's flow), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To run the macro testbench at the typical corner on a fresh machine:

```
make setup macro
```

To pass the tests (the measurement tests, the own latch-up and wide-metal check of the drawn row, then `signoff run` on `signoff/sense_row.toml` and `signoff/arnica.toml` over every corner and their planted faults):

```
make setup test
```

`make setup` installs the Debian and Python packages that the build uses. CI runs `.ci/run`, which does the same and then prints the open items. `make test` also prints the CPU time of the whole sign-off, summed over every process.

Runs outside CI are make targets: `make crossings` runs each block's shortest testbench at the corner crossings (results in `doc/crossings.rst`), `make macro-mismatch` runs the macro with mismatch on every device at two seeds at ss_hot and fs_hot, and `make tile-montecarlo` runs one sense amplifier's offset and trim range over 100 mismatch samples at the five corners and the four crossings (results in `doc/tile_montecarlo.rst`). `make layout` draws the sense row and `make rules` checks it.

### Macro with mismatch on every device

`make macro-mismatch` was run once on commit f7234d8, when the macro deck still used the trapezoidal method. Each corner runs the nominal deck and samples 1 and 2.

| Run | Result | Errors | Calibration cycles | Access (ns) | Least bitline split at SAE (mV) | Least split on the amplifier inputs (mV) | Supply current (uA) |
|---|---|---|---|---|---|---|---|
| ss_hot, nominal | measured | 0 | 8 | 2.58 | 59.8 | 42.5 | 312.8 |
| ss_hot, sample 1 | measurement stopped | 0 | 8 | 2.60 | 50.7 | 35.2 | 314.4 |
| ss_hot, sample 2 | run stopped at 22.4 ns | | | | | | |
| ss_hot, sample 2, the same deck with Gear | measured | 0 | 8 | 2.54 | 58.3 | 43.1 | 305.4 |
| fs_hot, nominal | measured | 0 | 8 | 2.14 | 61.4 | 38.8 | 334.9 |
| fs_hot, sample 1 | measurement stopped | 0 | 8 | 2.16 | 51.9 | 32.7 | 336.5 |
| fs_hot, sample 2 | measured | 0 | 8 | 2.17 | 53.4 | 33.0 | 335.7 |

Two of the sampled runs ended with the measurement's error "read-current probes do not fall with a slower device". The three probe cells that derate the split to a 3-sigma weak cell carry their own mismatch in these runs, so their order is not fixed, and the derated split is not defined. The other figures of those two runs were read from their waveforms with the same measurement functions, leaving out the derating. The ss_hot run of sample 2 stopped on a time step that was too small, which the trapezoidal method caused (`doc/failures/macro-trapezoidal-ringing.rst`). Its deck, with only the method changed to Gear and run alone with `ngspice -b`, ran to the end in 3,161 s (116,931 iterations), and the macro deck now uses Gear. The other five runs were not repeated with Gear.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | A rising edge starts a cycle. The high phase accesses, the low phase precharges. |
| RST_N | input | Low resets the controller. Release starts calibration. |
| A[4:0] | input | A[4:1] selects the row, A[0] the column of each pair. |
| D[7:0], WE | input | Write data and write enable, sampled at the rising edge of CLK. |
| Q[7:0] | output | Read data, held until the next read. |
| READY | output | High once calibration is done. Accesses before it are ignored. |

The core registers CAL with A, D and WE at the rising edge of CLK, so a cycle is wholly a calibration cycle or wholly an access. In a calibration cycle no wordline rises, no write driver acts and the mux selects column 0, while precharge and the equaliser let go as in a read, so the cycle is a read of a zero split and the search cancels the offset that a read of column 0 meets. Reads of column 1 keep that column's own mismatch, and the offset figures are column 0's. The controller samples Q and launches the next trial code at the falling edge of CLK, so a code has half a cycle to settle before the amplifier fires.

CAL rises as soon as RST_N is asserted and stays high until the search is done, so a write presented during reset never lands. The codes and READY change only at a falling edge of CLK, while the amplifiers are in reset. READY also drives the half-step input TH of every amplifier: the search decides at whole trim codes, and reads then take place half a step further on, which leaves at most half a step of offset. A pulse on RST_N at any time recalibrates without raising a wordline, so the array keeps its data. Use it after a large change of temperature or supply, because the trim step follows the input pair's overdrive and a code found cold is too weak hot.

In a read the wordline ends just after sense enable, which comes about 90 ps after the wordline rises at tt (62 to 139 ps over the corners in the timing testbench of the CI run of 2abd2ee), so the selected bitlines split by at most about 140 mV at sense enable instead of swinging to ground. Calibrating cold and reading hot leaves up to 15.7 mV of offset (`doc/trim_drift.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| netlist/ | core, column, decoder, control and sense row netlists, and the generated array |
| layout/ | Magic script of the sense row, its picture script and the own latch-up and wide-metal check |
| model/ | error and noise model, run as one testbench |
| flow/ | the controller through the kit's OpenROAD flow |
| rtl/ | calibration controller, its d_cosim wrapper and its logic testbenches |
| benches/ | ngspice testbenches |
| measure/ | Python measurement of the testbenches' waveforms |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the open items |
| crossings/ | configuration of the corner crossings, run outside CI |
| montecarlo/ | configuration and summary of the tile Monte Carlo, run outside CI |
| doc/ | design review, corner crossings, the sense-row layout, the controller, the model, trim drift and notes on design failures |
