Wire on the drawn trim capacitors
=================================

In the sense row as redrawn for its systematic offset, every trim capacitor stood in the NMOS band at the tile's end, beyond the well's edge, and its switch in the PMOS band before it. Each switched node (CX0 to CX3, CY0 to CY3) ran from the switch's drain to the capacitor's gate on a Metal2 track and carried 6.5 to 6.9 fF of wire, against about 0.3 fF of gate for one unit. A switch that is on hangs its whole wire on X or Y, so the drawn weights were nowhere near 1, 2, 4 and 8.

Measurement
-----------

The row's testbench now sets each amplifier to a trim code of its own after the bisection at code 0 (-15, -8, -7, -1, +1, +7, +8 and +15 on amplifiers 0 to 7, a positive code with the sign line high) and bisects every split again between -48 and +48 mV in nine runs, to a bracket of 0.19 mV. Each amplifier's offset at its code less its own offset at code 0 is its shift. With the shifts sorted by code and 0 at code 0, each interval between neighbouring codes gives one step. ``row.row_trim_step_mv`` is the mean step from -15 to +15, ``row.row_step_ratio`` the largest step over the mean, and ``row.row_trim_nonmonotonic`` counts the steps that go against the mean. The spec rows ``row_trim_monotonic`` (no such step) and ``row_trim_step_uniform`` (at most 2, the bound of the schematic trim testbench's own row) hold them, and ``row_trim_reach`` fails a bracket that stays at an end of its search. The trim runs add about 2.5 CPU minutes to each corner.

The row as redrawn for its offset gave, at tt (``signoff sim signoff/sense_row.toml row --corner tt`` on a copy of the configuration with that layout):

.. list-table::
   :header-rows: 1

   * - Code
     - -15
     - -8
     - -7
     - -1
     - +1
     - +7
     - +8
     - +15
   * - Shift, mV, schematic row
     - -22.47
     - -11.97
     - -11.03
     - -1.66
     - +1.72
     - +10.72
     - +11.84
     - +22.16
   * - Shift, mV, row as redrawn for its offset
     - -33.03
     - -11.47
     - -27.03
     - -8.97
     - +8.66
     - +26.16
     - +10.09
     - +31.59
   * - Shift, mV, row as drawn now
     - -18.97
     - -10.16
     - -9.03
     - -1.66
     - +1.72
     - +9.09
     - +10.28
     - +19.03

Weight 1 moved the offset by 9 mV, where the schematic moves it by 1.7 mV, and code 8 fell 16 mV back from code 7 (mean step 2.15 mV, largest step 4.16 times the mean, two steps backward).

Cause
-----

The wire, not the units, set the weights. The track of each switched node ran from the PMOS band past the other switches, the built-in offset and the substrate tie to the capacitors, and the weights' tracks ran side by side (CX3 to CX2 2.6 fF, CX3 to X 1.7 fF).

Once the wire was short, a second fault showed. The enable line of weight 8 ran on the track beside S's track (X in the X half) for most of the tile and coupled 6.1 fF to it. The NAND that drives it holds it through two PMOS with the sign line low and through one with the sign line high, so the line moved with X during a decision by a different amount on the two sides of the sign. A code of +0 (sign line high, no weight on) moved the offset by -1.5 to -1.9 mV from code 0, against -0.3 mV for -0 (a probe of the row alone at tt with those codes, seven halvings at code 0 and nine at the code). Every positive code lost that much, and +1 moved the offset by -0.2 mV.

Fix
---

Each trim switch now has its drain at a well's edge and its capacitor just across it. A Metal1 bridge leaves the drain's strip on the side away from the switch's gate and runs down the pad column to the capacitor's gate pad, with no track and no lane. The switches and capacitors alternate across the wells in pairs (weight 1 in the decoders' well, weights 2 and 4 in the next, weight 8 in the third, then the built-in offset's switch as before), and weight 8 is one stack of eight diffusions with its capacitor as wide. A VSS wire on the track beside S, from the first trim switch to the built-in offset, keeps the enable lines off S's track and is tied to every VSS rail that it crosses.

What is left on each node is the drain's strip, the bridge and the capacitor's gate pad and poly, about 0.4 fF for a weight of any size and 0.14 fF more for each unit. Code 8 then still lay 0.3 mV below code 7 (attempt B below). Weight 8 therefore carries a Metal1 plate 1.04 um high on its drain, toward its capacitor, that adds 0.8 fF. The two halves of the X and Y banks stay mirror images. The tile is 6.5 um taller, 157.5 um.

Each attempt is the whole row, extracted and simulated at tt:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Offsets at code 0
     - Shifts at +1, +7, +8, +15
     - Shifts at -1, -7, -8, -15
     - Mean step, largest over mean, steps back
   * - before
     - the row as redrawn for its offset
     - +0.25 to +1.75 mV
     - +8.66, +26.16, +10.09, +31.59
     - -8.97, -27.03, -11.47, -33.03
     - 2.15 mV, 4.16, 2
   * - A
     - each capacitor beside its switch, local links
     - +1.25 to +2.25 mV
     - -0.22, +7.16, +9.03, +17.78
     - -1.41, -9.47, -10.78, -19.09
     - 1.23 mV, 1.53, 1
   * - B
     - A and the VSS wire beside S
     - +0.25 to +1.75 mV
     - +1.72, +9.09, +8.78, +17.53
     - -1.66, -9.03, -8.84, -17.66
     - 1.17 mV, 1.47, 2
   * - C
     - weight 8 in two halves of four, each with its own link, joined by a Metal2 track
     - not simulated
     -
     -
     - CX3 3.18 fF, and the join ran beside QP in the Y half (CY3 to QP 0.64 fF)
   * - D
     - B and the plate on weight 8 (kept)
     - +0.25 to +1.75 mV
     - +1.72, +9.09, +10.28, +19.03
     - -1.66, -9.03, -10.16, -18.97
     - 1.27 mV, 1.36, 0

The extracted wire of each switched node, in fF (tile 0; tile 7 within 0.01 fF of it, and every CY node within 0.01 fF of its CX node):

.. list-table::
   :header-rows: 1

   * - Node
     - CX0, CY0
     - CX1, CY1
     - CX2, CY2
     - CX3, CY3
     - CXH, CYH
     - OFFX, OFFY
   * - before
     - 6.50
     - 6.66
     - 6.85
     - 6.70
     - 0.12
     - 1.00
   * - A
     - 0.54
     - 0.67
     - 0.95
     - 1.50
     - 0.12
     - 0.78
   * - D
     - 0.54
     - 0.67
     - 0.95
     - 2.31
     - 0.12
     - 0.87

CXH is the half-step switch's drain alone, with no capacitor, so about 0.12 fF is the least that a drain strip carries. A node well under 0.1 fF would need the capacitor's gate on the switch's own diffusion, which the kit's NMOS gate capacitor across an N-well edge does not allow. The VSS wire moved OFFX from 0.78 to 0.87 fF and X from 33.6 to 33.8 fF, and the offsets at code 0 are again those of the row before the change.

The row as drawn now gives (``signoff sim signoff/sense_row.toml row --corner CORNER``, and with ``--schematic`` for the schematic row):

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step, drawn
     - Largest over mean, drawn
     - Steps back, drawn
     - Mean step, schematic
     - Largest over mean, schematic
   * - tt
     - 1.27 mV
     - 1.36
     - 0
     - 1.49 mV
     - 1.16
   * - ss_hot
     - 1.07 mV
     - 1.44
     - 0
     - 1.28 mV
     - 1.30
   * - ff_hot
     - 2.14 mV
     - 1.39
     - 0
     - 2.33 mV
     - 1.14

The drawn steps are 8 to 16 % below the schematic's, because X and Y carry 34 fF of wire that the schematic does not. The offsets at code 0 are those of the row before the change at every corner (+0.25 to +1.75 mV at tt, +3.25 to +4.75 mV at ss_hot, +1.25 to +3.25 mV at ff_hot). Each corner's simulation took 295 to 330 s, against 143 to 156 s before the trim runs, with other work sharing the machine.

Not done
--------

- The carries into weights 2 and 4 (codes 1 to 2 and 3 to 4) are not measured. An estimate from the extracted wire, with the effective unit of about 0.42 fF that the shifts at codes 1 and 15 give at tt, puts the step from 3 to 4 at about a quarter of the mean step and the one from 1 to 2 at three quarters, both the right way.
- The plate is wire, and the units are gate, so the two do not follow each other over the corners in the same way.
