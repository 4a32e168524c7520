Drawn stage2: bandwidth below 3 GHz at slow
===========================================

What failed
-----------

With stage2 drawn by layout/stage2.py and extracted, stage2's wire estimates were taken out of preamp.spice. ``signoff sim signoff/flurx.toml ac --corner slow`` on the working tree at commit 8f020f7 then gives the figures below. stage1 is extracted in every column, and stage2 is either extracted or on its schematic with the old estimates (25 fF on each output, 10 fF on midp and midn, 15 fF on each tail). The DAC is on its schematic in both.

=========================  ========================  =====================
ac bench, slow, 0.75 V     stage2 on its schematic   stage2 extracted
=========================  ========================  =====================
bandwidth                  3.06 GHz                  2.77 GHz
peaking                    0.42 dB                   0.15 dB
gain                       14.77 dB                  14.75 dB
=========================  ========================  =====================

The row also misses at slow and 0.85 V (2.83 GHz), at slow (2.80 GHz) and at slow_bcs (2.88 GHz). Gain at fast is 12.28 dB and peaking at fast_wcs 0.67 dB, both inside their limits.

Cause
-----

The loss has two parts of about equal weight. Each was found by editing the netlist of the run at slow and 0.75 V and rerunning ngspice on it, outside signoff.

The wiring. The extracted stage2 carries 33 to 35 fF on each output, 16 to 18 fF on midp and midn, and about 120 fF on each tail. Taking every wiring capacitor of stage2 out gives 2.99 GHz. Taking out only the 18.8 fF a side between each output and the opposite side's tail gives 2.86 GHz. That capacitance is the pair's own drain strips beside its source strips.

The devices. Magic writes the pair as 20 devices of one finger each with pre_layout=0. The kit's model divides its fringe term by the finger count, so a one-finger device carries the whole fringe of a device. At ss, 0.75 V on the gate and 0.7 V on the drain, 20 such fingers of 8.5 um have 80.4 fF of gate-drain overlap. One device of 170 um in 20 fingers has 48.2 fF with pre_layout=0 and 68.6 fF on the schematic (op of the three devices side by side). The neutralising capacitors (about 100 fF) were sized against 65 fF. Putting the schematic's single pair device back into the extracted stage2 gives 2.99 GHz with the wiring kept.

Levers tried
------------

Each lever was tried on the same netlist at slow and 0.75 V, and on the runs at fast and at fast_wcs for the gain and the peaking.

======================================================  ==========  ==============  ====================
change                                                  bandwidth   gain at fast    peaking at fast_wcs
======================================================  ==========  ==============  ====================
none                                                    2.77 GHz    12.28 dB        0.67 dB
neutralising MIMs 10 um (12 um)                         2.88 GHz    (2.89 GHz)      peaking at slow 0.66 (1.67) dB
stage1 gate resistors 1.8 um                            2.85 GHz                    peaking at slow 0.95 dB
stage2 loads 2.5 um, degeneration 200 um wide, MIM 9    2.96 GHz    12.05 dB        0.99 dB
pair 140 um, degeneration 200 um wide, MIM 7            3.02 GHz    12.25 dB        0.82 dB
pair 130 um, degeneration 200 um wide, MIM 6.5          3.10 GHz    12.09 dB        0.84 dB
pair 130 um, degeneration 40 um wide, MIM 6.5           3.10 GHz    11.75 dB        0.82 dB
======================================================  ==========  ==============  ====================

A narrower pair takes both capacitance and overlap off the outputs and midp. Lower degeneration buys back the gain that the narrower pair loses at fast.

Fix
---

There is no fix yet. The narrower pair (130 um in 20 fingers of 6.5 um), neutralising MIMs of 6.5 um and about 1 ohm of degeneration reach the row in the netlist edits above. They have not been drawn or run against THD, saturation, settling and the other rows. THD at ff with wcs passives and 1.14 V is already at -27.69 dB, so lower degeneration must be checked there first. A 1 ohm degeneration is wider than the drawn block, so it needs parallel pieces. Until then stage2 stays on its schematic with the estimates in preamp.spice.
