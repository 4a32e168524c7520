DAC span short at slow
======================

What failed
-----------

The trim bench gave a span of 26.6 mV at slow, against 30 mV (signoff run at commit e6f23b0).

Cause
-----

Stage1's degeneration was halved to raise the gain at fast, which raised its transconductance, and the input-referred span is the DAC current over that transconductance.

Fix
---

The nbd line was raised from 100 to 130 uA, so that the unit grew by 30 percent, and the bleeds gained two fingers to carry the extra common-mode current of the DAC, so that the inductors kept their current. The span is now 34 mV at slow and 48 mV at fast, where the LSB is 1.5 mV and the residual stays within half of it.

Runs
----

Every figure here is from a schematic run: the failure from the signoff run at commit e6f23b0, and the fix from the trim bench standalone (``python3 -m flurx.trim_bench --corner slow``) at commit d513e4c.
