Own layout checks
=================

Two of the kit's rules are measured by our own scripts as well, beside signoff's DRC: LU.b, the distance from N+ to a substrate tie, and the spacings beside wide metal. signoff only says whether a rule is broken. These scripts print how close each cell comes, and where, so that a generator that drifts towards a limit is seen before it crosses it. ``python -m lonbar.rules CONFIG...`` measures every cell that the configurations list, reading the built GDS with klayout.db. It takes the layer numbers from the kit's layer table and the rule values from the kit's KLayout rule table (``drc_rules``), so a value is never typed twice. ``make own-checks`` runs it on ``signoff/amux4.toml`` and ``signoff/prims.toml`` in ``make test`` and CI, and ``make sizes`` runs it on the other sizes of ``tests/cases/sizes.toml``.

LU.b
----

The areas follow the kit's deck. N+ is Activ outside pSD and nSD.block, and a substrate tie is Activ under pSD, both outside NWell and PWell.block. The worst distance is the smallest radius of a disk that, swept over every tie, takes in all of the cell's N+. It is found by bisection to 1 nm, with the disk drawn as an inscribed polygon of 512 points (at most 0.4 nm short at 20 um). The place printed is the centre of the piece of N+ that is still outside at 1 nm less. The check fails above 20 um. It also fails when a cell has N+ outside an N-well and no tie, or has no Activ or pSD layer at all.

Wide-metal spacing
------------------

A line is wide where it survives sizing down and up again by half the rule's width, as in the kit's deck, so a line exactly as wide as the rule's width is not wide. Each rule is a separation check from every shape on the layer to its wide part, counting pairs whose parallel run passes the rule's run by one database unit. The margin is the closest such pair's space minus the rule's space, looked for out to twice the rule's space. A rule with no pair in that window prints as none and passes. TopMetal2 inside IND is left out of TM2.bR, as in the deck. A GDS without Metal1 fails.

.. list-table:: Rules measured
   :header-rows: 1

   * - rule
     - layers
     - wider than
     - parallel run above
     - space
   * - M1.e
     - Metal1
     - 0.30 um
     - 1.00 um
     - 0.22 um
   * - M1.f
     - Metal1
     - 10.00 um
     - 10.00 um
     - 0.60 um
   * - Mn.e
     - Metal2 to Metal5
     - 0.39 um
     - 1.00 um
     - 0.24 um
   * - Mn.f
     - Metal2 to Metal5
     - 10.00 um
     - 10.00 um
     - 0.60 um
   * - TM2.bR
     - TopMetal2
     - 5.00 um
     - 50.00 um
     - 5.00 um

The kit's deck gives M1.e a parallel run of 1.00 um like Mn.e, and the check takes it from there. M1.f and Mn.f are measured on every metal from Metal1 to Metal5.

Figures of the listed cells
---------------------------

Run of ``python -m lonbar.rules signoff/amux4.toml signoff/prims.toml`` at commit 96f8435. Places are in um in the cell's own coordinates. Every other rule of every cell has no pair within its window.

.. list-table::
   :header-rows: 1

   * - cell
     - LU.b worst
     - place
     - closest wide-metal margin
     - place
   * - tgate
     - 5.500 um
     - (8.670, 5.899)
     - M2.e +0.020 um
     - (8.867, 1.870)
   * - cap_ratio45
     - no N+
     -
     - none
     -
   * - tchannel
     - 5.500 um
     - (17.895, 20.634)
     - M2.e +0.020 um, M3.e +0.110 um
     - (50.397, 16.605), (3.815, 6.992)
   * - nonoverlap
     - 2.500 um
     - (1.040, 7.594)
     - none
     -
   * - apad
     - 1.530 um
     - (30.000, 4.940)
     - none
     -
   * - select
     - 2.500 um
     - (1.040, 9.394)
     - none
     -
   * - vcm_ref
     - no N+
     -
     - none
     -
   * - cap_ratio3
     - no N+
     -
     - none
     -

Every cell passes, and none was changed for these checks. The M2.e margin of tgate and tchannel is the 0.26 um space between a terminal bus (0.6 um wide) and the gate line beside it.

The 31 cells of ``tests/cases/sizes.toml`` all pass as well (same commit, on the GDS of a CI build). The farthest N+ there is 11.500 um, in tgate_wide, because a tgate has its substrate tie below the nmos row only and the distance grows with the finger width (finger plus 1.50 um). ``prims.tgate`` therefore refuses an nmos finger wider than 18.50 um, which ``tests/test_tgate.py`` holds at 20.000 um on a drawn 18.5 um finger.

Tests
-----

``tests/cases/own_checks.py`` draws the cases and ``tests/test_own_checks.py`` measures them:

- N+ at 19.995 um and 20.005 um from a tie, which pass and fail;
- two N+ areas at 12 um and 15 um on either side of one tie, in both orders, where the farther one is the worst;
- N+ diagonal to a tie, from (5, 5) to (9, 8) beside a tie from (0, 0) to (1, 1), which reads 10.630 um against the hand figure sqrt(8^2 + 7^2);
- N+ inside an N-well, which is not counted, and N+ with no tie or no pSD layer, which fail;
- spaces of 0.215 and 0.225 um beside a 0.305 um Metal1 line, 0.235 and 0.245 um beside a wide Metal2 and Metal5 line, 0.595 and 0.605 um beside a 10.005 um Metal3 line and 4.995 and 5.005 um beside a 5.005 um TopMetal2 line;
- runs of 0.995 and 1.005 um, widths of 0.390 and 0.395 um, and the 10 um and 50 um corners of width and run;
- lines 0.25 um and 0.30 um from one bus on either side, in both orders, where the nearer one is the worst;
- a 0.30 um space beside a 0.5 um bus over 3 um, which reads +0.060 um at (1.5, 0.65) against the drawing;
- a missing GDS, a text file, a garbled GDS, a GDS without Metal1, a rule missing from the kit's table and a layer missing from the kit's layer table, which all fail;
- every listed cell measured by the command as ``make own-checks`` runs it.
