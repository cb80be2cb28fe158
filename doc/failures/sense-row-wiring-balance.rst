Unequal wiring on X and Y
=========================

In the first extracted sense row, every amplifier gave the same decision for +20 mV and -20 mV at tt. The extraction put 33.4 fF of wiring on X and 45.7 fF on Y, and 7.4 fF between Y and OUTM against 0.9 fF between X and OUTP.

Cause
-----

The tile was routed in one pass, with each net on the first free track. X and Y, and OUTM and OUTP, ended on different tracks with different neighbours and lengths, and the common-centroid input pair and cross-coupled NMOS could not be mirrored with X and Y exchanged.

Fix
---

One half of the tile is drawn and routed with generic net names, once below the centre line for the X side and once mirrored above it for the Y side. The input pair and the cross-coupled NMOS are interdigitated across the centre line, which keeps that mirror, and the nets that change sides cross over in a band at the centre line through a track between their own, so both nets of a pair run the same length. The extraction now gives 31.3 fF on X and 30.5 fF on Y, and the Metal1 strips end at their own track.
