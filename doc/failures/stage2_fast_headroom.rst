THD and gain at fast with rppd loads
====================================

What failed
-----------

With rppd loads, the gain at fast was 9.2 to 11.5 dB and THD at fast missed -28 dB once the thd bench put exactly 150 mVppd on the pins (-27.6 dB).

Cause
-----

midp sits at 0.88 V at fast, so stage2's tail node is near 0.43 V and the pair needs its drains above about 0.63 V, plus the output swing of about 170 mV a side. That leaves stage2 a load drop of at most about 0.5 V at fast, where gm/Id is lowest (about 10 /V). An rppd load sized for that drop at fast is 10 percent larger at slow, where the gain is not needed.

Fix
---

The loads are rsil (positive temperature coefficient, 3100 ppm/K), about 185 ohm at typical, so that the load is largest hot and smallest cold. The inductors were narrowed to 180 um, which lowers midp at fast by about 25 mV and raises stage1's gain. The gain is now 12.66 dB at fast with THD at -31.7 dB, and the slow corner gives back its spare gain as bandwidth.

Runs
----

Every figure here is from a schematic run of ac and thd at fast: the failure at commit 1067345, and the fix at commit d513e4c.
