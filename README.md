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

Figures are from the schematic (no layout is drawn yet) and come from the runs named in the last column. A figure that misses its limit is listed in `signoff/pending` with its reason.

| Figure | Corner | Value | Limit | Run |
|---|---|---|---|---|
| Checkerboard and inverse, errors over 256 bits | tt | 0 | 0 | macro testbench, scratch run of the signoff deck at tt |
| Checkerboard and inverse, errors over 256 bits | ss_hot | 0 | 0 | macro testbench, scratch run at ss_hot |
| Read access, CLK to the last Q | tt | 1.66 ns | 4 ns | macro testbench at tt |
| Read access, CLK to the last Q | ss_hot | 2.67 ns | 4 ns | macro testbench at ss_hot |
| Calibration, cycles from reset release to READY | tt, ss_hot | 7 | 64 | macro testbench at tt and ss_hot |
| Supply current, alternating reads at 100 MHz | tt | 266 uA | 250 uA (not met) | macro testbench at tt |
| Standby current, clock stopped | tt | 0.077 uA | 2 uA at ff_hot (stretch) | macro testbench at tt |
| Bitline split at SAE, weakest read, 3-sigma weak cell | tt | 620 mV | at least 20 mV | macro testbench at tt |
| Residual offset after trim, worst of 32 amplifiers | ss_hot | 3.1 mV | 5 mV | sense-row testbench at ss_hot, four samples |
| Residual offset after trim, worst of 24 amplifiers | ff_hot | 6.3 mV | 5 mV (not met) | sense-row testbench at ff_hot, three samples that ran |
| Pre-trim offset, worst of 32 amplifiers | ss_hot | 35.6 mV | reported | sense-row testbench at ss_hot |
| Trim step | ss_hot, ff_hot | 2.7 to 2.9 mV, 4.2 to 4.4 mV | | sense-row testbench |
| Smallest forced split that reads correctly | ss_hot | 3.1 mV | 20 mV | sense-row testbench at ss_hot |
| Read noise margin, least of 20 samples at 1.08 V | fs_hot | 166 mV | 120 mV | read-noise testbench at fs_hot |
| Write, slowest flip of a 3-sigma cell | sf_cold | 0.24 ns | flips | write testbench at sf_cold |

The two macro runs above were made before the trim units were widened to 0.3 um. The macro testbench takes about 59 CPU minutes at tt (89,407 iterations) and 56 at ss_hot, one thread each.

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
