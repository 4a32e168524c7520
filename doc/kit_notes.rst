Kit notes
=========

These facts about the IHP SG13G2 models and ngspice were checked here, because the design depends on them. The decks are in benches/kit/ and run with ``signoff sim signoff/flurx.toml BENCH --corner typical``. The figures are from that run at typical, at commit 9da2c2a, on the kit's device models with no layout.

rppd makes thermal noise in .noise
----------------------------------

kit_rppd_noise compares an rppd of about 1 kohm (w 1 um, l 3.6 um) with an ideal 1 kohm resistor at 100 MHz. The rppd gives 4.061 nV/rtHz and the ideal resistor 4.071 nV/rtHz, so the noise row can be believed for the poly resistors.

Junction areas are computed from as=0
-------------------------------------

kit_mos_caps reads the source junction capacitance of a 10 um sg13_lv_nmos in two fingers, drawn with as=0. It is 4.0 fF, not zero, so the kit computes the junction areas that the schematics leave out.

cgg leaves out the overlap capacitance
--------------------------------------

In the same deck a 10 um sg13_lv_pmos at L 0.13 um reports cgg of 3.7 fF, and its overlaps cgsol and cgdol add another 10.1 fF. The whole input capacitance from an AC run at 1 GHz is 13.9 fF, which is cgg plus the overlaps. A transit frequency worked out from cgg alone is therefore about three times too high at the low current densities of this design. At slow and 1.5 uA/um the inductor device reaches about 4 GHz, not 18 GHz.

ngspice's total line for an OSDI device is wrong
------------------------------------------------

kit_osdi_noise_total integrates the noise of an rppd into 1 pF. onoise_total is 64.37 uV, which is sqrt(kT/C) at 27 C, and the rppd's components add in power to the same value. The device's own total line reads 13.7 mV. The noise breakdown in doc/blocks.rst therefore adds each device's components and ignores these total lines.

NMOS finger width moves the current per um
------------------------------------------

At L 0.3 um, slow and a gate voltage of 0.42 V, a 10 um NMOS carries 30.3 uA as one finger and 11.3 uA as ten fingers. Every mirror in the design is therefore built from fingers of the same width as its diode (5 um for the tails, 1 um for the DAC units). PMOS devices move by 12 percent at most. This was measured in a scratch deck while the bias block was designed, and the deck was not kept.

An NMOS in an isolated p-well passes LVS as sg13_lv_nmos
---------------------------------------------------------

The second stage's pair sits in its own p-well, so that a forward bias on the well can lower its gate-source voltage. Before a block was drawn around it, a small cell was run through signoff's Magic and netgen to see that they accept such a device. layout/kit/isolated_pwell.py draws the cell isolated_pwell. It holds one sg13_lv_nmos of w 2 um, l 0.15 um and two fingers, with a p-tap beside it, inside a 3.46 by 2.90 um hole in an n-well ring. nBuLay covers the hole and the ring out to the ring's outer edge. The ring carries an n-tap all round. The schematic is layout/kit/isolated_pwell.spice and the configuration, of kind analog with the three corners of the specification, is layout/kit/isolated_pwell.toml. It is kept out of signoff/ because CI does not need it.

===== ============================================
port  connection
===== ============================================
d     drain, on Metal2
g     gate strap, on Metal1
s     both sources, on Metal1
vpw   p-tap in the hole, the device's bulk
vdd   n-tap ring over the nBuLay
===== ============================================

The layers are Activ (1/0), pSD (14/0) on the p-tap only, NWell (31/0) as a ring with a hole, and nBuLay (32/0). The rules that bound the ring come from the kit's KLayout deck.

======================================================== ====== =====
rule                                                     kit    drawn
======================================================== ====== =====
nmosi.b, nBuLay enclosure of Activ in the p-well (um)     1.24   1.70
nmosi.c, NWell space to Activ in the p-well (um)          0.39   0.50
nmosi.d, width of the ring over nBuLay (um)               0.62   1.20
NW.e, NWell enclosure of the n-tap (um)                   0.24   0.30
pSD.d, pSD space to the device's N+ Activ (um)            0.18   0.47
======================================================== ====== =====

The cell is 5.86 by 5.30 um (31.06 um2). At commit 811ae6b, ``signoff extract layout/kit/isolated_pwell.toml isolated_pwell`` writes the netlist, and netgen ends with "Circuits match uniquely". Magic extracts each finger as sg13_lv_nmos (w 1 um, l 0.15 um), not as nmosi, with its bulk on the p-well's node, which the p-tap ties to vpw. A schematic with the bulk on vdd fails with "port vpw also has 1 sg13_lv_nmos body", so the bulk is compared. ``signoff run layout/kit/isolated_pwell.toml`` at the same commit gives zero errors in the kit's deck, including the nmosi rules, and ends with "SIGNOFF PASS isolated_pwell: 5 passed". The same deck does catch a ring that is too close or too thin (nmosi.b, nmosi.c and NW.e).

Magic gives no diode for the p-well to n-well junction or for the n-well to the substrate, so the schematic holds the transistor alone. The kit's isolbox model of that junction is found only by KLayout's own LVS deck, from a diode marker. Note that LVS therefore does not check the ring's tie. With the ring's contacts removed, the match still passes and the n-well simply becomes a floating node of its own. The ring's tie to vdd has to be checked on the drawing, and the well's junction capacitance is missing from the extracted netlist, which holds 2.1 fF of wiring only. Magic takes the whole hole as one p-well node, so a p-tap 3 um from the device joins it as well as one at 0.5 um.

The deck benches/kit/isolated_pwell.sp runs two extracted copies, diode-connected at 10 uA/um as the second stage's pair at slow, one with vpw on the source and one with vpw 0.3 V above it. It runs with ``signoff sim layout/kit/isolated_pwell.toml well_shift --corner CORNER``, and its row asks for a shift of at least 20 mV, which a bulk left off vpw could not give.

========= ================ =============== ======== ====================
corner    vgs, vpw 0 (mV)  vgs, vpw 0.3 V  shift    well current
========= ================ =============== ======== ====================
typical   527.1            486.2           41.0     0.07 pA
slow      607.8            569.9           38.0     0.001 pA
fast      426.6            380.8           45.8     65 pA
========= ================ =============== ======== ====================

A forward bias of 0.3 V takes about 38 mV off the pair's gate-source voltage at slow, where the second stage's headroom binds, and the well draws no current worth counting even at fast.

stage2 uses this well for its pair and replica. Because Magic extracts no diode for it, stage2's schematic holds the transistors alone and its LVS matches without the well, while preamp.spice and the benches that run stage2 alone place the kit's isolbox model (w 14.8 um, l 36.9 um, the outside of the drawn ring) on vpw and vdd beside the block, so that vpw sees the junctions' capacitance in simulation.

The vertical NPN under a forward-biased p-well is not modelled
----------------------------------------------------------------

Every n+ source in an isolated p-well forms a vertical NPN with the well as its base and the buried layer (on vdd) as its collector. When the well is forward-biased against a source, as vpw is at slow, the source junction's forward current is that transistor's base current, and its collector current, up to the transistor's gain times that current, flows from vdd through the buried layer. The PSP model of sg13_lv_nmos carries the source and drain junctions' forward current, which the op bench prints as vpw_current_ua (at most 0.73 uA at ss, 1.14 V, 105 C, signoff run at commit 111be12), but the kit has no model of the vertical NPN, and neither the isolbox model nor the extraction adds it. The collector current is therefore missing from the simulated supply current and from the well line's load. The bias block holds the forward bias near 0.5 V at 105 C, where the junctions' own current stays under a microamp, so the missing collector current is at most the transistor's gain times that figure. The follower that drives vpw in the bias block sits in an isolated p-well tied to its own source, so its junctions carry no forward bias.

PCell library
-------------

When the kit's PCell library (sg13g2_pycell_lib) is imported, it writes each module that it preprocesses to NAME_pre.py in Python's temp folder, imports it and removes it. Two drawings that start together on one machine share those paths, and one removes or rewrites the other's file. This was seen when ``make bench CORNER=slow TEMP=-20`` and ``make model`` ran at the same time, each in its own fresh clone at commit 7bce968: both stopped in ``make gds`` while drawing stage2, one on a missing bondpad_code.py and one on a missing /tmp/bondpad_code_pre.py. layout/shapes.py therefore imports the library with a temp folder of its own, which it removes afterwards, and layout/kit/isolated_pwell.py loads the library through it. tests/test_shapes.py puts a directory where the shared file would go, which stops an import that uses the shared folder, and imports shapes there.
