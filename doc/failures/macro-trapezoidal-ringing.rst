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
