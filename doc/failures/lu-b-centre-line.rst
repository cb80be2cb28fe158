Substrate ties out of reach at the centre line
==============================================

A run of ``layout/check_rules.py`` on the first drawn sense row gave ``lu_b_violations = 16`` and ``wide_metal_violations = 0``. Each of the 16 N+ areas next to the centre line (1.5 um by 7.6 um, eight on each side) has its inner end, from 3.2 um to 3.8 um off the centre line, more than 20 um from every substrate tie.

Cause
-----

The nearest substrate ties are the tie rows at 23.8 um either side of the centre line, and there is no tie between them. The inner ends of the N+ areas are therefore 20.0 um to 20.6 um from a tie. As its deck is written, the PDK's LU.b check flags only N+ areas that lie wholly out of reach, so it does not report these.

Fix
---

A contacted substrate tie strip runs along the centre line of every tile. On the redrawn row ``make rules`` gives ``lu_b_violations = 0`` and ``wide_metal_violations = 0``, and ``make test`` runs the check ahead of the sign-off, so a violation stops CI.
