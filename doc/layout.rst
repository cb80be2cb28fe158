Sense row layout
================

The sense row is eight sense-amplifier tiles placed side by side at the column pitch of 6.0 um, which is two bitcell columns at the planned 3.0 um bitcell pitch. The tile holds the StrongARM latch, both trim banks with their decoders, the built-in offset, the output buffers, the SR latch and the Q driver. ``layout/sense_row.tcl`` draws it with the kit's Magic technology and writes ``build/layout/sense_row.mag`` and ``build/layout/sense_row.gds``. The GDS top cell is ``sense_row``, and it holds eight instances of the tile cell ``sense_amp``.

.. image:: sense_row.png
   :width: 30 %

``layout/plot_row.py`` makes the picture from the GDS (run it with ``$PYTHON_EXE``).

Building and checking
---------------------

You build the layout with ``make layout``, which runs the script in Magic in batch. The script stops with a message when a net finds no free track, so a change that does not fit never writes a GDS. ``signoff run signoff/sense_row.toml`` then runs DRC with the kit's KLayout deck, LVS against ``build/netlist/sense_row.spice``, capacitance extraction and the row's testbench at tt, ss_hot and ff_hot, and plants the layout fault. ``signoff extract signoff/sense_row.toml`` gives the extracted netlist alone in a few seconds. The extracted row carries a systematic offset of about 11 mV that the schematic does not (see Systematic offset of the drawn sense row), so ``signoff/arnica.toml`` keeps the schematic row for the macro, calibration, power-up and model testbenches until the row is redrawn.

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
     - latch half, the Q driver's pull-down or its dummy, the trim decoders' NMOS
   * - PMOS
     - the trim decoders' PMOS, the trim switches and the offset switch
   * - NMOS, at the tile's end
     - the trim capacitors

The Q driver's output devices (MQP and MQN) and the sign inverter stand beyond the Y end of the tile.

Matching
--------

One half is drawn and routed with generic net names, once below the centre line for the X side and once mirrored above it for the Y side. The trim banks, their decoders, the resets, the buffers and the PMOS pair are therefore mirror images with the same wiring. The input pair and the cross-coupled NMOS are interdigitated across the centre line (INP, INN, INP, INN in pairs of fingers from bottom to top), with dummy fingers of the same length at both ends of every stack. A dummy ties its gate, source and drain to one node. The nets that change sides (X and Y, OUTM and OUTP, QI and QBI, INP and INN) cross over in a band at the centre line through a track between their own, so both nets of a pair run the same length. The trim units each have their own diffusion.

The extraction from the run below gives:

.. list-table::
   :header-rows: 1

   * - Net pair
     - Wiring capacitance
   * - X, Y
     - 31.3 fF, 30.5 fF
   * - OUTM, OUTP
     - 20.7 fF, 20.9 fF
   * - OMB, OPB
     - 7.9 fF, 7.9 fF
   * - CX3, CY3
     - 7.1 fF, 7.1 fF

The devices match the schematic's sizes after parallel fingers are merged. The input pair's drain junction is 1.14 um2, as in the schematic.

Tile size and area
------------------

The tile is 6.0 um wide, the planned pitch, and 147.5 um high. The row, with the straps that join VDD, VSS, SAE and TH at its ends, covers 7497.1 um2 (``sense_row.area_um2`` of ``signoff run signoff/sense_row.toml`` on this branch, the run below).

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

``signoff run signoff/sense_row.toml`` passed DRC with no error, matched in LVS, and caught the planted fault ``trim_bank_row`` in LVS. The row fires the eight amplifiers with 20 mV splits of both signs through 1 kOhm at code 0, in two judged reads after a first read that sets every latch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - SAE to Q, slowest
   * - tt
     - 0 of 16
     - 1.51 ns
   * - ss_hot
     - 0 of 16
     - 2.30 ns
   * - ff_hot
     - 0 of 16
     - 1.80 ns

Each corner's simulation took 28 to 33 s, and the whole run 1 min 43 s of user CPU time, with other work sharing the machine.

Known limits
------------

SAE to Q on the extracted row is about twice the schematic's and misses the plan's 0.7 ns at every corner (see Extracted sense row slow from SAE to Q). The schematic starts each SR latch with Q low through an initial condition that the extraction does not keep; in ``signoff sim signoff/arnica.toml power_up --corner tt`` the extracted latches start with Q high and no node near mid-supply. The kit's Magic device generators were not used: the script paints its own stacks, so that every source, drain and gate lands on the shared pad column and tracks.
