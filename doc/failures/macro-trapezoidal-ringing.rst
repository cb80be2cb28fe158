Trapezoidal ringing in the macro testbench
==========================================

Two faults of the macro testbench came from the trapezoidal method that its deck had set.

The standby current at tt printed -0.46 uA in the clean-clone CI run of a4e8122. The core supply current over the stopped-clock window of that run changes sign at every time point, between -76.7 and +76.6 uA at tt and between -59 and +73 uA at ff_hot, one point every nanosecond (the largest step). The standby figure was the mean of that oscillation, so no standby figure of that run is a usable current.

The macro run with mismatch on every device at ss_hot, sample 2 (``make macro-mismatch``), stopped at 22.4 ns with a time step of 1.25e-21 s, in the second reset cycle. The deck alone, cut to 30 ns, stopped at the same time. The same piece with the Gear method ran through, and so did the first 60 ns of the nominal deck at ff_hot with Gear.

Cause
-----

The trapezoidal method has no damping, so a stiff node that is stepped at the largest step rings from one point to the next. The supply current through the core's capacitance shows it at once, and with mismatch one such node stalled the step control.

Fix
---

The macro deck uses the Gear method. Gear had been replaced by trapezoidal integration when the ff_hot run stopped at its first sense enable, before the power-up state of every cell and latch was set (see *Metastable power-up state*), and with that state set Gear runs through the same window.

The macro testbench with Gear was run once at every corner with ``signoff sim signoff/arnica.toml macro --corner tt,ss_hot,ff_hot,sf_cold,fs_hot -j 5`` on commit 2695fe3. Every corner read 0 errors and calibrated in 8 cycles. Against the trapezoidal runs of the clean-clone CI run of a4e8122, the figures moved as follows:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
     - sf_cold
     - fs_hot
   * - Access (ns), trapezoidal
     - 1.62
     - 2.58
     - 1.31
     - 1.98
     - 2.14
   * - Access (ns), Gear
     - 1.56
     - 2.51
     - 1.27
     - 1.92
     - 2.05
   * - Least split on the amplifier inputs (mV), trapezoidal
     - 47.4
     - 42.5
     - 40.8
     - 45.1
     - 38.8
   * - Least split on the amplifier inputs (mV), Gear
     - 58.6
     - 46.9
     - 42.3
     - 46.4
     - 53.1
   * - Standby current (uA), trapezoidal
     - -0.46
     - 0.13
     - 7.01
     - 0.06
     - 1.14
   * - Standby current (uA), Gear
     - 0.11
     - 0.19
     - 6.70
     - 0.04
     - 1.16
   * - Iterations, Gear
     - 118,212
     - 114,015
     - 116,994
     - 119,936
     - 110,925
   * - Analysis time (s), Gear
     - 3,287
     - 3,128
     - 3,202
     - 3,279
     - 2,965

The Gear runs took 111,000 to 120,000 iterations against about 89,000 for the trapezoidal runs, and 50 to 55 CPU minutes a corner while up to 12 simulations shared 8 cores. The splits on the amplifier inputs rose by 1.3 to 14.3 mV, which shows how much the least split at SAE depends on the integration of the kickback as SAE rises. No run at a tighter tolerance was made to say which method is closer.
