Core layout
===========

The drawn core is stage1: the input pair, its split tails and degeneration, the active-inductor loads with their gate resistors, the bleeds and the small replica that sets the tail gate. layout/stage1.py draws it with the kit's PCells, placed one at a time, and with its own wires, rectangle by rectangle. It reads every W, L, ng and resistor size from cells/stage1.spice when it runs, and splits each device into segments by dividing its ng, so a size change in the netlist needs only ``make gds`` again. The core is 68.16 um wide and 54.59 um tall, 3720.9 um2 (stage1.area_um2).

.. image:: layout.png

Rows
----

The rows are stacked from the bottom up. A row that faces up has its sources on the rail below it and its gate straps above, and one that faces down is the mirror image.

=====================  ==============================================  ===================================  ================================
row                    devices, in order                               segment                              faces
=====================  ==============================================  ===================================  ================================
shift resistor         XRshift, lying along the bottom edge            26 um by 1 um                        nb1 at the right, tailgate left
lower tail row         XMtailp, XMtailn, XMtailn, XMtailp, replica     20 fingers of 5 um at L 0.3 um,      up, onto the bottom tie
                       tail                                            replica tail 10
tail gate channel      tailgate, and inp and inn for the replica pair
upper tail row         XMtailn, XMtailp, XMtailp, XMtailn, then        20 fingers, replica pair 2 each,     down, onto the middle tie
                       XMreplicap, XMreplican, XMdiode                 diode 1
pair row               dummy, then ABBAABBA of XMpairp (A) and         8 fingers of 5 um at L 0.13 um,      up, dummies on the middle tie
                       XMpairn (B), then dummy                         dummies 1
pair gate channel      inp, inn
resistor row           XRgaten, XRdeg, XRgatep                         as in the netlist
bleed row              XMbleedn, XMbleedp, XMbleedp, XMbleedn          6 fingers of 4.2 um                  down, gates onto pb1
vdd rail               Metal1 between the two pmos rows
inductor row           XMindn, XMindp, XMindp, XMindn                  15 fingers of 6 um                   up, gates onto gaten and gatep
=====================  ==============================================  ===================================  ================================

The three nmos rows sit in a ring of substrate ties on vss, with the pair on its top side. The two pmos rows sit in one n-well, inside a ring of well ties on vnw, so the well is biased apart from vdd as the schematic asks.

First metal carries the PCells' strips, the gate straps, the ties and the vdd rail. Each row has one second-metal track a net across its actives, and a via on every strip of that net. Third-metal trunks run vertically between the rows: two for srcp and two for srcn inside the width of the degeneration resistor, one each for midp and midn, for gatep and gaten at the outer ends of the gate resistors, and four over the replica for inp, inn, replica and nb1. The tailgate trunk rises from the left end of the shift resistor.

Ports
-----

Every port is labelled on its metal in the top cell.

=========  =======  ======================================================
port       layer    where
=========  =======  ======================================================
inp, inn   Metal2   left end of the pair's gate channel
midp       Metal3   top edge, 2 um right of the degeneration resistor
midn       Metal3   top edge, 2 um left of the degeneration resistor
nb1        Metal2   drain track of the replica pair
pb1        Metal2   left end of the bleeds' gate channel
vnw        Metal1   well ring, lower left corner
vdd        Metal1   rail between the bleed and inductor rows
vss        Metal1   substrate ring, lower left corner
=========  =======  ======================================================

Matching
--------

The pair is split into four devices a side in ABBAABBA, so both sides share one centroid on the core's axis, and a shorted dummy of one finger closes each end. LVS drops the dummies, because their gate, source and drain are all on vss. The tails are split into four devices a side over two rows, ABBA below and BAAB above, which puts both centroids at the centre of the pair of rows. The bleeds and the inductors are ABBA rows of their own. Every row is centred on the same axis, and the srcp, srcn, midp, midn, gatep and gaten trunks are placed in mirror pairs about it, so midp and midn leave the core at the top edge at mirror positions, where stage2 and the DAC pick them up. The replica devices stand at the right end of the tail rows, beside the tails that they copy, with the same 5 um fingers.

Extracted capacitance
---------------------

The extraction is capacitance only. The netlist holds 407.3 fF of wiring in all (stage1.wiring_fF). The table gives the wiring that each net sees, each coupling counted on both of its nets, against the estimate that has left preamp.spice.

=======  =========  ========  ========================================
net      extracted  estimate  largest couplings
=======  =========  ========  ========================================
inp      18.1 fF    10 fF     vss 8.1, inn 3.1, srcp 2.3 fF
inn      18.5 fF    10 fF     vss 9.0, inp 3.1, midp 2.2 fF
midp     68.0 fF    15 fF     vdd 26.8, srcn 19.1, srcp 4.7 fF
midn     68.0 fF    15 fF     vdd 28.1, srcp 20.0, srcn 4.4 fF
gatep    16.9 fF    none      vnw 6.4, midp 3.5, gaten 2.5 fF
gaten    16.8 fF    none      vnw 6.1, midn 3.1, gatep 2.5 fF
=======  =========  ========  ========================================

midp and midn carry four to five times the estimate. Most of it is first metal inside the multi-finger devices, where every drain strip runs beside a source strip: to vdd in the bleeds and inductors, and to the pair's own sources. The midp and midn tracks lie at opposite edges of the actives, which keeps their coupling under 4 fF. With the first sizes the extracted core lost about 12 percent of the schematic's bandwidth and most of its peaking, and stage1 and stage2 were then tuned on the extraction itself (the design failure note on the extracted core's bandwidth). The table gives the ac bench with the final sizes.

============================  =======  =======  =======
ac bench                      typical  slow     fast
============================  =======  =======  =======
gain, extracted core          13.86    14.70    12.30 dB
bandwidth, extracted core     3.60     3.20     4.14 GHz
peaking, extracted core       0.35     0.36     0.37 dB
============================  =======  =======  =======

Checks
------

=============================  ==================================================================
check                          result
=============================  ==================================================================
DRC, kit KLayout deck          no errors; density and antenna rules are not run for this cell
LVS, Magic and netgen          25 devices and 9 ports match uniquely, after the fingers are merged
                               and the dummies dropped
extraction                     407.3 fF of wiring, no resistance
saturation at slow, stage1_op  38.6 mV at 0.75 V input and 124.7 mV at 0.85 V, set by a tail
                               finger (vds 0.156 V, vdss 0.117 V)
=============================  ==================================================================

stage1_op drives the extracted core with the real bias block, the DAC at code 32 and stage2 with its slicer load, and takes the margin over the 324 biased fingers of stage1 alone, leaving out the two shorted dummies. The margin equals the schematic's, as it must for a netlist that only adds capacitance. The whole ``signoff run signoff/core.toml`` takes 14.5 s of CPU (13.1 s user, 1.4 s system) and 5.3 s of wall time on eight cores.

Runs
----

The area, check results and saturation margins are from ``signoff run signoff/core.toml --release`` at commit 111be12, after ``make gds``, with stage1's gate resistors at 1.2 um, and the CPU time from the same command at commit 0c641f8, before the shift resistor was halved and its diode doubled for the tail gate's charge time. The wiring is from ``python3 -m flurx.wiring build/extracted/stage1.spice`` after ``signoff extract signoff/core.toml stage1`` at commit 111be12, where the per-net figures moved by under 0.2 fF against the 1.1 um resistors of commit b90c232. The ac figures are from the signoff run at commit 90ec096. ``make plot`` draws layout.png with layout/plot.py, and CI does not redraw it; it was redrawn by ``make plots`` at commit b90c232.
