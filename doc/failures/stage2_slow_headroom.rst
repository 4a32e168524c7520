Stage2 tails out of saturation at slow
======================================

What failed
-----------

The op bench at slow gives a saturation margin of -88 mV, set by stage2's tails. midp sits at 0.57 V, the stage2 pair needs 0.53 V of gate-source voltage, and the tail node is left at 0.04 V against a vdss of 0.13 V. The tail current falls from 1.95 mA at typical to 0.98 mA at slow, and the gain at slow still reaches 13.0 dB because gm/Id rises to 16.5 /V in the cold (operating points from an op deck at commit 47f2fdc).

Cause
-----

The slow-corner stack of the plan closes with 0 to 40 mV only for a wide, low-density stage2 (see stage2_wide_pair.rst), which is too slow in this kit. A short, dense pair meets the bandwidth and loses the tail headroom.

Fix
---

The plan was revised (well bias vnw, PTAT reference, replica tails), and the row was tried three more times. It stays pending, as the note "Saturation at slow, three attempts" records.

Runs
----

Every figure here is from a schematic run: the fix from op, ac and an op deck at commit 47f2fdc.
