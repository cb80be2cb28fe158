Sense row layout
================

The sense row is eight sense-amplifier tiles placed side by side at the column pitch of 6.0 um, which is two bitcell columns at the planned 3.0 um bitcell pitch. The tile holds the StrongARM latch, both trim banks with their decoders, the built-in offset, the output buffers, the SR latch and the Q driver. ``layout/sense_row.tcl`` draws it with the kit's Magic technology and writes ``build/layout/sense_row.mag`` and ``build/layout/sense_row.gds``. The GDS top cell is ``sense_row``, and it holds eight instances of the tile cell ``sense_amp``.

.. image:: sense_row.png
   :width: 30 %

``layout/plot_row.py`` makes the picture from the GDS (run it with ``$PYTHON_EXE``).

Building and checking
---------------------

You build the layout with ``make layout``, which runs the script in Magic in batch. The script stops with a message when a net finds no free track, so a change that does not fit never writes a GDS. ``signoff run signoff/sense_row.toml`` then runs DRC with the kit's KLayout deck, LVS against ``build/netlist/sense_row.spice``, capacitance extraction and the row's testbench at tt, ss_hot and ff_hot, and plants the layout fault. ``signoff extract signoff/sense_row.toml`` gives the extracted netlist alone in a few seconds. The row as first drawn carried a systematic offset of about 11 mV that the schematic does not; the redrawn row turns over within 1.5 mV of the schematic at tt (see Systematic offset of the drawn sense row). ``signoff/arnica.toml`` still simulates the schematic row for the macro, calibration, power-up and model testbenches: its trim capacitors are not yet as the schematic's (see Known limits).

Floorplan
---------

Every device is a vertical stack of horizontal gates. The diffusion of every stack starts at the same x, the gate contacts sit on a pad column to its left, and each source and drain carries a Metal1 strip to the right as far as its net's track. Vertical Metal2 tracks carry the nets with sources or drains, Metal4 tracks the nets with gates only (INP, INN, TRIM and TS), and short Metal3 jogs bring each gate group from its Metal2 lane to its track. Substrate and well ties run across the whole tile between the bands of NMOS and PMOS, and one more substrate tie lies on the centre line, so every N+ area outside a well lies within 11 um of a substrate tie.

From the centre line outward, each half holds:

.. list-table::
   :header-rows: 1

   * - Band
     - Devices
   * - NMOS, next to the centre line
     - half of the input pair and tail, the cross-coupled NMOS, the fixed load, the buffer pull-down
   * - PMOS
     - cross-coupled PMOS, resets, buffer pull-up, latch half, the Q driver's series PMOS or its dummy
   * - NMOS
     - latch half, the Q driver's pull-down or its dummy, the trim decoders' NMOS, a shorted dummy (on Y in the Y half, on VSS in the X half)
   * - PMOS
     - the trim decoders' PMOS, the trim switches, a well tie and the offset switch
   * - NMOS, at the tile's end
     - the offset capacitor across the well's edge from its switch, a substrate tie, the trim capacitors

The Q driver's output devices (MQP and MQN) and the sign inverter stand beyond the Y end of the tile.

Matching
--------

One half is drawn and routed with generic net names, once below the centre line for the X side and once mirrored above it for the Y side. The trim banks, their decoders, the resets, the buffers and the PMOS pair are therefore mirror images with the same wiring. The input pair and the cross-coupled NMOS are interdigitated across the centre line (INP, INN, INP, INN in pairs of fingers from bottom to top), with dummy fingers of the same length at both ends of every stack. A dummy ties its gate, source and drain to one node.

The nets that change sides (X and Y, OUTM and OUTP, QI and QBI, INP and INN) cross over in a band at the centre line through a track between their own. The first net of a pair steps onto the spare track and on to the other's track, the second one jumps across; the rows of the steps are set so that both nets run the same length beside the next pair's tracks on either side of the line (X beside OUTP and Y beside OUTM 1.9 um each). X and Y step at 1.82 and 1.30 um below the line and 1.30 um above it; OUTM and OUTP, the latch nodes and the inputs at 0.78 and 0.26 um below and 0.26 um above, where their steps stand well apart.

A few nets are not the same on both sides, and the drawing keeps them away from X, Y, OUTP and OUTM:

- The Q driver's two tracks carry Q and QP in the Y half and VSS and VDD in the X half. They run among the trim lines, not beside S's track.
- The built-in offset's node OFFX hangs on X through a switch that is on, and its twin OFFY on Y through one that is off. The offset capacitor stands across the well's edge from its switch, and the node runs on S's own track below S, so it carries 1.00 fF of wire. The Y half carries a shorted dummy NMOS 0.5 um wide on Y in its place (on VSS in the X half), so that the built-in offset stays the one unit of the schematic.
- Below TAIL, a VSS wire runs on TAIL's track between OTHER and QB, tied to a VSS rail in its span. Without it each output faced the other side's latch node across an empty track, and the row remembered its last decision. The trim units each have their own diffusion.

The extraction of tile 0 from the run below gives (the same within 0.1 fF in tile 7, at the row's end):

.. list-table::
   :header-rows: 1

   * - Net pair
     - Wiring capacitance
     - Of which
   * - X, Y
     - 31.6 fF, 31.8 fF
     - to VSS 9.4 fF, 9.6 fF; X to OUTP 4.2 fF, Y to OUTM 4.1 fF
   * - OUTM, OUTP
     - 22.6 fF, 22.5 fF
     - OUTM to QI and OUTP to QBI 0.06 fF each
   * - OMB, OPB
     - 9.0 fF, 9.0 fF
     -
   * - QI, QBI
     - 25.3 fF, 27.4 fF
     - QBI runs on to the Q driver
   * - OFFX
     - 1.0 fF
     - behind the switch that is on; the Y half's dummy stands for it
   * - CX3, CY3
     - 6.7 fF, 6.7 fF
     - every trim capacitor's node carries 6.5 to 6.9 fF (see Known limits)

The devices match the schematic's sizes after parallel fingers are merged, and LVS drops the shorted dummies. The input pair's drain junction is 1.14 um2, as in the schematic.

Tile size and area
------------------

The tile is 6.0 um wide, the planned pitch, and 150.9 um high: the offset capacitor's own place across the well's edge and the Y half's dummy added 3.4 um to the 147.5 um of the first drawing. The row, with the straps that join VDD, VSS, SAE and TH at its ends, covers 7670.8 um2 (``sense_row.area_um2`` of ``signoff run signoff/sense_row.toml`` on this branch, the run below).

Ports
-----

Every port of ``sense_row`` is labelled on metal in the top cell with the schematic's name.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - INP0 to INP7, INN0 to INN7
     - Metal4
     - each tile's input track, below the centre line
   * - TRIM0 to TRIM39
     - Metal4
     - each tile's TM0 to TM3 tracks and its sign track
   * - Q0 to Q7
     - Metal2
     - each tile's Q track beyond the Y end
   * - SAE, TH
     - Metal2
     - straps at the right end that join the Metal3 lines across the row
   * - VDD, VSS
     - Metal2
     - straps at the left end that join the Metal1 tie rails across the row

Results
-------

``signoff run signoff/sense_row.toml`` on this branch passed DRC with no error, matched in LVS, caught the planted fault ``trim_bank_row`` in LVS, and met both binding rows at every corner (``SIGNOFF PASS``). The row fires the eight amplifiers with 20 mV splits of both signs through 1 kOhm at code 0, in two judged reads after a first read that sets every latch. Then it bisects each amplifier's offset at code 0 with no mismatch, coming from Q low (see Systematic offset of the drawn sense row).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - SAE to Q, slowest
     - Offset, amplifiers 0 to 7
     - Schematic row's offset
   * - tt
     - 0 of 16
     - 1.18 ns
     - +0.25 to +1.75 mV
     - +1.75 mV
   * - ss_hot
     - 0 of 16
     - 1.95 ns
     - +3.25 to +4.75 mV
     - +1.25 mV
   * - ff_hot
     - 0 of 16
     - 1.29 ns
     - +1.25 to +3.25 mV
     - +2.75 mV

Each corner's simulation took 143 to 156 s, of which the bisection is about 80 %, and the whole run 2 min 46 s, 7 min 18 s of user CPU time, with other work sharing the machine.

Known limits
------------

SAE to Q on the extracted row is 1.6 to 1.7 times the schematic's and misses the plan's 0.7 ns at every corner (see Extracted sense row slow from SAE to Q); the redraw took it from 1.51 to 1.18 ns at tt. At ss_hot the offset lies 2.0 to 3.5 mV above the schematic row's, because the Y half's dummy does not follow the built-in offset's wire over the corners.

Every trim capacitor's node carries 6.5 to 6.9 fF of wire from its switch in the PMOS band to its capacitor beyond the well's edge (CX0 6.5 fF, CX3 6.7 fF in tile 0), against about 0.3 fF for one unit. At code 0 every switch is off and this wire hangs on nothing, but a switch that is on adds its whole wire, so the drawn trim weights are nowhere near 1, 2, 4 and 8. The row should not stand in for the schematic in ``signoff/arnica.toml`` until each capacitor sits beside its switch or the weights are drawn with their wire counted.

The schematic starts each SR latch with Q low through an initial condition that the extraction does not keep; in ``signoff sim signoff/arnica.toml power_up --corner tt`` the extracted latches start with Q high and no node near mid-supply. The kit's Magic device generators were not used: the script paints its own stacks, so that every source, drain and gate lands on the shared pad column and tracks.
