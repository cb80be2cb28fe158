Extracted sense row slow from SAE to Q
======================================

The first sense-row testbench fired SAE for 2 ns, and at ss_hot the extracted row left Q at about 0.4 V where it should have risen, while the schematic settled. The decisions were right but late.

Cause
-----

The drawn row adds about 31 fF of wiring to X and Y, 20 fF to OUTM and OUTP and 22 to 25 fF to QI and QBI, whose latch halves sit on either side of the core. Both the regeneration and the path through the latch to Q slow down.

Fix
---

Not fixed. The testbench now reads with the macro's cycle of 10 ns and SAE high for 3 ns, which is shorter than the macro gives, and its first read sets every latch, because the extracted row carries no initial state. Every decision is right at tt, ss_hot and ff_hot, and the row reports SAE to Q against the plan's 0.7 ns as a stretch row:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Extracted row as first drawn
     - Extracted row, redrawn for offset and trim wire
   * - tt
     - 0.72 ns
     - 1.51 ns
     - 1.18 ns
   * - ss_hot
     - 1.13 ns
     - 2.30 ns
     - 1.95 ns
   * - ff_hot
     - 0.82 ns
     - 1.80 ns
     - 1.30 ns

The schematic figures come from ``signoff sim signoff/sense_row.toml row --corner C --schematic`` and the extracted ones from ``signoff run signoff/sense_row.toml`` (first drawing) and from ``signoff sim signoff/sense_row.toml row --corner C`` on the redrawn row (see *Systematic offset of the drawn sense row* and the note on the trim capacitors' wire). A tile with the latch beside the core, or with less wiring on the output nodes, is the next step. Until then the macro and the sense-row testbenches keep the schematic row.
