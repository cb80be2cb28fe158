Calibration controller verification
===================================

The calibration controller ``arnica_cal`` runs one successive-approximation search for each of the eight sense amplifiers, all in parallel, on the falling edge of CLK. After reset release it synchronises reset through two flip-flops, takes the sign at code 0, then tries the magnitude bits from 3 down to 0 and keeps a bit while the amplifier still decides as it did for the sign. READY rises at the eighth falling edge after release, one falling edge after the last decision, and the search registers are clock-gated from then on. A low RST_N restarts the search at any time, including after READY.

Q reaches the search logic through the decision hold gate, which takes each decision AND the search-running signal (synchronised reset released and the state short of DONE). After READY the logic behind Q holds still while Q toggles with every read, and during the search the decisions pass unchanged. The gate is a module of its own (``arnica_cal_hold``) with the ``keep_hierarchy`` attribute, because synthesis otherwise folds it into the logic behind it and Q reaches that logic again (failure note *Controller current in reads*).

Two logic simulations check the controller. Both run on the RTL alone, with no process, supply or temperature, so their rows are judged at the typical corner only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulator
     - Source
     - Figure
     - Row
   * - ``ctrl_tb``
     - Verilator (``--binary --timing``)
     - ``rtl/tests/arnica_cal_tb.sv``
     - ``failures``
     - ``ctrl_bench``, at most 0
   * - ``ctrl_reset``
     - Icarus Verilog (``-g2012``)
     - ``rtl/tests/arnica_cal_reset.sv``
     - ``unknown_outputs``
     - ``ctrl_reset``, at most 0

Amplifier model
---------------

The testbench drives the controller with a behavioural model of the eight amplifiers. Each amplifier has an offset in trim steps and decides Q = 1 when the offset minus the trim position is positive. The position is the magnitude, signed by the sign bit, plus half a step in the same direction once TH is high. TH follows READY.

The model keeps the real delays of the sense row. A code reaches the trim gates 1 ns after it leaves the controller, and TH likewise. The amplifier decides 0.6 ns after CLK rises and holds Q until its next decision, and the controller samples Q at the following falling edge. A controller that launched its codes at CLK rise would therefore test every decision against the previous code.

An amplifier can be marked noisy. Within 0.3 steps of its threshold it then decides at random, from a fixed-seed xorshift generator, so the same decision can flip between trials.

What the testbench checks
-------------------------

The testbench replays the search from the decisions that the controller samples. At every falling edge after release it checks the code that each amplifier decided on against the trial code of the replay, and READY, which must be low up to the seventh falling edge and high from the eighth. After the last decision it checks the controller's codes against the replay. Where the amplifiers are not noisy it also checks each code against the ideal result, the largest magnitude that leaves the decision as it was at code 0, and checks that the position with TH high is within half a step of the offset for offsets up to 16 steps.

These checks run in every search. Three more run throughout the simulation:

* The codes and READY change only at a falling edge of CLK.
* CAL falls only at a falling edge, and rises there or at the moment RST_N is asserted.
* CAL is high whenever READY is low and whenever RST_N is low, and READY is low after any falling edge in reset.

.. list-table::
   :header-rows: 1

   * - Case
     - Searches
     - What it covers
   * - Start-up
     - 1
     - Reset from time 0, released after three falling edges.
   * - Sweep
     - 17
     - Offsets from -16 to +16 steps in quarter steps, so every integer (a code boundary, where the amplifier decides 0) is included. Each of the 32 sign and magnitude codes must be reached.
   * - Range ends
     - 2
     - Offsets of 14, 14.75, 15, 15.25, 15.5, 16, 17 and 40 steps of both signs. The codes saturate at +15 and -15.
   * - Flips
     - 24
     - Eight noisy amplifiers placed near trial positions (0.05, -0.05, 8.1, -8, 4.2, 1, 12.1 and -2.9 steps). The codes must follow the replay, and the position with TH high must be within half a step plus the noise band of the offset. The case fails if no decision flipped.
   * - Reset in the search
     - 14
     - Reset asserted after each of the falling edges 1 to 7 of a search, in the low and in the high phase of CLK. The offsets change under reset, READY must not rise, and the rerun must match the new offsets.
   * - Reset after READY
     - 12
     - After READY the offsets move and the codes must hold for five cycles. Then RST_N is pulsed low for 1 cycle, 5 cycles or 2 ns, in each phase of CLK. CAL must rise at assertion, the search must rerun from code 0, and READY must return at the eighth falling edge.

The testbench prints one progress line for each case and ends with ``failures = N``. A Verilator build error, a crash or a run that does not finish within 1 ms of simulated time ends without that line and with a non-zero exit, so the row fails.

Reset test
----------

The reset test starts with CLK, RST_N and Q all unknown. It asserts RST_N with CLK still unknown, starts CLK under reset and releases reset after four falling edges. Q stays unknown until the first falling edge after release, before the controller uses it. The test samples TRIM, CAL and READY (42 bits) at the end of reset and at each of the 12 falling edges after release, and counts the bits that were X or Z in any sample. It prints ``unknown_outputs = N``. A failed compile or a run that does not finish within 10 us of simulated time gives a non-zero exit and no figure.

Running the benches
-------------------

To run the testbench or the reset test on their own:

.. code-block:: sh

   make ctrl-tb
   make ctrl-reset

Both build under ``build/ctrl_tb`` and ``build/ctrl_reset``. The sign-off runs them as command benches:

.. code-block:: sh

   signoff sim signoff/arnica.toml ctrl_tb --corner tt
   signoff sim signoff/arnica.toml ctrl_reset --corner tt

Results
-------

The figures below come from one ``signoff run`` at tt, on 4c4d69b, of a development configuration that holds both benches, the controller's flow and the fault ``gate_enable``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``ctrl_tb.failures`` (70 searches, 247 decisions flipped by the noise)
     - 0
     - at most 0
   * - ``ctrl_reset.unknown_outputs`` (13 samples of 42 bits)
     - 0
     - at most 0

Planted fault
-------------

The fault ``gate_enable`` (``tests/faults/gate_enable.patch``) enables the clock gate of the search registers by the search state alone, without the synchronised reset. This is the case that review item R3 warns of. After READY the gate then stays shut through a warm reset, and READY returns three falling edges after release with the old codes. ``signoff run`` of the fault on a configuration that lists it alone reported it caught by ``spec:ctrl_bench`` with 4,708 failures at tt. The start-up search passes under the fault, so only the searches that begin from READY catch it. With the decision hold gate in the RTL, the patch still applies, and the run in *Results* reported the fault caught with the same 4,708 failures.
