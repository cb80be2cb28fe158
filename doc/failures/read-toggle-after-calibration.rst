Untoggled read after the warm reset
===================================

In the clean-clone CI run every corner counted one untoggled read, and so printed no access time: the first read after the warm reset.

Cause
-----

The measurement compared each read with the data of the read before it. Between the two lay the recalibration, whose decisions drive Q, so the outputs held the last calibration decisions and not the last read's data. An output that the search had already left at the new value did not move, and the read was counted as untoggled.

Fix
---

The measurement forgets the previous read across every reset and calibration cycle, as it already did for the first read of the run. The first read after a calibration is still checked for errors. Measured again on the CI run's waveforms, no read was untoggled at any corner, and the access time was 1.62 ns at tt and 2.57 ns at ss_hot.
