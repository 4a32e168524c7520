THD input short of 150 mVppd at fast
====================================

What failed
-----------

The thd bench drove 75 mV from each 50 ohm source and relied on the termination to halve it. At fast the pins saw 143 mVppd and at slow 156 mVppd, so THD at fast was measured about 5 percent below the specification's input.

Cause
-----

The rppd termination moves with the passive corner, so the divider from the sources to the pins is not one half.

Fix
---

The deck runs a 1 GHz ac point first, takes the ratio from the sources to the pins, and sets the sine amplitude so that the pins see 150 mVppd. It prints pin_ratio and pin_mvpp, and a test on a terminated load checks both. With the corrected input THD at fast was -27.6 dB on the circuit of that commit, which the note "THD and gain at fast with rppd loads" then mends.

Runs
----

The pin levels are from the THD bench at the trimmed code at commit 26b0085, and the THD figure from thd at fast on that commit with the deck change applied.
