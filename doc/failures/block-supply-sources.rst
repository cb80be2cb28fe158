Zero-volt sources in the supply slowed every run
================================================

To read each block's share of the read current, the core was first given a zero-volt source in series with each block's supply, and the control block one more for its registers. The first 150 ns of the macro testbench at tt then took more than 540 s before it was stopped, against 362 s (8,906 iterations) without the sources, and six cycles of the sense-row testbench took about three times as long as with the control block of the previous commit (106 s, 4,636 iterations). The sense-row runs at tt stopped on the 25-minute time-out. Every run was made with ``ngspice -b`` on a copy of the signoff deck, both variants side by side on the same machine.

Cause
-----

A source between two nodes that are not ground adds a branch row whose diagonal is zero, and the solver's pivoting around it cost far more than the device evaluations.

Fix
---

Each block has a supply pin of its own (``VDD_REG``, ``VDD_DECODER``, ``VDD_ARRAY``, ``VDD_COLUMN`` and ``VDD_SENSE``, with ``VDD`` for the control block). The macro testbench feeds each pin from its own source to ground and the measurement adds them up. Every other testbench ties the pins to its supply.
