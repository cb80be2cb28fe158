SAE to Q slower than its budget at ss_hot
=========================================

The plan's budget table gives 0.7 ns from SAE to Q at 50 %, with Q loaded by a flip-flop input and 20 fF. A single tile at ss_hot (1.08 V, 125 C) with a split of 20 mV that changes sign every cycle was measured from SAE at the tile to Q, with SAE driven by an inverter pair. The tile before the resizing for offset took 0.84 and 0.98 ns (Q rising and falling), so it missed the budget as well.

Cause
-----

The StrongARM itself resolves in about 0.44 ns (SAE to OUTP or OUTM at 50 %) and about 0.54 ns after the resizing, with the larger cross-coupled NMOS and the 6/1 um load on X and Y. The rest is the output path. Q falls only after OPB sets the NOR latch, QI falls, QBI rises through two series PMOS and the driver turns, four stages in all.

Attempts
--------

Every run is the same single-tile deck at ss_hot (method=gear, reltol=1e-4, largest step 50 ps).

.. list-table::
   :header-rows: 1

   * - Tile
     - SAE to Q, Q rising and falling (ns)
   * - before the resizing
     - 0.84, 0.98
   * - input pair 4/0.75 um, cross-coupled NMOS 2/0.36 um, output path as before
     - 0.89, 1.05
   * - the same with buffers 1.0/0.4 um, latch PMOS 1.2 um and set NMOS 0.6 um
     - 0.83, 0.96
   * - the same with latch PMOS 2 um
     - 0.88, 0.97
   * - input pair 6/0.75 um, cross-coupled NMOS 4/0.5 um, load 6/1 um
     - 0.95, 1.31
   * - the same with the Q driver pulled low straight from OPB
     - 1.00, 1.07
   * - the same with a dummy of that load on OMB (final tile)
     - 1.01, 1.16

Fix
---

The Q driver has a second pull-down gated by OPB, and a series PMOS gated by OPB cuts its pull-up, so Q falls a stage ahead of the latch. A dummy PMOS and NMOS of the same size hang on OMB to keep the buffer loads, and so the Miller kick on OUTM and OUTP, equal. Without the dummy the nominal offset at tt moved from 0.75 to 4.25 mV. The tile still misses 0.7 ns by about 0.45 ns at ss_hot, traded for the offset sigma. The worst access time in the last sign-off run was 2.67 ns against the specification's 4 ns, which leaves room for it. The macro testbench has not yet been run with this tile.
