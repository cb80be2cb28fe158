arnica-sense datasheet
======================

arnica-sense is a 256-bit synchronous single-port SRAM macro, 32 words of 8 bits, on IHP SG13G2. It is meant for automotive and industrial microcontrollers that keep a small table of trim values, keys or state close to the logic that uses them. A read or a write takes one cycle of a clock of up to 100 MHz from one supply of 1.08 to 1.32 V over -40 to 125 C.

Each of the eight StrongARM sense amplifiers carries a signed 5-bit switched-load trim. After reset release a calibration controller trims all eight amplifiers in parallel, with every wordline off and the amplifier inputs equalised, and the macro is ready within 8 cycles. The sense-enable delay is therefore set by the offset left after trim (at most 5 mV) and not by the untrimmed spread, so a read fires its amplifiers on a split of 33 to 41 mV for a 3-sigma weak cell instead of waiting for a full bitline swing.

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

A, D and WE are sampled at the rising edge of CLK together with the controller's CAL, so a cycle is wholly an access or wholly a calibration cycle. In a write the selected wordline stays on for the high phase and the write drivers pull one bitline of each selected pair to ground. In a read the wordline is a self-timed pulse that ends just after sense enable. The sense-enable path copies the wordline path, so SAE follows the wordline by about 70 ps at tt and the selected bitlines split by about 100 mV at most instead of swinging to ground. Q changes about 0.7 ns after SAE and holds its value until the next read.

After reset release the controller runs a successive-approximation search of five decisions for every amplifier in parallel. It samples Q and launches the next trial code at the falling edge of CLK, so a code has half a cycle to settle before the amplifier fires. When the search ends, READY rises and drives the half-step input of every amplifier, so reads take place half a step beyond the last decision and leave at most half a step of offset.

A pulse on RST_N at any time recalibrates without raising a wordline, so the array keeps its data. CAL rises as soon as RST_N is asserted and stays high until the search is done, so a write presented during reset or calibration never lands. You should recalibrate after a large change of temperature or supply, because the trim step follows the input pair's overdrive: a calibration at one extreme of supply and temperature leaves up to 11.8 mV of offset at the other (*Trim drift after calibration*).

.. image:: timing.png
   :width: 90 %

The diagram is drawn, not simulated. The simulated read below comes from the macro testbench at tt.

.. image:: read_waveform.png
   :width: 75 %

Characteristics
---------------

Every figure below comes from one run of ``.ci/run`` in a fresh clone of commit a4e8122 with an empty HOME. The source column says whether a figure is simulated on the schematic, on the extracted layout or predicted by the model. The macro and sense-row testbenches simulate the schematic sense row with estimated wire loads, because the drawn row's extracted netlist carries a systematic offset (*Systematic offset of the drawn sense row*). Sense-row figures are taken over 4 mismatch samples of 8 amplifiers at each corner, and the read noise margin over 20 samples of the cell.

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
     - 1.62
     - 2.58
     - 1.31
     - 1.98
     - 2.14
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
     - 360.8
     - 312.8
     - 449.2
     - 304.5
     - 334.9
     - at most 250 at tt, not met
     - schematic
   * - Standby current, clock stopped (uA)
     - not usable
     - 0.13
     - 7.01
     - 0.06
     - 1.14
     - at most 2 at ff_hot, stretch, not met
     - schematic
   * - Bitline split at SAE, nominal cell, largest (mV)
     - 97.9
     - 74.6
     - 92.3
     - 78.0
     - 91.4
     - at most 150
     - schematic
   * - Split at SAE, 3-sigma weak cell, least (mV)
     - 41.0
     - 35.4
     - 37.0
     - 36.3
     - 33.3
     - at least 25
     - schematic
   * - Offset before trim, worst (mV)
     - 13.0
     - 13.6
     - 24.4
     - 13.5
     - 13.3
     - reported
     - schematic
   * - Offset after calibration, worst (mV)
     - 4.28
     - 3.48
     - 4.83
     - 3.46
     - 4.36
     - at most 5
     - schematic
   * - Smallest forced split read correctly, worst (mV)
     - 4.7
     - 4.0
     - 5.2
     - 3.9
     - 4.8
     - at most 20
     - schematic
   * - Trim step (mV)
     - 1.53
     - 1.34
     - 2.32
     - 1.05
     - 1.53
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
     - 6.1
     - 6.7
     - 2.9
     - 5.0
     - 8.4
     - at most 10
     - model and schematic

The standby current at tt printed -0.46 uA. Its averaging window at tt has not been examined, so it is not a usable figure.

The offsets of every amplifier before and after calibration:

.. image:: trim_offsets.png
   :width: 80 %

The read noise margin of the cell with the least margin at tt and at the worst corner:

.. image:: butterfly.png
   :width: 70 %

Calibration controller
----------------------

The controller is synthesisable SystemVerilog (``rtl/arnica_cal.sv``) and runs on the falling edge of CLK. Through the PDK's stock OpenROAD flow it routes with no violation in a core of 10,827 um2. Its setup and hold slack are 0.004 and 0.397 ns at the slow corner and 0.641 and 0.129 ns at the fast corner. The flow's power estimate, with the tool's default activity and the clock running, is 475 uW at the slow corner and 731 uW at the fast corner. It overstates the controller once READY has stopped the gated clock (*Controller flow*).

Layout
------

The sense row is drawn: eight tiles of 6.0 by 147.5 um at the column pitch, 7,497 um2 in all. It passes the PDK's DRC with no error and matches the schematic in LVS. The array, the periphery and the controller are not drawn.

.. image:: sense_row.png
   :width: 20 %

What is not met or not run
--------------------------

- The supply current at tt is 360.8 uA against 250 uA. The eight amplifiers alone draw 258 to 277 uA at 100 MHz (*Supply current over the limit at tt*).
- The standby current at ff_hot is 7.0 uA against the stretch goal of 2 uA.
- The extracted sense row is not used in the macro and calibration figures above, because its systematic offset is not yet removed.
- The model does not yet print a read-error probability, so the stretch goal of 1e-6 is not judged.
- The macro has not been run with mismatch on every device in CI. Two seeds at ss_hot and fs_hot are a separate run (see the README).
- Setup and hold times of A, D and WE against CLK have not been characterised. The testbenches change them at the falling edge of CLK before their cycle, half a cycle ahead.

The plots are made by ``python3 doc/plots.py RUN`` from the run folder of ``signoff run signoff/arnica.toml`` (``build/signoff/arnica``). The ones shown come from the run named above, except the layout picture, which ``layout/plot_row.py`` makes from the drawn row.
