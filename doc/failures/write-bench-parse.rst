Write testbench rejected by ngspice
===================================

The first write and timing testbenches stopped before the transient with a parse error in its control section.

Cause
-----

ngspice's control language does not accept ``>`` and ``|`` inside ``let``, because it reads them as redirection and pipe.

Fix
---

Their comparisons use ``gt``, ``lt`` and ``or``.
