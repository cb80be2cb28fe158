arnica-sense datasheet
======================

arnica-sense is a 256-bit synchronous single-port SRAM macro, 32 words of 8 bits, on IHP SG13G2. It is meant for automotive and industrial microcontrollers that keep a small table of trim values, keys or state close to the logic that uses them. A read or a write takes one cycle of a clock of up to 100 MHz from one supply of 1.08 to 1.32 V over -40 to 125 C.

Each of the eight StrongARM sense amplifiers carries a signed 5-bit switched-load trim. After reset release a calibration controller trims all eight amplifiers in parallel, with every wordline off and the amplifier inputs equalised, and the macro is ready within 8 cycles. The sense-enable delay is therefore set by the offset left after trim (at most 5 mV) and not by the untrimmed spread, so a read fires its amplifiers on a split of 37 to 51 mV for a 3-sigma weak cell instead of waiting for a full bitline swing.

Block diagram
-------------

::

   A[4:1] ─► registers ─► predecode ─► 16 wordline drivers ──WL[15:0]──► 16 x 16 array of 6T cells
   CLK ──► clock buffer ─┬─► PRE_N, EQ_N ──────────────────────────► precharge and equaliser
                         ├─► WLEN (off in calibration) ──► decoder        │ BL/BLB x 16
                         └─► SAE chain (copies the wordline path) ─┐      ▼
   A[0], D[7:0], WE, CAL ─► registers ─► column select, write drivers ─► 2:1 column mux
                                                                   ▼      ▼ 8 amplifier inputs
                         TRIM[39:0] ──────────► sense row: 8 x (StrongARM, trim banks, SR latch) ─► Q[7:0]
   RST_N ─► arnica_cal (calibration controller, falling edge) ◄── Q[7:0]     CAL, READY ◄── arnica_cal

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CLK
     - input
     - A rising edge starts a cycle. The high phase accesses the array and the low phase precharges it.
   * - RST_N
     - input
     - Low resets the controller. Release starts calibration.
   * - A[4:0]
     - input
     - A[4:1] selects the row and A[0] the column of each pair.
   * - D[7:0], WE
     - input
     - Write data and write enable, sampled at the rising edge of CLK.
   * - Q[7:0]
     - output
     - Read data, held until the next read.
   * - READY
     - output
     - High once calibration is done. Accesses before it are ignored.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V, 1.2 V typical
   * - Junction temperature
     - -40 to 125 C
   * - Clock
     - up to 100 MHz, duty cycle 50 %
   * - Load on each Q
     - 20 fF and one flip-flop input (as simulated)

Operation
---------

A, D and WE are sampled at the rising edge of CLK together with the controller's CAL, so a cycle is wholly an access or wholly a calibration cycle. In a write the selected wordline stays on for the high phase and the write drivers pull one bitline of each selected pair to ground. In a read the wordline is a self-timed pulse that ends just after sense enable. The sense-enable path copies the wordline path, so SAE follows the wordline by about 90 ps at tt and the selected bitlines split by about 140 mV at most instead of swinging to ground. Q changes about 0.7 ns after SAE and holds its value until the next read.

After reset release the controller runs a successive-approximation search of five decisions for every amplifier in parallel. It samples Q and launches the next trial code at the falling edge of CLK, so a code has half a cycle to settle before the amplifier fires. When the search ends, READY rises and drives the half-step input of every amplifier, so reads take place half a step beyond the last decision and leave at most half a step of offset.

A pulse on RST_N at any time recalibrates without raising a wordline, so the array keeps its data. CAL rises as soon as RST_N is asserted and stays high until the search is done, so a write presented during reset or calibration never lands. You should recalibrate after a large change of temperature or supply, because the trim step follows the input pair's overdrive: a calibration at one extreme of supply and temperature leaves up to 15.7 mV of offset at the other (*Trim drift after calibration*).

.. image:: timing.png
   :width: 90 %

The diagram is drawn, not simulated. The simulated read below comes from the macro testbench at tt.

.. image:: read_waveform.png
   :width: 75 %

Characteristics
---------------

Every figure below comes from one run of ``.ci/run`` in a fresh clone of commit 2abd2ee with an empty HOME, the resized sense amplifier. The supply current is the core's, for reads alternating words 0 and 31 (250.5 uA at tt for words 0 and 1); the controller adds 27.2 uA at typ (*Calibration controller*). The trim step is that of one amplifier from the trim testbench. The source column says whether a figure is simulated on the schematic, on the extracted layout or predicted by the model. The macro and sense-row testbenches simulate the schematic sense row with estimated wire loads, because the drawn row keeps the previous amplifier's sizes. Sense-row figures are taken over 4 mismatch samples of 8 amplifiers at each corner, and the read noise margin over 20 samples of the cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
     - Source
   * - Errors, checkerboard, inverse, walking one and warm reset (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - Read access, CLK to the last Q (ns)
     - 1.39
     - 2.23
     - 1.09
     - 1.75
     - 1.82
     - at most 4
     - schematic
   * - Calibration, cycles from reset release to READY
     - 8
     - 8
     - 8
     - 8
     - 8
     - at most 64
     - schematic and controller
   * - Supply current, alternating reads at 100 MHz (uA)
     - 270.1
     - 235.2
     - 335.3
     - 233.0
     - 248.9
     - at most 250 at tt, not met
     - schematic
   * - Standby current, clock stopped (uA)
     - 0.07
     - 0.16
     - 6.16
     - 0.03
     - 1.05
     - at most 2 at ff_hot, stretch, not met
     - schematic
   * - Bitline split at SAE, nominal cell, largest (mV)
     - 138.8
     - 110.9
     - 130.3
     - 107.4
     - 127.0
     - at most 150
     - schematic
   * - Split at SAE, 3-sigma weak cell, least (mV)
     - 78.9
     - 66.2
     - 74.8
     - 62.2
     - 70.9
     - at least 25
     - schematic
   * - Offset before trim, worst (mV)
     - 14.2
     - 14.4
     - 23.3
     - 14.2
     - 13.7
     - reported
     - schematic
   * - Offset after calibration, column 0, worst (mV)
     - 3.08
     - 1.91
     - 4.32
     - 1.84
     - 1.92
     - at most 5
     - schematic
   * - Smallest forced split read correctly, worst (mV)
     - 3.6
     - 2.5
     - 4.8
     - 2.4
     - 2.5
     - at most 20
     - schematic
   * - Trim step (mV)
     - 3.31
     - 2.86
     - 5.20
     - 2.30
     - 3.29
     -
     - schematic
   * - Read noise margin at 1.08 V, least (mV)
     - 220.4
     - 212.7
     - 172.4
     - 255.2
     - 166.4
     - at least 120
     - schematic
   * - Model access time against the transistors (%)
     - 2.8
     - 4.4
     - 2.4
     - 3.5
     - 3.9
     - at most 10
     - model and schematic
   * - Read-error probability of a word at the design's SAE delay
     - 9.7e-107
     - 2.4e-69
     - 3.4e-211
     - 6.3e-53
     - 4.0e-98
     - below 1e-6, stretch
     - model

The offsets of every amplifier before and after calibration:

.. image:: trim_offsets.png
   :width: 80 %

The read noise margin of the cell with the least margin at tt and at the worst corner:

.. image:: butterfly.png
   :width: 70 %

Read-error probability
----------------------

The error model (*Error and noise model*) predicts the probability that a read of a word fails against the delay from the wordline to SAE. It takes the cell's read current and its spread, the bitline capacitance and leakage, the residual offset after trim, the chance that noise turned the last search decision, and the latch noise, all from block simulations at each corner. The latch noise is an estimate from ``.noise``, because ngspice has no periodic noise analysis. The curves below come from the model's own runs at each corner (``signoff sim signoff/arnica.toml model --corner C``, listed in *Error and noise model*), whose figures equal those of the CI run named above. With trim, a probability of 1e-6 is reached at a split of 2.7 to 5.1 mV, 2 to 4 ps after the wordline. Without trim the same probability needs 33 to 35 mV. At the delay that the SAE chain gives, the model predicts 1.6e-214 (ff_hot) to 4.8e-53 (sf_cold) for a word read, so the stretch goal of 1e-6 is met with a wide margin. Such small figures only say that the design's split lies far beyond every modelled spread. The model leaves out the kickback and the spread of leakage and bitline capacitance.

.. image:: error_probability.png
   :width: 80 %

Calibration controller
----------------------

The controller is synthesisable SystemVerilog (``rtl/arnica_cal.sv``) and runs on the falling edge of CLK. Through the PDK's stock OpenROAD flow it routes with no violation in a core of 11,329 um2. Its setup and hold slack are 0.146 and 0.414 ns at the slow corner and 0.552 and 0.143 ns at the fast corner. The flow's power estimate, with the tool's default activity and the clock running, is 367 uW at the slow corner and 560 uW at the fast corner, which overstates the controller once READY has stopped the gated clock. In a read phase at 100 MHz, with activity from a simulation of the routed netlist, the controller draws 27.2 uA at typ and 1.2 V (*Controller flow*, run of 4c4d69b). The macro's supply-current figures above are the core's alone, so add this to them for the whole macro.

Layout
------

The sense row is drawn: eight tiles of 6.0 by 157.5 um at the column pitch, 8,002 um2 in all. It passes the PDK's DRC with no error. It was drawn for the previous sizes of the amplifier and does not match the resized schematic in LVS until it is redrawn. Its extracted netlist, simulated alone at tt, ss_hot and ff_hot, makes every decision right, turns over at code 0 within 1.75 to 4.75 mV (the schematic's built-in offset is 1.25 to 2.75 mV) and steps its trim monotonically, with the largest step at most 1.44 times the mean. It takes 1.18 to 1.95 ns from SAE to Q, against 0.72 to 1.13 ns for the schematic. The array, the periphery and the controller are not drawn.

.. image:: sense_row.png
   :width: 20 %

What is not met or not run
--------------------------

- The supply current at tt is 270.1 uA for the core against 250 uA, and about 297 uA with the controller. The sense row draws 123.0 uA of it and the control block 93.5 uA (*Supply current over the limit at tt*).
- One amplifier at tt and one at ff_hot end more than 1 mV beyond half their own trim step, because the half step that TH adds is about 0.6 of the weight-1 step (*Residual beyond half a step at ff_hot*).
- The drawn sense row keeps the previous amplifier's sizes, so it no longer matches the schematic in LVS.
- The standby current at ff_hot is 6.16 uA against the stretch goal of 2 uA.
- The figures above are on the schematic row. With the drawn row, which keeps the previous amplifier, the macro fails the supply-current limit by a far wider margin. The drawn row is 1.7 times slower from SAE to Q.
- The calibration at one extreme of supply and temperature leaves up to 15.7 mV at the other, against the stretch goal of 5 mV. Recalibrate after such a change.
- The macro runs without mismatch in CI. With mismatch on every device at two seeds at ss_hot and fs_hot (outside CI, see the README) every run that ran to the end read 0 errors, and one run that the trapezoidal method had stopped ran through with Gear.
- The model leaves out the kickback of the amplifiers onto the bitlines, so its split at SAE is larger than the macro's.
- Setup and hold times of A, D and WE against CLK have not been characterised. The testbenches change them at the falling edge of CLK before their cycle, half a cycle ahead.

The plots are made by ``python3 doc/plots.py RUN`` from the run folder of ``signoff run signoff/arnica.toml`` (``build/signoff/arnica``). The ones shown come from the run of 2abd2ee named above, except the error probability (see above) and the layout picture, which ``layout/plot_row.py`` makes from the drawn row.
