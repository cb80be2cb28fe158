# arnica-sense

arnica-sense is a 256-bit synchronous SRAM macro (32 words of 8 bits) on IHP SG13G2 for automotive and industrial microcontrollers. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C, and a read or a write takes one cycle of a 100 MHz clock. Each of its eight StrongARM sense amplifiers carries a signed 5-bit switched-load trim. After reset release a calibration controller trims all eight amplifiers in parallel, so the sense-enable delay is set for the offset left after trim rather than for the untrimmed spread, and a read resolves a 20 mV bitline split at 125 C.

The macro is designed at transistor level. Leaf cells are xschem schematics, the levels above them are SPICE netlists, the controller is synthesisable SystemVerilog, and everything is simulated in ngspice, with the controller running through d_cosim and Verilator.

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

Every figure below is from the schematic (the sense row was not drawn yet) and comes from one run of `.ci/run` in a fresh clone of commit f4d5607 with an empty HOME, on 8 cores. The macro figures are the macro testbench's waveforms of that run. Its measurement then counted the first read after the warm reset as untoggled and so printed no access time, which was mended afterwards (`doc/failures/read-toggle-after-calibration.rst`), and the untoggled reads and access times below come from the mended measurement run again on the same waveforms. The sense-row figures are over all 20 runs (four mismatch samples of eight amplifiers at each corner). The run ended `SIGNOFF FAIL` on four rows: residual_offset and split_at_sae, which are now listed in `signoff/pending`, and access_time and read_toggle, which the mended measurement meets at every corner. Every other row was met or listed, and the planted trim fault was caught. A figure that misses its limit is listed in `signoff/pending` with its reason.

| Figure | tt | ss_hot | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Errors over the checkerboard, its inverse, a walking one and a warm reset | 0 | 0 | 0 | 0 | 0 | 0 |
| Read access, CLK to the last Q (ns) | 1.62 | 2.57 | 1.29 | 1.95 | 2.12 | at most 4 |
| Calibration, cycles from reset release to READY | 8 | 8 | 8 | 8 | 8 | at most 64 |
| Supply current, alternating reads at 100 MHz (uA) | 357.4 | 309.8 | 439.6 | 301.9 | 330.7 | at most 250 at tt (not met) |
| Standby current, clock stopped (uA) | 0.03 | 0.22 | 6.87 | 0.16 | 1.31 | at most 2 at ff_hot (stretch, not met) |
| Nominal bitline split at SAE, largest (mV) | 121.8 | 93.7 | 113.1 | 81.6 | 110.4 | at most 150 |
| Split at SAE on the amplifier inputs, least nominal (mV) | 35.8 | 28.7 | 22.0 | 34.2 | 27.5 | |
| Same, derated to a 3-sigma weak cell (mV) | 31.0 | 23.9 | 20.0 | 27.6 | 23.6 | at least 25 (not met at three corners) |
| Residual offset after trim, worst of the samples run (mV) | 5.12 | 5.38 | 5.46 | 5.44 | 4.21 | at most 5 (not met) |
| Pre-trim offset, worst of the samples run (mV) | 13.0 | 13.6 | 21.5 | 13.6 | 12.8 | reported |
| Trim range beyond the pre-trim offset, least (mV) | 6.6 | 2.3 | 5.1 | 2.3 | 2.0 | at least 0 |
| Smallest forced split read correctly, worst (mV) | 5.6 | 5.9 | 8.2 | 5.9 | 4.8 | at most 20 |
| Read noise margin at 1.08 V, least of 20 samples (mV) | 220.4 | 212.7 | 172.4 | 255.2 | 166.4 | at least 120 |
| Storage nodes near mid-supply at power-up | 0 | 0 | 0 | 0 | 0 | 0 |
| Trim step in the sense-row testbench (mV) | 1.25 to 1.30 | 1.21 to 1.25 | 1.60 to 1.69 | 0.91 to 0.93 | 1.17 to 1.22 | |

The trim testbench (one amplifier, every position from -15.5 to +15.5 steps, TH high) measured a mean step of 1.53 mV at tt, 1.34 at ss_hot, 2.33 at ff_hot, 1.05 at sf_cold and 1.53 at fs_hot, with no position out of order and no step over 1.52 times the mean. A 30-seed single-tile Monte Carlo at tt gave a pre-trim offset sigma of 4.43 mV (`doc/failures/sense-offset-sigma.rst`). The corner crossings are in `doc/crossings.rst`.

Each macro run took 2,280 to 2,550 s of analysis time for its 200 cycles, and each sense-row run about 22 CPU minutes. The whole sign-off of that run, faults included, took 643 CPU minutes of user time (summed over every process by `make test`) and 89 minutes on 8 cores, far above the 180 CPU minutes that a 2-core CI machine allows, so it would not fit such a machine's 120 minutes.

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

Runs outside CI are make targets: `make crossings` runs each block's shortest testbench at the corner crossings (results in `doc/crossings.rst`), and `make macro-mismatch` runs the macro with mismatch on every device at two seeds at ss_hot and fs_hot (not run yet). `make layout` draws the sense row and `make rules` checks it.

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

The core registers CAL with A, D and WE at the rising edge of CLK, so a cycle is wholly a calibration cycle or wholly an access. In a calibration cycle no wordline rises, no write driver acts, the equaliser stays on through sense enable and the mux selects column 0. The controller samples Q and launches the next trial code at the falling edge of CLK, so a code has half a cycle to settle before the amplifier fires.

CAL rises as soon as RST_N is asserted and stays high until the search is done, so a write presented during reset never lands. The codes and READY change only at a falling edge of CLK, while the amplifiers are in reset. READY also drives the half-step input TH of every amplifier: the search decides at whole trim codes, and reads then take place half a step further on, which leaves at most half a step of offset. A pulse on RST_N at any time recalibrates without raising a wordline, so the array keeps its data. Use it after a large change of temperature or supply, because the trim step follows the input pair's overdrive and a code found cold is too weak hot.

In a read the wordline ends just after sense enable, which comes about 70 ps after the wordline rises at tt, so the selected bitlines split by about 100 mV at sense enable instead of swinging to ground. Calibrating cold and reading hot leaves up to 11.8 mV of offset (`doc/trim_drift.rst`).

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
| doc/ | design review, corner crossings, the sense-row layout, the controller, the model, trim drift and notes on design failures |
