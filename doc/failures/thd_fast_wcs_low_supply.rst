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

The narrower stage2 pair that the drawn stage2 needed for its bandwidth (130 um against 170 um, the note "Drawn stage2: bandwidth below 3 GHz at slow") runs at a larger overdrive, so it is more linear at the same swing and its drain stays clear of triode at the signal peak. With the three blocks extracted, ``signoff sim signoff/flurx.toml thd --corner fast_wcs --at vdd=1.14 --at temp=60,80,105`` with the circuits of commit 56da814 gives -33.01, -30.81 and -28.53 dB at 60, 80 and 105 C, with the pair's smallest drain-source voltage over the cycle at 135 mV at 105 C. The crossing is met, and it has left signoff/pending. It is still the thinnest THD margin of the ranges, and no row of the configuration runs it.
