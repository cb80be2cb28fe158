Controller flow
===============

The calibration controller ``arnica_cal`` is taken through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform: synthesis in Yosys with the slang frontend, floorplan, placement, clock tree synthesis, global and detailed routing, and the final report with extraction. Every step times the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corners together, so that repair sees both. The design's settings are ``flow/config.mk`` and ``flow/constraint.sdc``, with three small Tcl files beside them for the routing tracks, the global-routing layers and the report of each corner.

Running the flow
----------------

You need OpenROAD-flow-scripts with ``$FLOW_HOME`` set to its ``flow`` folder. Run::

    python3 flow/run.py

The script empties ``build/flow``, runs the flow there on two threads, then simulates a read phase of the routed netlist and reports its power (see *Read-phase power*). It names each step as it starts and ends with one line per figure (``name = number``). A step that fails, or a report that is missing or cannot be read, ends the script with a non-zero status and no figure. The flow's own log is ``build/flow/flow.log``, and its reports are under ``build/flow/reports/ihp-sg13g2/arnica_cal/base``. The read phase keeps its logs and its VCD in ``build/flow/read`` and writes ``6_read_power.rpt`` beside the flow's reports.

In sign-off the script is the command bench ``ctrl_flow``, which runs once because no simulation corner bears on it. To run it alone, use::

    signoff sim signoff/arnica.toml ctrl_flow --corner tt

Constraints
-----------

The clock has a 10 ns period, with 0.2 ns of uncertainty for setup and 0.05 ns for hold. Cell and net delays are derated by 5 % at both corners (0.95 early, 1.05 late). Every input is driven by ``sg13g2_buf_4`` and every output carries 10 fF.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - Q[7:0]
     - input delay 0 to 4.0 ns after CLK rises
     - 4 ns is the read access limit, and the controller samples Q when CLK falls
   * - TRIM[39:0], READY
     - output delay 3.5 ns before CLK rises
     - the codes and TH must settle 4 ns before SAE, and SAE comes at least 0.56 ns after CLK (timing testbench, ff_hot, schematic)
   * - CAL
     - output delay 1.0 ns before CLK rises
     - the core registers CAL at the rising edge
   * - RST_N
     - at most 5 ns to any endpoint, no hold check
     - the input is asynchronous, and its release reaches the search through the two-stage synchroniser

Results
-------

The figures below come from one run of ``python3 flow/run.py`` on 4c4d69b on this machine (OpenROAD 26Q2). The same bench run through ``signoff run`` on a development configuration, with the controller's testbenches beside it, gave the same figures. The run took 90 CPU seconds (80 s user and 10 s system) and about 1.5 minutes on two threads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing violations (detailed-route DRC and antenna nets)
     - 0
     - 0
   * - Setup slack, slow corner
     - 0.146 ns
     - at least 0
   * - Hold slack, slow corner
     - 0.414 ns
     - at least 0
   * - Setup slack, fast corner
     - 0.552 ns
     - at least 0
   * - Hold slack, fast corner
     - 0.143 ns
     - at least 0
   * - Clock-to-output delay, slow corner (``clk_to_q_ns``)
     - 1.11 ns
     -
   * - Clock-to-output delay, fast corner (``clk_to_q_fast_ns``)
     - 0.45 ns
     -
   * - Power, slow corner (``power_uw``)
     - 367 uW
     -
   * - Power, fast corner (``power_fast_uw``)
     - 560 uW
     -

The setup slack at the slow corner is set by the Q inputs, which arrive up to 4 ns after CLK rises and pass their input buffer, the decision hold gate and the search logic to the search registers. The TRIM outputs follow with 0.188 ns. Their path runs from CLK through a clock inverter, the clock gate and two levels of the gated tree to the search registers (0.62 ns), then through the register and the output buffer (0.50 ns). Since CLK has no tree of its own, that clock path is about 0.2 ns shorter than in the failure note *Trim outputs late at the slow corner*.

The design has 46 flip-flops, one clock gate, 9 clock buffers (all on the gated clock), 9 clock inverters and 95 buffers from timing repair and port buffering. The cells take 5,427 um² of a core of 11,329 um² (48 %), and the die is 142.57 um square.

Clock-to-output delay and power
-------------------------------

The clock-to-output delay is counted from the falling edge of CLK at the port to each output, with the clock tree, and the figure is the largest over the outputs. At the slow corner the TRIM outputs are the latest at 1.11 ns, and CAL (0.59 ns) and READY (0.52 ns) come well before them because their registers sit on the ungated clock. At the fast corner the largest is 0.45 ns. The controller's d_cosim instance in every testbench uses 1.6 ns at every corner, the slow corner's figure before CLK lost its tree, so the codes reach the core later in the testbenches than in the routed design.

Power is the flow's report_power on the routed and extracted design at each corner. It uses the tool's default activity, with the clock running and every input toggling at a tenth of the clock rate. The search registers then keep their clock, so the figure is an estimate for the calibration phase and overstates the controller once READY has stopped the gated clock. The power while the macro reads is given in *Read-phase power*.

Read-phase power
----------------

After READY the clock gate holds the 43 search registers and the decision hold gate holds the logic behind Q at zero. In a read phase only the clock inverters that CLK drives, the clock input of the gate, the reset synchroniser, the READY register and the Q input buffers still switch. The read-phase figures give that power, which the macro testbench leaves out because the controller runs there through d_cosim and draws nothing.

The activity comes from the testbench ``rtl/tests/arnica_cal_read.sv``, which simulates the flow's routed netlist (``6_final.v``) with the kit's standard-cell Verilog models in Icarus, so every net and pin name matches the design that is timed. CLK runs at 100 MHz. RST_N is released after four falling edges, and Q holds a fixed pattern until READY rises, which it must do within 20 falling edges with the codes that the pattern gives. From the rising edge of CLK after two more falling edges, the testbench dumps the nets of the netlist and the pins of every cell for 200 whole cycles. In those cycles every Q bit toggles 2 ns after each rising edge, as alternate reads of opposite words make it, and the testbench fails if TRIM, CAL or READY moves. OpenSTA then reads the VCD onto the routed netlist with the flow's SPEF and constraints (``flow/read_power.tcl``) and reports power at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Figure
     - Value
   * - Typical
     - kit, 1.2 V, 25 C
     - ``read_power_typ_uw``
     - 32.7 uW
   * - Typical, as current at 1.2 V
     - kit, 1.2 V, 25 C
     - ``read_current_typ_ua``
     - 27.2 uA
   * - Slow
     - flow, 1.08 V, 125 C
     - ``read_power_slow_uw``
     - 27.3 uW
   * - Fast
     - flow, 1.32 V, -40 C
     - ``read_power_fast_uw``
     - 39.4 uW

These figures come from one run of ``python3 flow/run.py`` on 4c4d69b on this machine (OpenROAD 26Q2, Icarus Verilog 13.0, OpenSTA 3.1.0), which gave the flow figures in *Results*. The read phase took less than one second of the run. Every one of the 1,125 pins in the netlist was annotated from the VCD and none was left at the default activity. The script fails if any pin is left unannotated.

At the typical corner the gated clock tree and the logic behind the decision hold gate draw nothing. What remains is listed below, with the change that would cut each part. The controller therefore adds about 27 uA to the macro's supply current during reads, against the 40 uA that the core leaves it of the specification's 250 uA.

.. list-table::
   :header-rows: 1

   * - Cells
     - Power (typ)
     - What would cut it
   * - Reset synchroniser, two ``sg13g2_dfrbpq_1``
     - 12.8 uW
     - nothing, because a reset after READY must reach the search through a running clock
   * - READY register
     - 6.4 uW
     - a register on the gated clock, loaded as the state enters DONE, with one more state before DONE to keep READY at the eighth falling edge
   * - Eight Q input buffers
     - 7.3 uW
     - port buffering of the outputs only (``BUFFER_PORTS_ARGS``), so that Q drives the hold gate directly
   * - Four clock inverters on CLK
     - 4.6 uW
     - one inverter shared by the ungated sinks, where the flow clones one for each
   * - Clock gate
     - 1.6 uW
     -

Note the following limits of the figure:

- The simulation has zero delay, so glitches in the logic behind Q are not counted.
- The CLK net is driven by the core, so its charge is not in the figure. Its pins and wire come to 16.6 fF, about 2.4 uW at 100 MHz and 1.2 V.
- One SPEF, extracted at the platform's single extraction corner, is used at all three corners.
- The typical corner uses the kit's own Liberty, a later release than the platform's slow and fast files that the flow uses. The platform's typical Liberty gives 32.3 uW for the same activity.
- The Liberty is characterised at 25 C against the specification's 27 C, which matters little because leakage is about 0.1 uW.

Flow settings
-------------

- The pins stay on the top and bottom edges. On the left and right edges, each row's via stack up to the core ring leaves no room to escape a Metal3 pin, and one run kept a spacing violation there (failure note *Clock pin spacing violation at the core ring*).
- Clock tree synthesis builds a tree for the gated clock only, of ``sg13g2_buf_8`` with at most 8 sinks to a buffer because Liberty's fanout limit of 8 holds on the clock tree too. CLK gets no buffer and no latency balancing (``-clk_nets gclk -no_insertion_delay`` in ``CTS_ARGS``), because every buffer on it draws current in every read. Hold repair covers the skew between the ungated and the gated registers, about 0.23 ns at the fast corner, on paths that switch only at reset.
- The routing tracks follow the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5), and global routing uses a layer adjustment of 0.3.
- Fill uses ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, without decap cells.
- Repair works to a margin of 0.1 ns for setup and for hold.

What was not checked
--------------------

- LVS, because the platform's ``make lvs`` fails as installed.
- DRC of a GDS. The flow stops after its final report and writes no GDS, so only the detailed router's own checks apply.
- The sign-off timing check of a block, which reads the layout flat with the project's own SDC at each corner. The slack above is the flow's, with the flow's extraction.
- Timing at the typical corner, which the flow does not load. The typical Liberty is read for the read-phase power only.
- Power with activity from simulation during calibration. The figures ``power_uw`` and ``power_fast_uw`` keep the default activity.
