Dummy fingers counted as devices
================================

In the first LVS of the drawn sense row, the layout held 400 NMOS against 376 in the schematic, three more in every tile after parallel fingers were merged.

Cause
-----

The dummy fingers beside the input pair and the cross-coupled NMOS had their gate on VSS and both diffusions on the node they stand beside (TAIL, X or Y). LVS drops a dummy only when gate, source and drain share one net, so each kind stayed as an off device that the schematic does not hold.

Fix
---

Every dummy ties its gate to the node of its own diffusions, so gate, source and drain are one net. The dummies on X and Y load both sides alike, and LVS matches with them dropped.
