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

The figures below come from one run of ``signoff sim signoff/arnica.toml ctrl_flow --corner tt`` on this machine (OpenROAD 26Q2), which gave the same figures as the run of ``flow/run.py`` before it. The run took 108 CPU seconds (94 s user and 14 s system) and under 1.5 minutes on two threads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing violations (detailed-route DRC and antenna nets)
     - 0
     - 0
   * - Setup slack, slow corner
     - 0.0041 ns
     - at least 0
   * - Hold slack, slow corner
     - 0.397 ns
     - at least 0
   * - Setup slack, fast corner
     - 0.641 ns
     - at least 0
   * - Hold slack, fast corner
     - 0.129 ns
     - at least 0
   * - Clock-to-output delay, slow corner (``clk_to_q_ns``)
     - 1.59 ns
     -
   * - Clock-to-output delay, fast corner (``clk_to_q_fast_ns``)
     - 0.66 ns
     -
   * - Power, slow corner (``power_uw``)
     - 475 uW
     -
   * - Power, fast corner (``power_fast_uw``)
     - 731 uW
     -

The setup slack at the slow corner is only 4 ps. It is set by the TRIM outputs, whose path runs from CLK through the clock gate and two levels of the gated tree to the search registers (0.83 ns), then through the register and the output buffer (0.46 ns). A small change of tool or settings can take it below zero, and the failure note *Trim outputs late at the slow corner* gives the design change that a real margin needs.

The design has 46 flip-flops, one clock gate, 22 clock buffers and 128 buffers from timing repair and port buffering, in a core of 10,827 um² at 59 % utilisation (die 141.45 um square).

Clock-to-output delay and power
-------------------------------

The clock-to-output delay is counted from the falling edge of CLK at the port to each output, with the clock tree, and the figure is the largest over the outputs. At the slow corner CAL is the latest output at 1.59 ns, and TRIM and READY follow within 1.30 ns. At the fast corner the largest is 0.66 ns. The controller's d_cosim instance in every testbench uses 1.6 ns, the slow corner's figure, at every corner.

Power is the flow's report_power on the routed and extracted design at each corner. It uses the tool's default activity, with the clock running and every input toggling at a tenth of the clock rate. The search registers then keep their clock, so the figure is an estimate for the calibration phase and overstates the controller once READY has stopped the gated clock. The power while the macro reads is given in *Read-phase power*.

Read-phase power
----------------

After READY the clock gate holds the 43 search registers, so in a read phase only the ungated part of the clock tree, the reset synchroniser, the READY register and the logic behind the Q inputs still switch. The read-phase figures give that power, which the macro testbench leaves out because the controller runs there through d_cosim and draws nothing.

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
     - 189.9 uW
   * - Typical, as current at 1.2 V
     - kit, 1.2 V, 25 C
     - ``read_current_typ_ua``
     - 158.2 uA
   * - Slow
     - flow, 1.08 V, 125 C
     - ``read_power_slow_uw``
     - 149.1 uW
   * - Fast
     - flow, 1.32 V, -40 C
     - ``read_power_fast_uw``
     - 233.8 uW

These figures come from one run of ``python3 flow/run.py`` on this machine (OpenROAD 26Q2, Icarus Verilog 13.0, OpenSTA 3.1.0), which gave the same flow figures as the table in *Results*. The whole run took 86 CPU seconds (74 s user and 12 s system), and the read phase less than one second of it. Every one of the 1,189 pins in the netlist was annotated from the VCD and none was left at the default activity. The script fails if any pin is left unannotated.

At the typical corner the gated clock tree draws nothing. The ungated branch takes most of the power: ten ``sg13g2_buf_8`` delay buffers that clock tree synthesis inserted to balance its latency against the gated branch draw 86 uW, its three other buffers 29 uW, and the three flip-flops on it 19 uW. The Q inputs, their buffers and the logic up to the search registers' D pins draw about 54 uW. The controller therefore adds about 158 uA to the macro's supply current during reads, where the flow's default-activity figure at the slow corner (475 uW) would have given about 400 uA.

Note the following limits of the figure:

- The simulation has zero delay, so glitches in the logic behind Q are not counted.
- One SPEF, extracted at the platform's single extraction corner, is used at all three corners.
- The typical corner uses the kit's own Liberty, a later release than the platform's slow and fast files that the flow uses. The platform's typical Liberty gives 186.7 uW for the same activity.
- The Liberty is characterised at 25 C against the specification's 27 C, which matters little because leakage is about 0.1 uW.

Flow settings
-------------

- The pins stay on the top and bottom edges. On the left and right edges, each row's via stack up to the core ring leaves no room to escape a Metal3 pin, and one run kept a spacing violation there (failure note *Clock pin spacing violation at the core ring*).
- The clock tree is built of ``sg13g2_buf_8`` only, with at most 8 sinks to a buffer because Liberty's fanout limit of 8 holds on the clock tree too.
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
