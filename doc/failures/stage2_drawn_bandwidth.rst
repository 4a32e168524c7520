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

The pair went to 130 um in 20 fingers of 6.5 um a side, the neutralising MIMs to 6.5 um square (about 70 fF, still above the narrower pair's overlap), and the degeneration to about 1 ohm as five 40 um pieces in parallel, stacked in the drawing because one piece of that width would not fit the block. The replica pair went to 6.5 um a side with the pair, so that it stays a tenth of a pair side and hr still follows the real tails. The isolbox took the size of the drawn ring.

With stage2 redrawn and extracted and the DAC still on its schematic, ``signoff sim signoff/flurx.toml ac`` at commit ab5def4 gave 3.19 GHz at slow and 3.15 GHz at slow and 0.75 V, a gain of 12.09 dB at fast and 0.85 V (12.02 dB at fast, 1.14 V and 0.85 V, a crossing), and 0.89 dB of peaking at fast_wcs. THD at fast_wcs came to -30.5 dB at 1.26 V and -28.5 dB at 1.14 V, where the wider pair had -29.1 and -27.69 dB: the narrower pair runs at a larger overdrive and is more linear, and its drain stays clear of triode at the signal peak. The saturation of stage2's own devices at slow fell from 27.2 to 11.2 mV, set by a tail finger.

Drawing the DAC then cost another 0.13 GHz at slow and 0.75 V (3.01 GHz), from its extracted wiring on midp and midn and its switches' per-finger devices. The midp and midn route estimates in preamp.spice had held 15 fF for the run along the DAC's units, which is now part of the DAC's extraction, so they went from 35 to 20 fF, as for the other routes between blocks. That gave 3.06 GHz at slow and 0.75 V, from a run with the circuits of commit 5f6fac5. The figures of every row with all three blocks extracted are in doc/layout.rst and the datasheet.
