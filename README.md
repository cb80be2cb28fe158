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

@@RESULTS@@

## Setting up and running

You need ngspice 45 with d_cosim and vlnggen, xschem, Verilator, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

To run the macro testbench at the typical corner on a fresh machine:

```
make setup macro
```

To pass the tests (the measurement tests, then `signoff run signoff/arnica.toml` over every corner and its planted fault):

```
make setup test
```

`make setup` installs the Debian and Python packages that the build uses. CI runs `.ci/run`, which does the same and then prints the open items. `make test` also prints the CPU time of the whole sign-off, summed over every process.

Runs outside CI are make targets: `make crossings` runs each block's shortest testbench at the corner crossings (results in `doc/crossings.rst`), and `make macro-mismatch` runs the macro with mismatch on every device at two seeds at ss_hot and fs_hot (not run yet).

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

In a read the wordline ends just after sense enable, which comes about 60 ps after the wordline rises at tt, so the selected bitlines split by about 100 mV at sense enable instead of swinging to ground.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| netlist/ | core, column, decoder, control and sense row netlists, and the generated array |
| rtl/ | calibration controller and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| measure/ | Python measurement of the testbenches' waveforms |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the locked limits and the open items |
| crossings/ | configuration of the corner crossings, run outside CI |
| doc/ | design review, corner crossings and notes on design failures |
