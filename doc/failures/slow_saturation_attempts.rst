Saturation at slow, three attempts
==================================

The saturation row asks every biased device to sit at or above its vdss at slow (ss, 1.14 V, -20 C) and 0.75 V input common mode. In flurx the stage2 tails bind. Their node is midp less stage2's gate-source voltage, and at slow midp is one inductor source-gate voltage below 1.14 V. The stack at slow in the design as committed is:

====================================  ==================  ==========================
element at slow, -20 C                figure              from
====================================  ==================  ==========================
inductor source-gate voltage          0.512 V             0.62 mA in 180 um, 0.45 V of well bias
midp common mode                      0.628 V
stage2 gate-source voltage            0.551 V             L 0.15 um at 8.4 uA/um
stage2 tail node                      0.077 V
stage2 tail vdss                      0.118 V             weak inversion
smallest margin (op)                  -42.9 mV            stage2 tails
====================================  ==================  ==========================

The stack is read from an op deck on the schematic at commit 0c641f8, and the margin from the op bench with the core extracted (signoff run at commit 67c2d3c, the same circuit). The stack closes only if stage2 gets about 40 mV more, and that costs either bandwidth at slow or gain at fast. Each attempt below was run on the op and ac benches with ``signoff sim signoff/flurx.toml BENCH --corner slow`` (and fast), on the schematic. Bandwidth is given at 0.75 V input common mode (a copy of the ac deck with the common mode moved), where it is smallest.

=========  ======================================================  =============  ==================  ================
attempt    change                                                  saturation     bandwidth at slow   gain at fast
=========  ======================================================  =============  ==================  ================
1          the plan's four levers as written: PTAT reference,      -5 mV          2.46 GHz            9.2 dB
           replica-biased tails, stage2 200 um at L 0.2 um and
           8 uA/um at slow, 0.45 V of well bias (commit f1c9aab)
2          the committed design (commit d513e4c) with stage2's     -2.8 mV        3.14 GHz            12.16 dB
           pair and replica pair at L 0.2 um instead of 0.15 um
3          as 2, with the well bias raised to 0.50 V at slow       +1.7 mV        3.12 GHz            12.06 dB
           (XRwell halved to 11 um)
=========  ======================================================  =============  ==================  ================

Attempt 1 lost the bandwidth outright, because the wide L 0.2 um pair put 234 fF of gate capacitance on midp (midp_caps at slow). Attempt 1's figure is the stage2 tail margin from a scratch op deck, and the others are the op bench. Attempts 2 and 3 bring the saturation row to zero or just above, but the bandwidth at slow falls below the 3.3 GHz that the core needs on the schematic before its wiring is extracted, and the gain at fast falls below 12.5 dB, within 0.06 dB of the specification's 12 dB in attempt 3. Gain and bandwidth are what the product is for, so the committed design keeps stage2 at L 0.15 um and the saturation row stays pending, with the stack above as the analysis. It was -38.5 mV at commit d513e4c and is -42.9 mV now, after stage1 was tuned again on the extracted core, which took the bandwidth at slow from 2.78 to 3.29 GHz on the extracted core and lowered midp by 4 mV.

Runs
----

Every figure is from a schematic run with ``signoff sim`` on the op, ac and midp_caps benches, at the commits named in the table (attempts 2 and 3 with the named change applied to commit d513e4c and not committed).
