Latch-up and wide-metal rules
=============================

The drawn sense row is checked against two rules of the SG13G2 layout rules by the project's own script, ``layout/check_rules.py``, in addition to the PDK's DRC that sign-off runs. The script reads a layout with KLayout, flattens the top cell and measures latch-up rule LU.b (section 7.2) and the wide-metal spacing rules of sections 5.16, 5.17 and 5.25. Every geometric step is a KLayout region operation.

Running the check
-----------------

You need a Python with the ``klayout`` module in ``PYTHON_EXE`` and the row's layout in ``build/layout/sense_row.gds``. Then run::

    make rules

The target runs the script on the top cell ``sense_row`` and stops with an error when either figure is above zero. You can run the script on any layout and top cell yourself::

    $PYTHON_EXE layout/check_rules.py build/layout/sense_row.gds sense_row

It prints its progress and then one line for each figure, for example ``lu_b_violations = 0``. Each violation is listed on standard error with its rule, layer and location in um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Counts
   * - ``lu_b_violations``
     - N+ areas in the substrate with any part farther than 20 um from every substrate tie
   * - ``wide_metal_violations``
     - gaps beside wide metal that are narrower than their rule allows, summed over the layers

The exit status is 0 when both figures were measured, whatever their values. It is 1 when the file is missing or cannot be parsed, when the top cell does not exist, when the top cell holds no shape on any layer that the rules use, or when a rule value is not a whole number of database units. No figure is printed in those cases. A layer that is simply empty (no Metal5 in the row, for example) is measured as having no violation.

Layers
------

The layer numbers are those of the PDK's KLayout layer map.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS
   * - Activ
     - 1/0
   * - Cont
     - 6/0
   * - nSD:block
     - 7/21
   * - pSD
     - 14/0
   * - NWell
     - 31/0
   * - PWell:block
     - 46/21
   * - Metal1 to Metal5
     - 8/0, 10/0, 30/0, 50/0, 67/0
   * - TopMetal2
     - 134/0

LU.b
----

Every part of an N+ area outside a well must lie within 20 um of a substrate tie. The regions are derived as the PDK's DRC derives them. In this PDK, N+ is the default doping of Activ, so N+ is Activ not covered by pSD or nSD:block (the drawn nSD layer plays no part). An N+ area is in the substrate when it lies outside NWell and PWell:block. A substrate tie is Activ under pSD, outside NWell and PWell:block, that carries a contact.

The ties are grown by 20 um with a 128-point circle whose corners lie on the radius, so the reach is never overstated. Each N+ area with any part left outside the grown ties counts as one violation, and the listing gives both the area and the part out of reach.

Note that the PDK's deck flags only N+ areas that lie wholly out of reach and counts a tie without a contact, so a long N+ area with one end in reach passes there and fails here.

Wide-metal spacing
------------------

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Line wider than
     - Parallel run above
     - Least space
   * - M1.e
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - M1.f
     - Metal1
     - 10 um
     - 10 um
     - 0.6 um
   * - Mn.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - Mn.f
     - Metal2 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um

The wide parts of each layer are found by an opening (shrinking by half the width limit and growing back), so a line of exactly the limit drops out. The space from every shape of the same layer to those wide parts is then measured with projection metrics, and only edge pairs whose projected run exceeds the run limit by at least one database unit are kept. A space equal to the least space passes.

Shielding is turned off in this separation check. With shielding on, the gap between two lines that are both wide is hidden because each line shields its own wide part. Every gap is counted once on its layer, because the markers of a layer are merged first. A gap between two wide lines, or one that breaks both the 0.24 um and the 0.6 um rule, is therefore one violation, and its listing names every rule that it breaks.

TM2.bR is a recommended rule in the PDK's deck, which runs it only on request and leaves out inductor areas (IND). This script always checks it and does not exclude IND.

Testing
-------

The tests draw their layouts at test time with ``tests/cases/make_rule_cases.py`` into a temporary folder, so no layout is committed. Run them with ``PYTHON_EXE`` set::

    python3 -m pytest tests/test_check_rules.py

The cases place N+ areas at 15 um and 25 um from a tie, at either side of 20 um on the diagonal, half in reach and inside a well, and lines on each metal on either side of each space, run and width limit, some exactly at the limit. They also mix counts on two layers and on both rules in both orders, and check that a missing file, an empty or garbled or truncated file, a missing top cell, a layout in foreign layers and a grid too coarse for the rules all fail.
