Bench and model targets in a fresh clone: no GDS of stage1
==========================================================

What failed
-----------

In a fresh clone ``make bench CORNER=slow TEMP=-20`` stopped on every bench with "layout of stage1: there is no file build/gds/stage1.gds", and ``make model`` stopped the same way. Both passed once ``make gds`` had run, so the failure only showed in a tree without build/.

Cause
-----

signoff/flurx.toml gives stage1 its layout key, so ``signoff sim`` simulates stage1 from its extraction and needs the drawn core. ``make check`` and ``make layout`` depended on gds, but bench and model did not.

Fix
---

bench and model depend on gds, and every target that runs signoff/flurx.toml through ``signoff sim`` now draws the core first (commit cd7d75f). trim and thd-trim run outside signoff on stage1's schematic and need no drawing. tests/test_makefile.py runs ``make -n`` on bench and model in a tree with nothing but the Makefile, with and without a Python that has klayout, and requires layout/stage1.py before the first simulation. Each of the specification's four commands was then run on its own in a fresh clone of commit 6fb02f7, and each ended with exit status 0.
