Sense amplifier repeating its last decision
===========================================

In the first single-tile runs at tt, the amplifier repeated its previous decision even with a 40 mV split at its inputs.

Cause
-----

The NAND latch that held Q loaded OUTP and OUTM with a capacitance that depended on the stored state, so the side that had won the last decision was always lighter.

Fix
---

Each output drives a small inverter, and the inverters set a NOR latch, so the load on OUTP and OUTM no longer depends on Q.
