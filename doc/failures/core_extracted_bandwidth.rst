Extracted core: bandwidth below 3 GHz and no peaking
====================================================

What failed
-----------

With the drawn core extracted, the ac bench gives 2.46, 2.23 and 2.86 GHz at typical, slow and fast, with no peaking left (0.001, 0.0003 and 0.025 dB). The schematic of the same commit gives 2.77, 2.52 and 3.21 GHz with 0.23, 0.18 and 0.35 dB of peaking without the core's wire estimates, and 2.74, 2.49 and 3.17 GHz with them. The schematic already misses 3 GHz at typical and slow while the operating point is being revised, and the extraction takes another 10 to 11 percent.

With the revised sizes of the operating point (bleeds 109.2 um in 26 fingers, inductors 180 um in 30, degeneration 32 um wide, gate resistors 1.1 um long), the schematic without the estimates gives 3.54, 3.17 and 3.99 GHz, and the extracted core 3.11, 2.78 and 3.52 GHz with 0.039, 0.014 and 0.061 dB of peaking. The loss is the same 12 percent, and the row now misses at slow alone. midp and midn carry 75.9 and 76.1 fF.

Cause
-----

There are two parts, of about equal weight at typical.

The wiring. midp and midn carry 92 and 97 fF in the extracted netlist, against the 15 fF that the estimate allowed. Most of it is first metal inside the kit's multi-finger devices: each drain strip runs beside a source strip for the whole finger, which puts 49 to 53 fF from midp and midn to vdd in the bleeds and inductors and 19 to 20 fF to the pair's own sources. The device model holds none of that. With every wiring capacitor taken out of the extracted netlist, the bandwidth at typical rises from 2.46 to 2.60 GHz, and with only those on midp and midn taken out, to 2.65 GHz.

The devices. Magic writes each finger as its own device with pre_layout=0, and for such a device the kit leaves out part of the overlap and fringe capacitance that it adds to a schematic device, on the view that the extraction finds it. The extraction finds much less. At typical and 0.5 V of source-gate voltage, one inductor device (240 um in 40 fingers) has 274 fF of gate capacitance on the schematic and 209 fF as 40 extracted fingers, while the wiring adds 20 fF to gatep. The active inductor's inductance is set by that capacitance and its gate resistor, so it falls, and the peaking that held the response flat is gone. Replacing only the inductors of the schematic core with their extracted fingers gives 2.62 GHz and no peaking at typical. The extracted netlist without its wiring but with pre_layout=1 gives 2.60 GHz with 0.36 dB of peaking.

Fix
---

In the layout, the midp and midn tracks were moved to opposite edges of the actives in every row, in the pair row each beside the source that moves with it, which took their coupling from 11.1 to 4.2 fF, and the pair's inp and inn tracks were spread, from 6.6 to 3.1 fF. That moved the bandwidth at typical from 2.43 to 2.46 GHz. The rest of the drain-to-source strip capacitance comes with the devices, so the remedy lies in the sizes. The stage1 gate resistors and the inductor width must be tuned again on the extracted core, and the midp budget must count about 95 fF of core wiring.

Stage1 and stage2 were then tuned on the extracted core itself (commit cbe473d), each step judged with ``make gds`` and the ac and thd benches at all five corners:

- the bleeds carry the same current in 12 fingers at 19 uA/um instead of 26 at 9.5 uA/um, which took midp's share of bleed drain from 62 to 30 fF and the core's wiring on midp from 76 to 68 fF;
- the neutralising capacitors grew from 54 to about 100 fF, above the stage2 pair's 65 fF of gate-drain overlap, so that they take the Miller term and part of the gate capacitance off midp;
- the gate resistors went to 1.2 um, which brings back about 0.5 dB of peaking with the core extracted, and under 1 dB at ff with wcs passives;
- stage1's degeneration is 40 um wide and stage2's loads 2.85 um long, which sets the gain at fast against THD at ff with wcs passives.

The extracted core now gives 3.66, 3.28 and 4.12 GHz at typical, slow and fast, 3.25 GHz at slow with 0.75 V input common mode, and at most 0.94 dB of peaking (ff with wcs), and the bandwidth rows are met. On the schematic without the core's estimates the same sizes give 3.66 GHz at slow with 1.26 dB of peaking, so the design is now tuned for its extraction and not for its schematic.

midn carries 4.7 fF more than midp. In every ABBA row the outer device's track must run the whole row, while its partner's spans only the middle. Running both tracks the whole width balanced them but added 4 fF to midn and 11 fF to midp, so it was not kept.

Runs
----

The figures after the retune are from the signoff run at commit 67c2d3c and ``signoff sim signoff/flurx.toml ac --corner slow --schematic`` at commit cbe473d. The figures for the revised sizes are from ``make layout`` and ``signoff sim signoff/flurx.toml ac --corner CORNER --schematic`` at commit 7f59006. The first extracted figures are from ``make layout`` at commit 170f51e, the schematic ones from ``signoff sim signoff/flurx.toml ac --corner CORNER --schematic`` at 170f51e (without the estimates) and at f1c9aab (with them), and the per-net wiring from ``python3 -m flurx.wiring build/extracted/stage1.spice``. The runs without wiring, with single devices replaced and with pre_layout=1 are scratch edits of a copy of the typical ac run folder, and the gate capacitance is from a scratch deck of one inductor device. None of these was kept. The layout changes and their figures are from ``signoff extract signoff/core.toml stage1`` and the ac bench on the uncommitted drafts before commit 7fb8c38 and 170f51e.
