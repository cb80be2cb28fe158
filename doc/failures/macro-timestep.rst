Time step too small in the macro testbench at ss_hot and ff_hot
===============================================================

After the trim units were widened, the macro testbench stopped at 11.6 ns at ss_hot and ff_hot, at the first sense enable, with a time step of 6e-22 s. A run that also relaxed the shunt conductance stopped at the same place, on the clock driver's inner node.

Cause
-----

The step control could not pass the first decision of the sense row with the default gmin, on a path that the wider trim units had made stiffer. The cause inside the solver was not found.

Fix
---

The testbench sets gmin to 1e-11 S. A 25 ns piece of the ss_hot deck then ran through, as it also did with the trapezoidal method and with the XSPICE truncation tolerance left at its default. The gmin change keeps the Gear method and its step count, so it was chosen. In the CI run that followed, the ss_hot run went through with zero errors, but the ff_hot run still stopped at 10.3 ns. A 30 ns piece of the ff_hot deck passed with the trapezoidal method and with a relative tolerance of 5e-4, and neither has been run in full yet, so the ff_hot rows of the macro are listed as open.
