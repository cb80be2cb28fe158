Sense row layout
================

The sense row is eight sense-amplifier tiles placed side by side at the column pitch of 6.0 um, which is two bitcell columns at the planned 3.0 um bitcell pitch. The tile holds the StrongARM latch, both trim banks with their decoders, the built-in offset, the output buffers, the SR latch and the Q driver. ``layout/sense_row.tcl`` draws it with the kit's Magic technology and writes ``build/layout/sense_row.mag`` and ``build/layout/sense_row.gds``. The GDS top cell is ``sense_row``, and it holds eight instances of the tile cell ``sense_amp``.

.. image:: sense_row.png
   :width: 30 %

``layout/plot_row.py`` makes the picture from the GDS (run it with ``$PYTHON_EXE``).

Building and checking
---------------------

You build the layout with ``make layout``, which runs the script in Magic in batch. The script stops with a message when a net finds no free track, so a change that does not fit never writes a GDS. ``signoff run signoff/sense_row.toml`` then runs DRC with the kit's KLayout deck, LVS against ``build/netlist/sense_row.spice``, capacitance extraction and the row's testbench at tt, ss_hot and ff_hot, and plants the layout fault. ``signoff extract signoff/sense_row.toml`` gives the extracted netlist alone in a few seconds. The row as first drawn carried a systematic offset of about 11 mV that the schematic does not; the redrawn row turns over within 1.5 mV of the schematic at tt (see Systematic offset of the drawn sense row). Its trim capacitors then carried 6.5 to 6.9 fF of wire each, and each one now stands beside its switch, so the drawn trim is monotonic (see Wire on the drawn trim capacitors). ``signoff/arnica.toml`` still simulates the schematic row for the macro, calibration, power-up and model testbenches.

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
     - the trim decoders' PMOS, the half-step switch, weight 1's switch
   * - NMOS
     - the capacitors of weights 1 and 2, with a substrate tie between them
   * - PMOS
     - the switches of weights 2 and 4, with a well tie between them
   * - NMOS
     - the capacitors of weights 4 and 8, with a substrate tie between them
   * - PMOS
     - weight 8's switch, a well tie and the offset switch
   * - NMOS, at the tile's end
     - the offset capacitor across the well's edge from its switch, a substrate tie

The Q driver's output devices (MQP and MQN) and the sign inverter stand beyond the Y end of the tile.

Matching
--------

One half is drawn and routed with generic net names, once below the centre line for the X side and once mirrored above it for the Y side. The trim banks, their decoders, the resets, the buffers and the PMOS pair are therefore mirror images with the same wiring. The input pair and the cross-coupled NMOS are interdigitated across the centre line (INP, INN, INP, INN in pairs of fingers from bottom to top), with dummy fingers of the same length at both ends of every stack. A dummy ties its gate, source and drain to one node.

The nets that change sides (X and Y, OUTM and OUTP, QI and QBI, INP and INN) cross over in a band at the centre line through a track between their own. The first net of a pair steps onto the spare track and on to the other's track, the second one jumps across; the rows of the steps are set so that both nets run the same length beside the next pair's tracks on either side of the line (X beside OUTP and Y beside OUTM 1.9 um each). X and Y step at 1.82 and 1.30 um below the line and 1.30 um above it; OUTM and OUTP, the latch nodes and the inputs at 0.78 and 0.26 um below and 0.26 um above, where their steps stand well apart.

A few nets are not the same on both sides, and the drawing keeps them away from X, Y, OUTP and OUTM:

- The Q driver's two tracks carry Q and QP in the Y half and VSS and VDD in the X half. They run among the trim lines, not beside S's track.
- The built-in offset's node OFFX hangs on X through a switch that is on, and its twin OFFY on Y through one that is off. The offset capacitor stands across the well's edge from its switch, and the node runs on S's own track below S, so it carries 1.00 fF of wire. The Y half carries a shorted dummy NMOS 0.5 um wide on Y in its place (on VSS in the X half), so that the built-in offset stays the one unit of the schematic.
- Below TAIL, a VSS wire runs on TAIL's track between OTHER and QB, tied to a VSS rail in its span. Without it each output faced the other side's latch node across an empty track, and the row remembered its last decision.
- A VSS wire runs on the track beside S's track from the first trim switch to the built-in offset, tied to every VSS rail that it crosses. It keeps the trim switches' enable lines, which the decoders hold through one or two PMOS as the sign line sets, away from S.

Each trim switch has its drain at a well's edge and its capacitor just across it, and every unit has its own diffusion. A Metal1 bridge leaves the drain's strip on the side away from the switch's gate and runs down the pad column to the capacitor's gate pad, so a switched node has no track and no lane. Weight 8 carries a Metal1 plate on its drain, toward its capacitor, for the wire that each lower weight carries outside its units (see Wire on the drawn trim capacitors).

The extraction of tile 0 from the run below gives (the same within 0.1 fF in tile 7, at the row's end, apart from its X and Y to VSS, 0.8 fF less, and its QI and QBI, 0.7 fF more):

.. list-table::
   :header-rows: 1

   * - Net pair
     - Wiring capacitance
     - Of which
   * - X, Y
     - 33.8 fF, 34.0 fF
     - to VSS 14.7 fF, 14.9 fF; X to OUTP 4.2 fF, Y to OUTM 4.1 fF
   * - OUTM, OUTP
     - 22.6 fF, 22.5 fF
     - OUTM to QI and OUTP to QBI 0.06 fF each
   * - OMB, OPB
     - 9.0 fF, 9.0 fF
     -
   * - QI, QBI
     - 24.1 fF, 26.2 fF
     - QBI runs on to the Q driver
   * - OFFX
     - 0.87 fF
     - behind the switch that is on; the Y half's dummy stands for it
   * - CX0, CX1, CX2, CX3
     - 0.54 fF, 0.67 fF, 0.95 fF, 2.31 fF
     - the CY nodes the same within 0.01 fF; CX3 with its plate of 0.8 fF

The devices match the schematic's sizes after parallel fingers are merged, and LVS drops the shorted dummies. The input pair's drain junction is 1.14 um2, as in the schematic.

Tile size and area
------------------

The tile is 6.0 um wide, the planned pitch, and 157.5 um high: the offset capacitor's own place across the well's edge and the Y half's dummy added 3.4 um to the 147.5 um of the first drawing, and the two more well crossings that put each trim capacitor beside its switch another 6.5 um. The row, with the straps that join VDD, VSS, SAE and TH at its ends, covers 8002 um2 (``sense_row.area_um2`` of ``signoff run signoff/sense_row.toml --only drc,lvs`` on this branch).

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

On this branch ``signoff run signoff/sense_row.toml --only drc,lvs,faults`` passed DRC with no error, matched in LVS and caught the planted fault ``trim_bank_row`` in LVS, and ``signoff sim signoff/sense_row.toml row --corner CORNER``, once at each corner, gave the figures below. The whole configuration was not run in one ``signoff run``. The row fires the eight amplifiers with 20 mV splits of both signs through 1 kOhm at code 0, in two judged reads after a first read that sets every latch. Then it bisects each amplifier's offset at code 0 with no mismatch, coming from Q low (see Systematic offset of the drawn sense row), and once more with each amplifier at a trim code of its own, from which it takes the trim step (see Wire on the drawn trim capacitors).

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - SAE to Q, slowest
     - Offset, amplifiers 0 to 7
     - Schematic row's offset
     - Trim step, drawn and schematic
     - Largest step over mean, drawn and schematic
   * - tt
     - 0 of 16
     - 1.18 ns
     - +0.25 to +1.75 mV
     - +1.75 mV
     - 1.27 mV, 1.49 mV
     - 1.36, 1.16
   * - ss_hot
     - 0 of 16
     - 1.95 ns
     - +3.25 to +4.75 mV
     - +1.25 mV
     - 1.07 mV, 1.28 mV
     - 1.44, 1.30
   * - ff_hot
     - 0 of 16
     - 1.30 ns
     - +1.25 to +3.25 mV
     - +2.75 mV
     - 2.14 mV, 2.33 mV
     - 1.39, 1.14

No trim step of the drawn row goes backward at any corner. The schematic row's figures come from the same runs with ``--schematic``. Each corner's simulation took 295 to 330 s, of which the two bisections take most, with other work sharing the machine.

Known limits
------------

SAE to Q on the extracted row is 1.6 to 1.7 times the schematic's and misses the plan's 0.7 ns at every corner (see Extracted sense row slow from SAE to Q); the redraw took it from 1.51 to 1.18 ns at tt. At ss_hot the offset lies 2.0 to 3.5 mV above the schematic row's, because the Y half's dummy does not follow the built-in offset's wire over the corners.

Every trim capacitor's node carries 0.54 to 0.95 fF of wire outside its units, and weight 8's 2.31 fF with its plate, against about 0.3 fF of gate for one unit. The drawn trim is monotonic at every corner, but its mean step is below the schematic's (see Wire on the drawn trim capacitors), and the plate is wire where the units are gate, so the two do not follow each other over the corners in the same way.

The schematic starts each SR latch with Q low through an initial condition that the extraction does not keep; in ``signoff sim signoff/arnica.toml power_up --corner tt`` the extracted latches start with Q high and no node near mid-supply. The kit's Magic device generators were not used: the script paints its own stacks, so that every source, drain and gate lands on the shared pad column and tracks.
