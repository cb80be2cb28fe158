Controller flow
===============

The calibration controller ``arnica_cal`` is taken through the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform: synthesis in Yosys with the slang frontend, floorplan, placement, clock tree synthesis, global and detailed routing, and the final report with extraction. Every step times the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corners together, so that repair sees both. The design's settings are ``flow/config.mk`` and ``flow/constraint.sdc``, with three small Tcl files beside them for the routing tracks, the global-routing layers and the report of each corner.

Running the flow
----------------

You need OpenROAD-flow-scripts with ``$FLOW_HOME`` set to its ``flow`` folder. Run::

    python3 flow/run.py

The script empties ``build/flow``, runs the flow there on two threads, names each step as it starts and ends with one line per figure (``name = number``). A step that fails, or a report that is missing or cannot be read, ends the script with a non-zero status and no figure. The flow's own log is ``build/flow/flow.log``, and its reports are under ``build/flow/reports/ihp-sg13g2/arnica_cal/base``.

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

Power is the flow's report_power on the routed and extracted design at each corner. It uses the tool's default activity, with the clock running and every input toggling at a tenth of the clock rate. The search registers then keep their clock, so the figure is an estimate for the calibration phase and overstates the controller once READY has stopped the gated clock.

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
- The typical corner, which the flow does not load.
- Power with switching activity from simulation.
