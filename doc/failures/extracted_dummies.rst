Shorted dummies of the extracted core stop the op benches
=========================================================

What failed
-----------

With stage1 extracted, the post script of stage1_op, and of the whole-amplifier op bench, stopped with "under 1 uA and not excluded: n.xstage1.x236.nsg13_lv_nmos, n.xstage1.x280.nsg13_lv_nmos" (``signoff sim signoff/core.toml stage1_op --corner slow`` and ``signoff sim signoff/flurx.toml op``, on the uncommitted first layout).

Cause
-----

LVS drops the two shorted dummies at the ends of the pair row, but the extracted netlist keeps them. Magic writes one device a finger and numbers them in the order it finds them, so the names change with every edit of the layout and no exclusion pattern can name them. Magic also gives one of the dummies the whole vss diffusion of the core as its source (as 221 um2, ps 1.43 mm). That is harmless, because all four terminals of a dummy are on vss.

Fix
---

Both op decks dump vgs as well, and flurx.saturation leaves out a device whose vds and vgs are both under 1 uV, that is, one whose drain, gate and source share a node. The notes of the post script name every device left out that way. A device that is really part of the circuit cannot look like that once LVS has matched, because LVS would have dropped it too and reported the missing device. stage1_op also names its cell with ``* saturation cell: n.xstage1.*``, so its margin fails when a device outside stage1 is not excluded, or when no device of stage1 is left to check.

Runs
----

The failure and the fix are from the commands above. After the fix, stage1_op at slow at commit 170f51e reported 411 devices of n.xstage1.* checked and the two dummies left out, and its extracted figure equalled the schematic's (37.8 mV at 0.75 V input), as it should for a netlist that adds only capacitance. The op bench on the extracted core then stopped on its tail current print, which probed XMtailp by name. It now takes stage1's tails from the supply current less every named consumer.
