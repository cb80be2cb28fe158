Systematic offset of the drawn sense row
========================================

With the extracted row in the sense-row testbench at ff_hot, all four samples stopped in the measurement: the ramp at code +15 of one or two amplifiers never turned over up to 55 mV. The pre-trim offsets of most amplifiers sat between 14 and 32 mV, all of one sign. The schematic row at the same corner gave offsets of both signs around a few millivolts.

A probe of the row alone at tt with no mismatch, every trim line low and the split swept in 2 mV steps, found every amplifier of the extracted row turning over at +11 mV (amplifier 7, at the row's end, at +17 mV), against +1 mV for the schematic row (the built-in unit on X).

Measurement
-----------

The row's own testbench now measures each amplifier's offset at code 0 with no mismatch. After its decisions, ``benches/row.sp`` bisects the split (INP minus INN) of all eight amplifiers at once between -32 and +32 mV, in seven runs of two reads: the first read sets Q low with INN ahead by 50 mV, the second one is judged at the split under test. The offset is the middle of the last bracket, 0.5 mV wide, and positive when INP must lead. ``row.row_offset_max_mv`` is the largest magnitude over the eight amplifiers, and the spec row ``row_offset`` of ``signoff/sense_row.toml`` holds it to 5 mV on the extracted row at every corner. The bisection added about 2 CPU minutes to each corner, and the trim-step bisections (see the note on the trim capacitors' wire) about 2.5 more.

The schematic row gives +1.75 mV for every amplifier at tt, +1.25 mV at ss_hot and +2.75 mV at ff_hot (``signoff sim`` with ``--schematic``). The row as drawn before the fix gave, at tt:

.. list-table::
   :header-rows: 1

   * - Amplifier
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Offset, mV
     - +13.75
     - +13.75
     - +13.75
     - +14.25
     - +13.25
     - +13.25
     - +13.75
     - +14.25

These are probably higher than the probe's +11 mV because the bisection always comes from Q low, and the drawn row remembered its last decision (see below).

Cause
-----

The extracted capacitances of tile 0 are close in total (X 31.3 fF, Y 30.4 fF, OUTP 20.8 fF, OUTM 20.7 fF) but not in how they couple. X has 13.4 fF to VSS where Y has 8.1 fF to VSS and 5.3 fF to Q, and X couples 4.6 fF to OUTP where Y couples 3.9 fF to OUTM. A difference of 0.7 fF is worth two to three trim units (about 0.3 fF each). The row's own testbench forces 20 mV each way, so it did not see an offset of 11 mV.

Taking capacitances out of one extracted netlist and bisecting again (tt, attempt B below) sorted the rest. With no wiring capacitance at all the row gave +0.75 to +1.75 mV, so the devices match. With every coupling capacitance moved to ground it gave +6.25 to +7.25 mV, and with the capacitances of the built-in offset's node OFFX (and OFFY) removed, +4.25 to +5.25 mV:

- the built-in offset's node carried 3.16 fF of wire. Its switch is on, so the wire loads X, and the one unit of the schematic (about 0.3 fF) became ten. This alone was about 4.5 mV.
- the outputs faced the latch node of the other side across an empty track (OUTP to QBI and OUTM to QI 1.16 fF each). The latch holds the last decision, so the row remembered it: from Q high the same row turned over 2 mV lower than from Q low.
- the crossings at the centre line kept X beside OUTP for 3.9 um and Y beside OUTM for 1 um, and the Q wire ran beside Y in the Y half where VSS runs beside X in the X half.

Fix
---

Each attempt is the whole row, extracted and bisected at tt (offsets of amplifiers 0 to 7, in mV).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Offsets
     - SAE to Q
   * - before
     - the row as drawn
     - +13.25 to +14.25
     - 1.51 ns
   * - A
     - the Q driver's two tracks (Q and QP in the Y half, VSS and VDD in the X half) pinned away from S's track, to the latch's side; each pair's crossing rows placed so that both nets run the same length beside the next pair (X beside OUTP and Y beside OUTM 1.9 um each)
     - +8.25 to +9.25
     - 1.40 ns
   * - B
     - the Q driver's tracks moved among the trim lines instead, which took 4 fF off QI and QBI
     - +8.75 to +9.75
     - 1.38 ns
   * - C
     - the built-in offset's switch turned so that OFF faces the capacitors, and OFF put on S's track below S: 1.59 fF on OFFX
     - +6.25 to +7.25 (+4.25 to +5.25 from Q high)
     - 1.30 ns
   * - D
     - the built-in offset's capacitor moved across the well's edge from its switch, ahead of the substrate tie: 1.00 fF on OFFX, tile 1.2 um taller
     - +5.25 to +6.25
     - 1.28 ns
   * - E
     - a VSS wire on the TAIL track between OTHER and QB, tied to the VSS rail in its span: OUTP to QBI 0.06 fF
     - +4.25 to +5.25 (+4.25 to +4.75 from Q high)
     - 1.22 ns
   * - F
     - a shorted dummy NMOS 1.0 um wide on Y in the Y half (on VSS in the X half), to stand for the built-in offset's wire on X
     - -1.25 to -0.25
     - 1.16 ns
   * - G
     - the dummy 2.0 um wide
     - -5.75 to -4.25
     - 1.14 ns
   * - H
     - the dummy 0.5 um wide (kept; attempt J, 0.4 um, gave +0.75 to +2.25)
     - +0.25 to +1.75
     - 1.18 ns
   * - I
     - the dummy 0.6 um wide
     - +0.25 to +1.25
     - 1.18 ns

The drawn row keeps A to E with the dummy of H. The built-in offset's wire cannot be shorter than the well's edge that it crosses, so the Y half carries a shorted dummy of about the same capacitance, and the built-in offset stays the one unit of the schematic. LVS drops the dummy, as it drops the others.

The extracted capacitances, in fF (attempt H):

.. list-table::
   :header-rows: 1

   * - Tile
     - X
     - Y
     - OUTP
     - OUTM
     - X to OUTP, Y to OUTM
     - X to VSS, Y to VSS
   * - 0, before
     - 31.27
     - 30.43
     - 20.83
     - 20.70
     - 4.58, 3.92
     - 13.40, 8.08 (and Y to Q 5.32)
   * - 0, after
     - 31.62
     - 31.79
     - 22.53
     - 22.57
     - 4.23, 4.12
     - 9.41, 9.59
   * - 7, before
     - 31.34
     - 30.51
     - 20.85
     - 20.72
     - 4.58, 3.92
     - 12.81, 7.41 (and Y to Q 5.32)
   * - 7, after
     - 31.70
     - 31.87
     - 22.55
     - 22.60
     - 4.23, 4.12
     - 8.80, 8.89

Y now carries 0.17 fF more wire than X, and the dummy's junction on top, against X's 1.00 fF on OFFX behind its switch. Tile 7 differs from the others only by its neighbour: like tiles 1 to 6, its X and Y couple 0.6 fF to the QI and QBI of the tile on their left, and tile 0 has none, yet the eight offsets lie within 1.5 mV of one another.

``signoff run signoff/sense_row.toml`` on this branch (DRC, LVS and the planted fault passed) gives, on the extracted row:

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifiers 0 to 7, mV
     - Schematic, mV
     - SAE to Q, before and after
   * - tt
     - +1.25, +1.25, +1.25, +1.75, +0.25, +0.75, +1.25, +0.75
     - +1.75
     - 1.51 ns, 1.18 ns
   * - ss_hot
     - +4.25, +4.25, +4.25, +4.75, +3.25, +3.75, +4.25, +3.75
     - +1.25
     - 2.30 ns, 1.95 ns
   * - ff_hot
     - +2.25, +2.75, +2.75, +3.25, +1.25, +2.25, +2.75, +1.75
     - +2.75
     - 1.80 ns, 1.29 ns

At tt and ff_hot every amplifier lies within 1.5 mV of the schematic row. At ss_hot the row lies 2.0 to 3.5 mV above it: the dummy's junction does not follow the wire that it stands for over the corners, and by the slope at tt (about 3.7 mV for each um of dummy) a dummy wide enough for ss_hot would take tt about 3 mV below the schematic. The spec row ``row_offset`` holds the largest magnitude to 5 mV, the schematic's own +2.75 mV at ff_hot and about 2 mV more; the row as first drawn gave 14.25 mV at tt.

Not done
--------

- The offset at ss_hot, 3.5 mV above the schematic at worst. A wire on Y in place of the dummy would follow the corners, but no track was free beside Y's own in the Y half.
- ``signoff/arnica.toml`` still simulates the schematic row, and ``sense_row_extracted`` stays in ``signoff/pending``. Every trim capacitor's node carried 6.5 to 6.9 fF of wire to its switch, against about 0.3 fF for one unit, so the drawn trim weights were not 1, 2, 4 and 8 (see Wire on the drawn trim capacitors).
