The plan's targets that the final sizes miss
=============================================

What failed
-----------

This note records the first round. The second round's figures against the revised targets are in the note "Saturation at slow, second round".

The plan's Budgets set design targets inside the specification's limits, so that the extracted core and the crossings keep a margin. With the final sizes every limit of the specification is met except saturation at slow (the note "Saturation at slow, three attempts"), but four of the plan's targets are not:

=====================================  ===================  ==========================================  ===================
target of the plan                     target               figure                                      limit
=====================================  ===================  ==========================================  ===================
gain at every corner                   at least 12.5 dB     12.17 dB at fast, 12.13 dB at fast and hot  at least 12 dB
                                                            with 1.14 V (a crossing)
bandwidth at slow, 0.75 V input        at least 3.3 GHz     3.25 GHz with the core extracted            at least 3 GHz
common mode                            on the schematic     (3.66 GHz at 0.80 V on the schematic
                                                            without the core's estimates)
peaking at every corner and crossing   at most 0.8 dB       0.94 dB at ff with wcs passives             at most 1 dB
THD at every corner                    at most -31 dB       -28.7 dB at ff with wcs passives,           at most -28 dB
                                                            -30.6 dB at the trimmed code of the worst
                                                            of 20 samples at slow
=====================================  ===================  ==========================================  ===================

Power (10.04 mW against a target of 10.5 mW) and noise (218 uVrms at 105 C against 300 uVrms) meet their targets.

Cause
-----

The bandwidth target was set on the schematic to leave room for the core's wiring. Once the core was drawn, stage1 was tuned on its extraction (the note "Extracted core: bandwidth below 3 GHz and no peaking"), so the bandwidth row is judged there and the schematic target no longer describes the margin: the extracted core gives 3.25 GHz at slow and 0.75 V, 8 percent above the limit.

The other three share one cause. The fast corner and ff with wcs passives are where stage2's load drop is largest and its pair sits nearest triode at the signal peak (the smallest vds minus vdss over the THD cycle is -17 mV at fast and -95 mV at ff with wcs, thd at commit 0d2324a). stage1's degeneration width and stage2's load length set the gain at fast against THD at ff with wcs, and the stage1 gate resistors set the bandwidth at slow against the peaking at ff with wcs. The sizes of commit cbe473d keep every limit with the thinnest margins at ff with wcs: 0.65 dB on THD and 0.06 dB on peaking, with 0.17 dB on gain at fast.

The THD at the trimmed code at slow is the plan's own check on the light side of stage1 (its Budgets, the paragraph on linearity): -30.6 dB for the worst of 20 samples at its trimmed code, against -31.9 dB for the circuit without mismatch at the THD row's code, so the limit still holds by 2.6 dB. The two figures differ in mismatch as well as in trim current, and no run separates the two.

Fix
---

None is committed. A larger gain at fast needs more stage2 load or less degeneration, and both push the pair at ff with wcs further into triode, where THD has 0.65 dB left. Less peaking at ff with wcs needs shorter gate resistors, which lowers the bandwidth at slow. The trades were seen while the sizes were tuned (the note "Extracted core: bandwidth below 3 GHz and no peaking", and the crossings document, section Results); no separate run measured each step of them, so the figures of such a step are not given here.

Runs
----

Every figure above is from the signoff run at commit 67c2d3c, except the crossing at fast and hot with 1.14 V, which is from the third round of crossings at the same commit (the crossings document, section Commands and CPU time), the schematic bandwidth, from ``signoff sim signoff/flurx.toml ac --corner slow --schematic`` at commit cbe473d, and the stage2 pair's margin, from the thd bench at commit 0d2324a.
