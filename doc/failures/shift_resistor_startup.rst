Tail gates slow to start through the shift resistor
===================================================

What failed
-----------

The powerup bench gave 33 to 36 ns of settling at slow, against 20 ns, with the stage2 line and tail nodes settling last.

Cause
-----

The tail gates (about 3.5 pF in stage2) were charged only through XRshift, 12 to 19 kohm, so they rose with an RC of tens of nanoseconds. A bias master at L 0.5 um made it worse, because the larger gate capacitance of the lines coupled pm up to vdd at power-up and every line started late.

Fix
---

XMstart, a PMOS from the line to the tail gate, conducts only while the line stands far above the tail gate, and stage2's diode was doubled so that its shift resistor could be halved. The master stays at L 0.3 um and carries 60 uA, so that pm settles fast. Settling is now 15.6 ns at slow and -20 C, and the start devices carry no current once settled (they are excluded from the saturation margin with that reason).

Runs
----

Every figure here is from a schematic run of powerup at slow, at -20 C and 105 C: the failure on uncommitted cuts between commits 1067345 and e6f23b0, and the fix at commit d513e4c.
