Replica pair in triode at fast
==============================

What failed
-----------

With the replica's drain tied straight to the tail gate, the stage2 tails carried 15 percent more than their typical value at fast, scaled by the reference. A first shift of about 0.25 V still left the stage2 replica pair 74 mV below its vdss at fast in the op bench.

Cause
-----

At fast the tail gate sits near 0.28 V while the tail node sits near 0.43 V, so a replica pair whose drain is the tail gate cannot stay saturated. Its source then falls below the real tail node, the replica tail sees less drain voltage than the real tails, and the halo devices of the kit follow their drain voltage at any length (an L 1 um NMOS changes by 27 percent between 0.15 and 0.45 V of vds at fast in a scratch sweep).

Fix
---

The line current enters the replica's drain (nb1, nb2), and XRshift drops it to the tail gate, carrying the current of a small diode on the tail gate. The shift is about 0.25 V in stage1 and 0.38 V in stage2 at typical, and it grows with the reference towards hot. The smallest margin at fast is then 18 mV (op bench), and the tails stay within 9 percent of typical at fast. At slow, where the stage2 tails are out of saturation, they carry 14 percent less than typical, because the replica tail and the real tails sit in the steep part of their triode curves.

Runs
----

Every figure here is from a schematic run: the 15 percent from a scratch op deck at commit f1c9aab, the 74 mV from op on an uncommitted cut before commit 1067345, and the fix from op at commit d513e4c.
