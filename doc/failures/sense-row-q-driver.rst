Q driver in both halves
=======================

To shorten the latch and Q nodes, the Y side's Q driver (MQP with MQPS, MQN with MQNS) was drawn in both halves of the mirrored tile, with shorted dummies in the X half. At ss_hot SAE to Q fell from 2.29 to 2.25 ns in the two-read testbench of the time, but at ff_hot four to eight of the sixteen decisions at 20 mV came out wrong.

Cause
-----

At ff_hot OUTM and OUTP fall together to about 0.5 V before they part, so OMB and OPB both rise and both latch halves switch while the amplifier is still deciding. The driver's nets are static in the X half and switch in the Y half, and their tracks coupled about 2 fF more into Y than into X (Y to QBI 2.27 fF against X to QI 0.21 fF). Keeping them to the far tracks evened that coupling, but the decisions stayed wrong, and the cause was not found in the time.

Fix
---

The Q driver went back beyond the Y end, where the extracted row decides every read right at all three corners. SAE to Q stays slower than on the schematic (see Extracted sense row slow from SAE to Q).
