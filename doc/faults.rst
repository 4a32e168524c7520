Planted faults
==============

A planted fault is a slip that a designer could really make, kept as a patch in tests/faults/ with a header that marks it as a deliberate test bug. The faults check of ``signoff run`` applies each patch to a copy of the project, runs the entry's build command there if it has one, and then runs one check or one row. The fault is caught only if that item passes on the clean project and fails on the copy, and a crash does not count. Each fault is aimed at a short bench, because a spec row under a fault is run again at every corner of the row.

========================  =============  =============================================  ==================
fault                     configuration  patch                                          caught by
========================  =============  =============================================  ==================
neutralisation_same_side  flurx.toml     tests/faults/neutralisation_same_side.patch    spec row bandwidth
stage2_on_nb1             flurx.toml     tests/faults/stage2_on_nb1.patch               spec row model_gain
pd_ctrl_to_vdd            flurx.toml     tests/faults/pd_ctrl_to_vdd.patch              spec row pd_current
dummy_gate_on_input       core.toml      tests/faults/dummy_gate_on_input.patch         lvs
pair_drain_on_outp        stage2.toml    tests/faults/stage2_pair_drain_on_outp.patch   lvs
lsb_unit_on_bit1          trim_dac.toml  tests/faults/trim_dac_lsb_on_bit1.patch        lvs
open ring                 none           tests/faults/stage2_ring_open.patch            layout/ring_tie.py,
                                                                                        in tests/test_ring_tie.py
========================  =============  =============================================  ==================

Since stage2 is drawn, the neutralisation slip is planted in its drawing: the patch swaps the midp and midn trunks of layout/stage2.py, and its build step (``make gds``) redraws the block, so the whole-amplifier benches run the faulty extraction while the schematic stays right. In ``make check`` at commit 56da814 the bandwidth fell to between 1.71 GHz (slow) and 2.75 GHz over the five corners, against 3.10 to 4.19 GHz clean, and the bias-line slip moved the model's gain error to between 1.46 and 3.09 dB. The figures in the two sections below are from the first runs, before stage2 was drawn.

The open ring is not a fault of a signoff configuration, because no check of signoff sees it. tests/test_ring_tie.py draws stage2 in a copy of the tree, checks that layout/ring_tie.py passes it, applies the patch, which cuts a 2 um slot through the bottom side of the n-well ring, draws again and expects the check to report the ring open.

Neutralisation on the same side
-------------------------------

stage2 cancels the Miller capacitance of its pair with two MIMs of about 100 fF that cross the pair, XCneutp from midp to outp and XCneutn from midn to outn. XMinp has its gate on midp and its drain on outn, so the current that XCneutp draws from midp is opposite to the one through the Cgd of XMinp. The patch connects each capacitor to the drain of the transistor on its own gate instead (midp to outn, midn to outp). This is an easy slip, because each capacitor looks as if it belongs to one transistor, and in the netlist it is one changed node name. The capacitors then sit in parallel with Cgd, and the gain of stage2 multiplies them on midp and midn.

The gain at 100 MHz hardly moves, so the gain row does not see the fault. The locked bandwidth row does, because the bandwidth falls to 55 to 66 percent of its value at every corner and the peaking disappears (at most 0.01 dB). The ac bench takes about 2 s a run, and the row runs at the five corners.

==========  ========================  ===================
corner      bandwidth, clean / fault  gain, clean / fault
==========  ========================  ===================
typical     3.58 / 2.14 GHz           13.43 / 13.42 dB
slow        3.09 / 1.70 GHz           14.41 / 14.40 dB
fast        4.18 / 2.74 GHz           12.15 / 12.14 dB
slow_bcs    3.21 / 1.98 GHz           13.19 / 13.19 dB
fast_wcs    4.07 / 2.51 GHz           12.54 / 12.54 dB
==========  ========================  ===================

stage2 on stage1's bias line
----------------------------

The top level wires every block to its own bias line from the bias block. The patch gives stage2's instance nb1, stage1's line, in place of nb2, which is one changed name between two instance lines that look alike. stage2's replica then takes its current from nb1 together with stage1's replica, and nb2 is left unloaded.

The model bench fits the model from its own block runs, which wire the leaf cells themselves, and compares it with the whole amplifier as cells/preamp.spice wires it. The slip therefore shows as disagreement between the model and the transistors at 1 GHz, and the locked model_gain row catches it at every corner. The bandwidth row failed too at commit 4184c98 (1.67 GHz at typical, ``signoff sim signoff/flurx.toml ac`` with the patch on a copy), but the entry names the model row, because only the model bench compares the top level with its blocks. The figures come from ``signoff sim signoff/flurx.toml model --corner C`` with the patch applied to a copy of commit a9fa75b, and the clean ones from the results table. The faults check of ``make check`` at that commit gave the same range, 3.0 to 12.7 dB. At commit e7be0fd, while a diode still carried stage1's shift current, the error was 0.89 to 1.94 dB, and fast_wcs escaped the row.

==========  ============================
corner      gain_err_db, clean / fault
==========  ============================
typical     -0.05 / 8.78 dB
slow        -0.05 / 12.68 dB
fast        -0.03 / 3.01 dB
slow_bcs    -0.02 / 10.14 dB
fast_wcs    -0.04 / 4.25 dB
==========  ============================

The servo held at the wrong rail
--------------------------------

In power-down every line of the bias block is pulled to its off rail by a small switch: the nmos lines to vss, pm and pb1 to vdd. The patch draws the switch on the servo's output ctrl as a pmos to vdd, driven by pdb, as the switches on pm and pb1 are. With pd low it is off, and every other row sees the amplifier unchanged. With pd high it drives ctrl to vdd, so the p-well follower pushes current into vpw's switch and the n-well sink draws current through the 2.5 kohm well line, while everything else is cut. The pd_current row catches it at every corner and both temperature ends, with 0.60 to 2.36 mA against 0.003 to 45.2 uA clean. The pd bench takes about 25 s a run, and the row runs ten times.

==========  =====================================  =====================================
corner      pd_current at -20 C, clean / fault     pd_current at 105 C, clean / fault
==========  =====================================  =====================================
typical     0.03 / 890 uA                          12.6 / 1120 uA
slow        0.003 / 602 uA                         2.7 / 649 uA
fast        0.21 / 1265 uA                         45.2 / 2360 uA
slow_bcs    0.003 / 645 uA                         2.7 / 693 uA
fast_wcs    0.21 / 1205 uA                         45.2 / 2221 uA
==========  =====================================  =====================================

The figures come from ``signoff sim signoff/flurx.toml pd --corner C`` with the patch applied to a copy of commit a9fa75b, with stage1, stage2 and the DAC extracted. The faults check of ``make check`` at that commit gave the same range, 0.60 to 2.36 mA.

Dummy gates on the input
------------------------

The pair row of the core ends in a one-finger dummy at each side, with its drain, gate, source and body on vss, and LVS drops both because they are shorted. The patch gives the dummies inp as their gate, as if they were tied to the gate of the XMpairp finger next to them (the row is ABBAABBA, so both ends are A) to keep the same poly surroundings. layout/stage1.py accepts this without complaint, because the dummies then take a gate stub onto the inp track of the pair's channel like every other segment, and DRC still passes. Electrically the two extra fingers load inp and not inn, so the input is no longer balanced.

LVS catches it. netgen finds 9 nmos devices in the layout against 8 in the schematic (parallel fingers counted as one), an extra nmos gate on port inp, and an extra nmos body and two source/drain ends on port vss. The core's saturation row also stops on the fault, because the op post script finds the two dummy fingers under 1 uA and not excluded. That is an error and not a figure, so the entry names lvs.

Runs
----

The neutralisation and dummy faults were first run at commit b8e97b9, after ``make gds``, with the two commands in the table below, and both were caught. The bandwidth and gain figures above are from ``make check`` in ``bash .ci/run`` at commit a9fa75b, the clean ones from its rows and the fault's from the logs of its faults check in build/signoff/flurx/faults/neutralisation_same_side. The LVS counts are from the second. The DRC result of the dummy fault is from ``signoff run -j 2 signoff/core.toml`` on a copy of the same commit with the patch applied and ``make gds`` run again.

=====================================================  ===========  ========
command                                                wall time    CPU time
=====================================================  ===========  ========
``signoff run -j 2 signoff/flurx.toml --only faults``  33 min 25 s  67 min
``signoff run -j 2 signoff/core.toml --only faults``   4.4 s        5.0 s
=====================================================  ===========  ========

Nearly all the time of the flurx.toml check goes to its clean run. With ``--only faults``, signoff first runs the whole spec check on the clean project, every row with pam4 and the trim bench included, and only then judges the fault. The patched copy runs the bandwidth row alone, five ac runs in 3.6 s. In a whole run of core.toml the faults check took 3 s and made no clean run of its own.

The whole ``signoff run signoff/flurx.toml`` at commit e7be0fd, with both entries of flurx.toml in place, took 12 min 41 s of wall time and 88 min of CPU on 8 cores, and its faults check passed both of its items in 111 s.
