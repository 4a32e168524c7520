Layout
======

Three blocks are drawn: the core (stage1), stage2 and the trim DAC. Each has its own layout script in layout/, which reads every size from the block's netlist in cells/ when it runs and places the kit's PCells one at a time, with the drawing steps that the three scripts share in layout/shapes.py. ``make gds`` draws all three. Each block is signed off on its own by its configuration in signoff/ (core.toml, stage2.toml and trim_dac.toml): DRC in the kit's KLayout deck, LVS in Magic and netgen, a capacitance extraction and one row of the project's own. Every whole-amplifier bench of signoff/flurx.toml simulates the three extracted blocks, with the bias block and the termination on their schematics and the routes between blocks as estimates in preamp.spice.

Core (stage1)
-------------

The drawn core is stage1: the input pair, its split tails and degeneration, the active-inductor loads with their gate resistors, the bleeds and the small replica that sets the tail gate. layout/stage1.py draws it with the kit's PCells, placed one at a time, and with its own wires, rectangle by rectangle. It reads every W, L, ng and resistor size from cells/stage1.spice when it runs, and splits each device into segments by dividing its ng, so a size change in the netlist needs only ``make gds`` again. The core is 70.09 um wide and 56.59 um tall, 3966.4 um2 (stage1.area_um2).

.. image:: layout_stage1.png

Rows
~~~~

The rows are stacked from the bottom up. A row that faces up has its sources on the rail below it and its gate straps above, and one that faces down is the mirror image.

=====================  ==============================================  ===================================  ================================
row                    devices, in order                               segment                              faces
=====================  ==============================================  ===================================  ================================
shift resistor         XRshift, lying along the bottom edge            26 um by 1 um                        nb1 at the right, tailgate left
lower tail row         XMtailp, XMtailn, XMtailn, XMtailp, replica     20 fingers of 5 um at L 0.3 um,      up, onto the bottom tie
                       tail, XMshift                                   replica tail 10, XMshift 1 at
                                                                       L 0.65 um
tail gate channel      tailgate, nbd for XMshift, and inp and inn for
                       the replica pair
upper tail row         XMtailn, XMtailp, XMtailp, XMtailn, then        20 fingers, replica pair 2 each      down, onto the middle tie
                       XMreplicap, XMreplican
pair row               dummy, then ABBAABBA of XMpairp (A) and         8 fingers of 5 um at L 0.13 um,      up, dummies on the middle tie
                       XMpairn (B), then dummy                         dummies 1
pair gate channel      inp, inn
resistor row           XRgaten, XRdeg, XRgatep                         as in the netlist
bleed row              XMbleedn, XMbleedp, XMbleedp, XMbleedn, and     6 fingers of 4.2 um, XMstart 1 at    down, gates onto pb1,
                       XMstart apart at the right                      L 0.3 um                             XMstart's onto tailgate
vdd rail               Metal1 between the two pmos rows
inductor row           XMindn, XMindp, XMindp, XMindn                  15 fingers of 6 um                   up, gates onto gaten and gatep
=====================  ==============================================  ===================================  ================================

The three nmos rows sit in a ring of substrate ties on vss, with the pair on its top side. The two pmos rows sit in one n-well, inside a ring of well ties on vnw, so the well is biased apart from vdd as the schematic asks. The well is symmetric about the core's axis, although only its right side holds XMstart.

First metal carries the PCells' strips, the gate straps, the ties and the vdd rail. Each row has one second-metal track a net across its actives, and a via on every strip of that net. Third-metal trunks run vertically between the rows: two for srcp and two for srcn inside the width of the degeneration resistor, one each for midp and midn, for gatep and gaten at the outer ends of the gate resistors, and four over the replica for inp, inn, replica and nb1. The tailgate trunk rises from the left end of the shift resistor. The nb1 and tailgate trunks go on up to the bleed row, where XMstart joins them. XMstart stands outside the midp trunk, so that no midp track runs over it.

Ports
~~~~~

Every port is labelled on its metal in the top cell.

=========  =======  ======================================================
port       layer    where
=========  =======  ======================================================
inp, inn   Metal2   left end of the pair's gate channel
midp       Metal3   top edge, 2 um right of the degeneration resistor
midn       Metal3   top edge, 2 um left of the degeneration resistor
nb1        Metal2   drain track of the replica pair
nbd        Metal2   XMshift's gate track in the tail gate channel
pb1        Metal2   left end of the bleeds' gate channel
vnw        Metal1   well ring, lower left corner
vdd        Metal1   rail between the bleed and inductor rows
vss        Metal1   substrate ring, lower left corner
=========  =======  ======================================================

Matching
~~~~~~~~

The pair is split into four devices a side in ABBAABBA, so both sides share one centroid on the core's axis, and a shorted dummy of one finger closes each end. LVS drops the dummies, because their gate, source and drain are all on vss. The tails are split into four devices a side over two rows, ABBA below and BAAB above, which puts both centroids at the centre of the pair of rows. The bleeds and the inductors are ABBA rows of their own. Every row is centred on the same axis, and the srcp, srcn, midp, midn, gatep and gaten trunks are placed in mirror pairs about it, so midp and midn leave the core at the top edge at mirror positions, where stage2 and the DAC pick them up. The replica devices stand at the right end of the tail rows, beside the tails that they copy, with the same 5 um fingers.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

The extraction is capacitance only. The netlist holds 422.0 fF of wiring in all (stage1.wiring_fF). The table gives the wiring that each net sees, each coupling counted on both of its nets, against the estimate that has left preamp.spice.

=======  =========  ========  ========================================
net      extracted  estimate  largest couplings
=======  =========  ========  ========================================
inp      18.2 fF    10 fF     vss 8.1, inn 3.1, srcp 2.3 fF
inn      18.6 fF    10 fF     vss 8.7, inp 3.1, midp 2.2 fF
midp     68.2 fF    15 fF     vdd 26.8, srcn 19.0, srcp 4.7 fF
midn     68.2 fF    15 fF     vdd 28.4, srcp 20.0, srcn 4.4 fF
gatep    17.4 fF    none      vnw 7.1, midp 3.5, gaten 2.5 fF
gaten    17.0 fF    none      vnw 6.9, midn 3.2, gatep 2.5 fF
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
~~~~~~

=============================  ==================================================================
check                          result
=============================  ==================================================================
DRC, kit KLayout deck          no errors; density and antenna rules are not run for this cell
LVS, Magic and netgen          17 devices and 10 ports match, after the fingers are merged and the
                               dummies dropped
extraction                     422.0 fF of wiring, no resistance
saturation at slow, stage1_op  37.7 mV at 0.75 V input and 126.0 mV at 0.85 V, set by a tail
                               finger (vds 0.155 V, vdss 0.118 V)
=============================  ==================================================================

stage1_op drives the extracted core with the real bias block, the DAC at code 32 and stage2 with its slicer load, and takes the margin over the 323 biased fingers of stage1 alone, leaving out the two shorted dummies and XMstart, which carries under 1 uA once the tail gate has settled. The margin equals the schematic's, as it must for a netlist that only adds capacitance. The whole ``signoff run signoff/core.toml`` takes 14.5 s of CPU (13.1 s user, 1.4 s system) and 5.3 s of wall time on eight cores.

Runs
~~~~

The area, check results and saturation margins are from ``signoff run signoff/core.toml`` in ``make check`` of ``bash .ci/run`` at commit a9fa75b, with XMshift and XMstart drawn, and the CPU time from the same command at commit 0c641f8, before the shift resistor was halved and its diode doubled for the tail gate's charge time. The wiring is from ``python3 -m flurx.wiring build/extracted/stage1.spice`` after ``signoff extract signoff/core.toml stage1`` at commit a9fa75b. The ac figures are from the signoff run at commit 90ec096, before XMshift replaced the tail gate's diode. ``make plot`` draws layout_stage1.png with layout/plot.py, and CI does not redraw it.

stage2
------

layout/stage2.py draws stage2 from cells/stage2.spice. The block is 55.92 um wide and 70.42 um tall, 3937.9 um2 (stage2.area_um2).

.. image:: layout_stage2.png

Rows
~~~~

The rows are stacked from the bottom up.

======================  ===============================================  ====================================
row                     devices, in order                                segment
======================  ===============================================  ====================================
shift resistor          XRshift, under the bottom tie                    as in the netlist
tail rows 1 and 2       XMtailp and XMtailn as ABBA, then BAAB, facing   120 fingers a side over four rows,
                        across their tailgate channel, with              5 um at L 0.3 um
                        XMreplicatail and XMdiode at the right end
tail rows 3 and 4       BAAB, then ABBA, across a second tailgate        as rows 1 and 2
                        channel
degeneration            XRdeg1 to XRdeg5, stacked, tailp below and       40 um by 0.5 um each
                        tailn above
pair row                dummy, ABBAABBA of XMinp (A) and XMinn (B),      20 fingers of 6.5 um a side at
                        dummy, then XMreplicap and XMreplican            L 0.15 um, in segments of five
loads                   XRloadp and XRloadn, each in two halves of       2 um by 2.85 um each
                        2 um, as ABBA
neutralising MIMs       XCneutp right of the axis, XCneutn its mirror    6.5 um square
======================  ===============================================  ====================================

The pair row and the replica pair sit in one isolated p-well on vpw: a hole in an n-well ring, 1.2 um wide, with the buried layer (nBuLay) under both, and a p-tap on vpw along the row. The ring carries an n-tap with contacts and is labelled vdd. Its outside is 36.9 um by 14.8 um, which is the size that the isolbox instance in preamp.spice is given. The start-up pmos XMstart sits in a tongue of the ring's n-well at the right, so the ring's own tap ties its well to vdd. The tail rows sit in a ring of substrate ties on vss.

Third-metal trunks rise through the block in mirror pairs about its axis: tailp and tailn inside the width of the degeneration, outp and outn beside the loads, midp and midn beyond the capacitors. hr and nb2 rise over the replica pair, and tailgate is joined at both ends of the tail rows by two risers.

Ports
~~~~~

=======================  =======  ==============================================
port                     layer    where
=======================  =======  ==============================================
outp, outn               Metal3   top edge, 10 um right and left of the axis
midp, midn               Metal3   top edge, 19.7 um right and left, outside the capacitors
hr, nb2                  Metal3   over the replica pair, level with the bottom tail row's hr track
vpw                      Metal1   p-tap of the well, left end
vdd                      Metal1   n-well ring, lower left corner
vss                      Metal1   substrate ring, lower left corner
=======================  =======  ==============================================

Matching
~~~~~~~~

The pair's segments give both sides one centroid on the block's axis, and a shorted dummy closes each end of the row. The tails over four rows put both sides' centroids at the centre of the tail block. Each load is split into two halves placed ABBA, so the two loads share one centroid, and the two neutralising capacitors and their straps are mirror images, so each sees the same wiring. outp and outn, and midp and midn, leave at mirror positions.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

The netlist holds 466.6 fF of wiring in all (stage2.wiring_fF) and 315 devices, each finger its own device. The estimates below are those that left cells/stage2.spice and preamp.spice when stage2 was drawn.

=========  =========  ========  ==========================================
net        extracted  estimate  largest couplings
=========  =========  ========  ==========================================
outp       28.1 fF    25 fF     tailn 14.4, vss 3.9, tailp 3.2 fF
outn       29.0 fF    25 fF     tailp 14.5, tailn 3.8, vss 3.4 fF
midp       14.4 fF    10 fF     vpw 5.3, vss 1.9, midn 1.7 fF
midn       16.1 fF    10 fF     vpw 5.9, vss 2.8, midp 1.7 fF
tailp      169.5 fF   15 fF     vss 79.2, tailn 44.1, tailgate 15.6 fF
tailn      164.7 fF   15 fF     vss 73.7, tailp 44.1, tailgate 17.6 fF
tailgate   134.2 fF   none      vss 94.8, tailn 17.6, tailp 15.6 fF
vpw        22.6 fF    20 fF     midn 5.9, midp 5.3, vdd 3.4 fF
=========  =========  ========  ==========================================

The outputs are near the estimate, but about half of their wiring is coupling to the opposite side's tail, because the pair's drain strips run beside its source strips. The tails carry ten times the estimate, mostly first metal inside the 240 tail fingers. Each tail node is a low-impedance source node, so this costs little bandwidth. Magic extracts no diode for the isolated p-well, so the junctions of the well to the ring and to the buried layer (about 0.4 pF) are missing from the extraction, and the isolbox instance stays in preamp.spice beside the extracted block.

Checks
~~~~~~

=====================================  ==================================================================
check                                  result
=====================================  ==================================================================
DRC, kit KLayout deck                  no errors; density and antenna rules are not run for this cell
LVS, Magic and netgen                  match, after the fingers are merged and the dummies dropped
extraction                             466.6 fF of wiring, no resistance
saturation at slow, stage2_op          13.3 mV at 0.75 V input and 11.2 mV at 0.85 V, set by a tail
                                       finger (vds 0.127 V, vdss 0.116 V)
planted fault, one pair segment's      caught by LVS
drains on outp
ring tie, layout/ring_tie.py           the ring is closed, and its n-tap has contacts and is on vdd alone
planted fault, open ring               caught by layout/ring_tie.py (tests/test_ring_tie.py)
=====================================  ==================================================================

stage2_op drives the extracted stage2 from the real bias block and stage1 on their schematics, at the midp levels that stage1 gives at 0.75 and 0.85 V input common mode, with the slicer load and the isolbox on vpw, and takes the margin over stage2's biased devices.

LVS does not see the ring's tie to vdd. With the ring's contacts removed, or with a slot cut through the ring, the match still passes, because the well's junctions are not extracted. layout/ring_tie.py therefore checks the drawing itself: each buried-layer island must carry a closed n-well ring, with a contacted n-tap whose metal is labelled vdd and nothing else. ``make ring-tie`` runs it, and ``make layout`` and ``make check`` depend on it. It stands in for a part of LVS, and the item is kept in signoff/pending under a tool row.

Trim DAC
--------

layout/trim_dac.py draws the DAC from cells/trim_dac.spice. The block is 40.19 um wide and 86.62 um tall, 3481.3 um2 (trim_dac.area_um2).

.. image:: layout_trim_dac.png

The 63 unit sources fill an array of 7 rows of 9 units, each unit two fingers of 1 um at L 0.8 um, with a ring of shorted dummies around it. Each slot and its mirror through the array's centre hold the same bit, so every bit's centroid is the centre of the array, and bit 0 takes the centre slot itself. Bit 5's 32 units take every slot whose row plus column is even, a checkerboard. The unit gates are one poly bar a row, tied to nbd.

The steering pairs stand in bands below the array, one band a bit and two for bit 5, with the half unit's pair in the last band. The bands are shifted most of the way towards the switch drivers, which stand in a column at the right edge on the vsw bar. midp and midn leave at the bottom edge, the side that faces stage1. With left-aligned bands midn ran beside the t track of each band below it out to its trunk and carried 43.8 fF against midp's 21.9 fF; the shift brings the two within 0.2 fF.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

The netlist holds 305.2 fF of wiring in all (trim_dac.wiring_fF) and 354 devices, 71 of them shorted dummies. Before the DAC was drawn, preamp.spice held 35 fF on each of midp and midn for their run from the core to stage2 and along the DAC's units. The run along the units is now extracted, and the route estimate is 20 fF, as for the other routes between blocks.

=======  =========  =====================  ==========================================
net      extracted  estimate               largest couplings
=======  =========  =====================  ==========================================
midp     30.2 fF    15 fF (part of 35 fF)  vss 10.9, x5 4.9, x4 2.5 fF
midn     30.0 fF    15 fF (part of 35 fF)  vss 6.8, t5 4.6, x5 4.0 fF
nbd      60.0 fF    none                   vss 41.7, x5 5.4, x2 3.6 fF
vsw      14.7 fF    none                   vdd 6.2, vss 4.3, b5 0.3 fF
t5       16.2 fF    none                   vss 6.0, midn 4.6, b5 3.5 fF
=======  =========  =====================  ==========================================

Checks
~~~~~~

=====================================  ==================================================================
check                                  result
=====================================  ==================================================================
DRC, kit KLayout deck                  no errors; density and antenna rules are not run for this cell
LVS, Magic and netgen                  49 devices and 13 ports match, after the fingers are merged and
                                       the dummies dropped
extraction                             305.2 fF of wiring, no resistance
carry steps at slow, dac_carry         smallest of the six carry steps over 20 samples, see below
planted fault, bit 0's unit drained    caught by LVS
onto bit 1's node
=====================================  ==================================================================

dac_carry runs the extracted DAC alone with the bias block, midp and midn held at 0.63 V, and reads the differential output current at the codes on either side of the six carries (0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32). One unit is the span from code 0 to code 63 divided by 126, so an ideal carry step is 2 units, and the row asks at least 0.2 units at slow over 20 mismatch samples, where a step that is not positive would make the trim reject the part.

The amplifier with three blocks extracted
-----------------------------------------

Every whole-amplifier bench of signoff/flurx.toml simulates the three extracted blocks, and the datasheet gives every row at every corner from that run. The bandwidth at slow and 0.75 V input common mode, the row with the least room, moved as follows while stage2 and the DAC were drawn.

=========================================================  ==========  ==============================================
netlist                                                    bandwidth   run
=========================================================  ==========  ==============================================
stage1 extracted, stage2 and the DAC on their schematics   3.06 GHz    signoff run, --release, commit 111be12
with the wiring estimates
stage2 drawn at its old sizes and extracted                2.77 GHz    signoff sim ac, working tree of commit 8f020f7
stage2 narrowed, redrawn and extracted, DAC on its         3.15 GHz    signoff sim ac, commit ab5def4
schematic
DAC extracted as well, midp and midn routes at 35 fF       3.01 GHz    signoff sim ac, working tree after ab5def4
routes at 20 fF, DAC wiring balanced, larger MSB drivers   3.06 GHz    make check, commit 56da814
=========================================================  ==========  ==============================================

The first stage's extracted wiring, about 68 fF on each of midp and midn, stays the largest load that the layout adds. stage2 adds about 15 fF on each and the DAC 30 fF, where the estimates had held 10 and 15 fF. The drawn stage2 also carries its pair as one device a finger, whose overlap capacitance the kit's model counts in full for each, so the pair was narrowed instead of the wiring being trimmed further.

Runs
~~~~

The areas, DRC, LVS, the own rows and the planted faults of stage2 and the DAC are from ``make check`` at commit 56da814, which ran ``signoff run`` on signoff/core.toml, flurx.toml, stage2.toml and trim_dac.toml and ended SIGNOFF PASS for each. The wiring is from ``python3 -m flurx.wiring build/extracted/CELL.spice`` after ``signoff extract signoff/CELL.toml CELL`` with the same circuits. The DAC's midp and midn figures before the steering bands were shifted (21.9 and 43.8 fF) are from its extraction at commit 6b758ce. ``make plot`` draws layout_stage2.png and layout_trim_dac.png, and CI does not redraw them.
