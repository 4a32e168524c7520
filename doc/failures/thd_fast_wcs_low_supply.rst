THD at ff with wcs passives, 1.14 V and 105 C
==============================================

What failed
-----------

The fifth round of the corner crossings (doc/crossings.rst, Over temperature) ran thd at fast_wcs over temperature, and signoff repeated it at 1.14 V for the row thd_fast_low_supply. At 105 C THD is -27.69 dB, 0.31 dB over the specification's -28 dB, and the stage2 pair's smallest vds less vdss over the cycle is -109.3 mV. At 1.26 V the same corner gives -29.11 dB and -91.6 mV. Both are from ``signoff sim signoff/flurx.toml thd --corner fast_wcs --at temp=-20,20,40,60,80,105`` at commit 111be12, with stage1 extracted and the other blocks on the schematic. No row of the configuration runs this crossing, so CI does not see it.

Cause
-----

Three things add up at the stage2 pair's drain. The PTAT reference is largest at 105 C, and the wcs rppd loads are largest, so stage2's load drop is at its largest and the outputs sit lowest. At ff midp sits high while the outputs sit low, as the row thd_fast_low_supply notes for the fast corner, and the well lines carry no forward bias there, so the pair keeps its full threshold. The low supply takes the outputs down further. At the signal peak the pair's drain then falls below its gate by more than a threshold and the pair enters triode.

Fix
---

None yet, and no attempt is recorded. The levers that lift the pair's drain (a shorter rppd load or less tail current in stage2, or more degeneration in stage1 to lower the swing at stage2's gate) all lower the gain at ff, which was 0.17 dB above its 12 dB limit at ff and 1.14 V in the fourth round and is 12.29 dB at the fast corner. The crossing is listed in signoff/pending as thd_fast_wcs_low_supply until a fix is found or three recorded attempts show it out of reach.
