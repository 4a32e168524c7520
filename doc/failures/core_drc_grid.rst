Core layout: cuts off the grid and Via1 past the end of a track
===============================================================

What failed
-----------

The first GDS from layout/stage1.py failed the kit's KLayout deck with 652 Metal1, 1304 Via1, 272 Via2, 22 Metal2 and 8 Metal3 shapes off the 5 nm drawing grid, and 61 errors of M2.c1 (Metal2 endcap enclosure of Via1). Later, with a trial netlist whose replica tail had 12 fingers, one Via1 failed V1.a (width 0.19 um).

Cause
-----

Via arrays were centred in the overlap of their two metals, and rows were centred on the core's axis, so many edges fell on 2.5 nm. Each Metal2 track ended at the edge of the last strip that it collected, but a Via1 (0.19 um) is wider than a strip (0.16 um), so the cut overhung the end of the track. The tail gate channel takes stubs from the rows on both of its sides, and there a stub of the replica tail and one of the diode overlapped by part of their width, so their cuts merged into one cut that was not square.

Fix
---

Every coordinate is put on the 5 nm grid, and the offsets that centre a via array are rounded down, so that an enclosure can only grow. A track runs 0.3 um past the centre of each strip on it. A stub onto a track that already has one either takes the same x or keeps 0.65 um away from it.

Runs
----

The grid and endcap errors are from ``signoff run signoff/core.toml --only drc`` on the uncommitted first draft of the script. The V1.a error is from the same command on a trial copy of cells/stage1.spice (pair 192 um in 48 fingers, tails 500 um in 100, replica tail 60 um in 12), which was not kept. The fixed script passes DRC and LVS with the committed sizes and with both trial copies.
