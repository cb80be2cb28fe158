Trim outputs late at the slow corner
====================================

The first flow run of the controller missed setup at the slow corner by 0.56 ns, on 41 endpoints, all of them TRIM and READY outputs. Their output delay was then 4.0 ns before the rising edge of CLK, the whole 4 ns settling budget with no credit for the SAE delay.

Cause
-----

The codes are launched by the search registers behind the clock gate. From the falling edge of CLK at the port, the clock passes two root buffers, the clock inverter, the gate and two levels of the gated tree, which took 0.89 ns at the slow corner, and the register and output buffer added 0.47 ns. The 1.36 ns left 0.8 ns of the half period minus the 0.2 ns uncertainty unmet.

Fix
---

SAE rises at least 0.56 ns after CLK at every corner (timing testbench, ff_hot, schematic), so the codes only need to settle 4 ns before CLK rise plus 0.5 ns. The output delay is 3.5 ns, which left the slack at -0.05 ns. A clock tree of ``sg13g2_buf_8`` only, in place of the ``sg13g2_buf_4`` that the tree builder chose, shortened the clock path by about 80 ps, and the slack at the slow corner is now 4 ps. The 5 % derate, the 10 ns period and the 0.2 ns uncertainty are unchanged.

Later run
---------

Since CLK lost its own clock tree (``doc/failures/controller-read-current.rst``), the clock path to the search registers is about 0.2 ns shorter, and the flow run of 4c4d69b gave 0.146 ns of setup slack at the slow corner (0.188 ns on the TRIM outputs), so this margin is no longer the thinnest one.
