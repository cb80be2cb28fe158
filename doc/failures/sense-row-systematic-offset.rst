Systematic offset of the drawn sense row
========================================

With the extracted row in the sense-row testbench at ff_hot, all four samples stopped in the measurement: the ramp at code +15 of one or two amplifiers never turned over up to 55 mV. The pre-trim offsets of most amplifiers sat between 14 and 32 mV, all of one sign. The schematic row at the same corner gave offsets of both signs around a few millivolts.

A probe of the row alone at tt with no mismatch, every trim line low and the split swept in 2 mV steps, found every amplifier of the extracted row turning over at +11 mV (amplifier 7, at the row's end, at +17 mV), against +1 mV for the schematic row (the built-in unit on X).

Cause
-----

The extracted capacitances of tile 0 are close in total (X 31.3 fF, Y 30.4 fF, OUTP 20.8 fF, OUTM 20.7 fF) but not in how they couple. X has 13.4 fF to VSS where Y has 8.1 fF to VSS and 5.3 fF to Q, and X couples 4.6 fF to OUTP where Y couples 3.9 fF to OUTM. A difference of 0.7 fF is worth two to three trim units (about 0.3 fF each), and together these give the 11 mV. The row's own testbench forces 20 mV each way, so it did not see an offset of 11 mV.

Fix
---

Not done yet. The Q wire must leave the tile away from Y, and the OUTP and OUTM wires must pass X and Y at equal distances. Until the row is redrawn, the macro, the sense-row testbench and the model simulate the schematic row (the drawn row stays checked by its own configuration), and the part is listed in ``signoff/pending``. The same drawn row also took SAE to Q from 0.72 to 1.51 ns at tt in its own testbench, and the macro's access time at ss_hot from about 2.6 to 3.47 ns.
