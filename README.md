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

Every figure below is from the schematic (no layout is drawn yet) and comes from one CI run of `signoff run signoff/arnica.toml` in a fresh clone, which took 55.7 minutes on 8 cores (361 CPU minutes). A figure that misses its limit, or a run that stopped before its figure, is listed in `signoff/pending` with its reason.

| Figure | tt | ss_hot | ff_hot | sf_cold | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Checkerboard and inverse, errors over 256 bits | 0 | 0 | run stopped | 0 | 0 | 0 |
| Read access, CLK to the last Q (ns) | 1.66 | 2.67 | run stopped | 2.11 | 2.14 | 4 |
| Calibration, cycles from reset release to READY | 7 | 7 | run stopped | 7 | 7 | 64 |
| Supply current, alternating reads at 100 MHz (uA) | 265.6 | 229.9 | run stopped | 225.5 | 246.3 | 250 at tt (not met) |
| Standby current, clock stopped (uA) | 0.08 | 0.16 | run stopped | 0.03 | 1.05 | 2 at ff_hot (stretch) |
| Bitline split at SAE, weakest read, 3-sigma weak cell (mV) | 620 | 501 | run stopped | 480 | 585 | at least 20 |
| Residual offset after trim, worst amplifier (mV) | 3.5 | 3.1 | 6.7 | 3.8 | 4.3 | 5 (not met at ff_hot) |
| Pre-trim offset, worst amplifier (mV) | 31.8 | 34.8 | 31.2 | 29.5 | 23.0 | reported |
| Trim step (mV) | 2.9 to 3.1 | 2.5 to 2.8 | 4.0 to 4.6 | 2.2 to 2.4 | 2.8 to 3.1 | |
| Trim margin beyond the pre-trim offset, least (mV) | 12.1 | 5.7 | 31.9 | 3.9 | 19.4 | at least 0 |
| Smallest forced split that reads correctly (mV) | 4.4 | 3.9 | 18.2 | 3.9 | 4.9 | 20 |
| Read noise margin at 1.08 V, least of 20 samples (mV) | | | | | 166.4 (least of all corners) | at least 120 |
| Write failures, 20 samples and a 3-sigma cell | | | | 0 | | 0 |

The sense-row figures are over four mismatch samples of eight amplifiers each, from the samples that ran to the end. Five of the 20 runs stopped with a time step that was too small (one each at ss_hot, ff_hot and sf_cold, two at fs_hot). The macro testbench at ff_hot stopped at 10.3 ns for the same reason. The macro testbench took 58.8 CPU minutes at tt (89,407 iterations) and 56.3 at ss_hot in scratch runs of an earlier version of the deck (before the trim units were widened and gmin raised), so the whole sign-off misses its 30-minute aim.

## Setting up and running

You need ngspice 45 with d_cosim and vlnggen, xschem, Verilator, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To run the macro testbench at the typical corner on a fresh machine:

```
make setup macro
```

To pass the tests (the measurement tests, then `signoff run signoff/arnica.toml` over every corner):

```
make setup test
```

`make setup` installs the Debian and Python packages that the build uses. CI runs `.ci/run`, which does the same and then prints the open items.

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

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| netlist/ | core, column, decoder, control and sense row netlists, and the generated array |
| rtl/ | calibration controller and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| measure/ | Python measurement of the testbenches' waveforms |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design review and notes on design failures |
