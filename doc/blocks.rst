Block figures
=============

These are the design runs of each block, made with ``signoff sim signoff/flurx.toml BENCH --corner CORNER`` on the schematic netlists. No row of the specification uses them. The whole-amplifier figures are in the README. The stage1, stage2, bias and noise tables below are of commit b90c232, whose circuits are the final ones, with the core extracted except where a table says schematic. The DAC table is of the first cut at commit 47f2fdc and was not run again. The midp capacitance table was run with ``--schematic``, because the deck probes stage1 by device name. Since stage2 and the DAC are drawn, stage2_ac and dac_dc probe their devices by name in the same way and run with ``--schematic`` too.

midp capacitance
----------------

midp_caps reads, at the operating point at slow and 0.75 V input common mode, the capacitance that each device puts on midp: the junction, gate overlap and intrinsic drain capacitance of each drain on midp, and the gate capacitance of stage2's pair with its gate-drain overlap given apart, because the neutralising capacitors cancel part of its Miller term. The inductor's overlap goes to its own gate, which its gate resistor ties back to midp, so its share is an upper bound.

==============================  ==================  ====================  ==================
at slow, 0.75 V, fF             first cut, 056f561  revised, 0c641f8      p-well, b90c232
==============================  ==================  ====================  ==================
stage1 pair drain               91.1                96.3                  96.3
inductor drain                  132.0               104.8                 104.8
bleed drain                     106.9               30.0                  30.0
DAC steering switches           35.7                35.0                  35.0
stage2 gate                     136.2               144.4                 147.4
stage2 gate-drain overlap       65.4                66.8                  67.0
wire estimates                  50                  35                    35
total without the overlap       551.9               445.5                 448.4
midp                            0.578 V             0.628 V               0.629 V
==============================  ==================  ====================  ==================

The revision narrowed the inductors (240 to 180 um) and the bleeds (193 to 50 um, at four times the density), which saved about 100 fF, while stage2's pair kept the first cut's 170 um at L 0.15 um. A pair of the plan's 200 um at L 0.2 um put 234 fF on midp in its place, which lost the slow bandwidth (the note "Saturation at slow, three attempts"). The p-well's forward bias adds 3 fF of gate capacitance at slow, because the pair's channel forms at a lower gate-source voltage. The revised column is a schematic run, in which only the 35 fF route estimate stands for wiring. The drawn core adds 68 fF of its own wiring on midp (doc/layout.rst), and the neutralising capacitors, now larger than the pair's gate-drain overlap, take the Miller term and part of the gate off midp.

Stage1
------

stage1_ac and stage1_thd measure stage1 inside the whole amplifier, so that it sees its real loads (stage2, the DAC and the wire estimates). The gain is v(midp)-v(midn) over v(inp)-v(inn), and THD is taken at midp/midn for 150 mVppd at the pins.

=======  ========  =========  =========  ==========  =========  ===========
corner   midp CM   gain       bandwidth  peaking     peak at    THD at mid
=======  ========  =========  =========  ==========  =========  ===========
typical  0.741 V   +2.25 dB   5.24 GHz   1.22 dB     2.14 GHz   -36.1 dB
slow     0.627 V   +2.73 dB   4.70 GHz   1.43 dB     2.00 GHz   -31.3 dB
fast     0.847 V   +1.78 dB   5.87 GHz   1.02 dB     2.29 GHz   -40.4 dB
=======  ========  =========  =========  ==========  =========  ===========

Stage1 runs at +1.8 to +2.7 dB, above the plan's -1 to 0 dB, because it carries part of the gain that stage2 cannot give at fast, and the inductor's expansion cancels most of the pair's compression. Its peaking sits near 2 GHz and holds the whole response flat against stage2's output pole. THD is ngspice's fourier over eight periods of midp - midn.

The table is of commit b90c232, when a diode on the tail gate carried XRshift's current. That current now comes from XMshift, a sink on the DAC's nbd line, because the diode's current followed the input common mode (the note "Power at high input common mode"). XMstart, a pmos diode from nb1 to the tail gate, charges the gate at power-up and wake-up. The tails at 0.80 V moved by at most 0.4 percent at any corner, so the table was not run again.

Stage2
------

stage2_ac and stage2_thd drive stage2 alone from 125 ohm rppd a side at the midp common mode of each corner (0.75, 0.63 and 0.87 V, from stage1_ac on the extracted core), with nb2 and vpw from the bias block on the PTAT reference and the slicer load on its own supply. THD is for 150 mVppd at the gates.

=======  =======  ======================  ========================  ============  ===========  =======  =======  ===========  ========
corner   gain     bandwidth from 125 ohm  bandwidth from the gates  input, 1 GHz  output node  current  out CM   tail margin  THD
=======  =======  ======================  ========================  ============  ===========  =======  =======  ===========  ========
typical  11.6 dB  3.52 GHz                4.69 GHz                  229 fF        136 fF       4.03 mA  0.792 V  143 mV       -46.9 dB
slow     12.0 dB  3.46 GHz                3.85 GHz                  180 fF        114 fF       2.94 mA  0.816 V  26 mV        -43.3 dB
fast     10.4 dB  3.57 GHz                6.15 GHz                  286 fF        164 fF       5.56 mA  0.745 V  217 mV       -42.4 dB
=======  =======  ======================  ========================  ============  ===========  =======  =======  ===========  ========

The output node is taken in a second AC run of the same stage with the drive off and test currents into the outputs, so the gates stay on the 125 ohm stand-in. With vpw at 0.62 V the tails at slow sit 26 mV above their vdss, and 10 mV over a common-mode span of 20 mV either side. At fast vpw is at 0.04 V and the pair keeps 153 mV at its operating point.

Bias and DAC
------------

bias_op loads every line with the real stage1 (extracted), stage2 and the DAC at code 32, ramps vdd and iref from zero in 1 ns, and times each line into a band of 1 percent of its level. dac_dc holds midp and midn with sources at 0.58 V and 0.93 V and steps the code with alter, with hr held at 0.35 V, so that the well lines sit off. The figures below are from ``signoff sim signoff/flurx.toml bias_op --corner C`` at commit 111be12.

=========  ========  ========  ========  ========  ===========  ===========  =======  ======  ======  ==========
corner     nb1 line  nb2 line  nbd line  vsw line  vpw line     vnw line     servo    vnw     vpw     bias total
=========  ========  ========  ========  ========  ===========  ===========  =======  ======  ======  ==========
typical    224 uA    279 uA    137 uA    79 uA     163 uA       79 uA        257 uA   1.00 V  0.24 V  1409 uA
slow       178 uA    219 uA    111 uA    63 uA     195 uA       210 uA       164 uA   0.65 V  0.64 V  1299 uA
fast       293 uA    370 uA    177 uA    103 uA    42 uA        8 uA         342 uA   1.24 V  0.02 V  1577 uA
slow, bcs  180 uA    223 uA    111 uA    64 uA     174 uA       221 uA       185 uA   0.68 V  0.58 V  1317 uA
fast, wcs  290 uA    368 uA    177 uA    102 uA    74 uA        14 uA        340 uA   1.22 V  0.04 V  1608 uA
=========  ========  ========  ========  ========  ===========  ===========  =======  ======  ======  ==========

The vpw line is the follower's current and the vnw line the n-well sink's. The servo column is the target current, the comparator's tail and ctrl's source. The bias total includes the reference. At slow the lines settle into 1 percent in 13.0 ns (nb1), 16.6 ns (nb2), 10.3 ns (nbd), 15.9 ns (vsw), 14.7 ns (vnw) and 14.9 ns (vpw), and at typical vpw takes 19.0 ns, because there the servo regulates. Every mirror and line device of the block is printed with its saturation margin, and the smallest at slow is 178 mV (XMp2). The servo's comparator and well drivers are left out, because each sits at a rail at one end of the corners.

Since the power-down mode, the bias block has a pin pd, which bias_op and every block bench hold low. Its switches pull nb1, nb2, nbd, vsw, ctrl, vpw and iref to vss and pm and pb1 to vdd while pd is high, and carry no current while it is low. The op bench leaves them out of the saturation margin while they carry under 1 uA, with pd's inverter and the buffer on XCpm's bottom plate. The servo's comparator pair became 19.2 um by 0.2 um in the same change (the note "Wake-up after power-down"), so the table above, of commit 111be12, predates it.

=========  ==========  ==========
corner     DAC unit    search step
=========  ==========  ==========
typical    9.08 uA     0.500 LSB
slow       8.26 uA     0.498 LSB
fast       9.86 uA     0.501 LSB
=========  ==========  ==========

The DAC table is of the first cut (commit 47f2fdc). The carry steps of the DAC differed from two units by less than 1e-4 LSB at every corner without mismatch. The capacitance that the DAC adds to midp and midn was 38.5 fF a node before the unit was doubled, and has not been measured again since.

Noise by device
---------------

noise_terms runs .noise over 10 MHz to 5 GHz on the whole amplifier at typical and prints every device's integrated output noise. ngspice's own total for an OSDI device does not equal its components, so ``python3 -m flurx.noise_terms`` adds each device's components in power and checks that the devices add up to onoise_total within 2 percent. The figures are referred to the input by the 100 MHz gain from the pins (4.93 at 27 C and 4.47 at 105 C). The run is on the schematic, and its decade sweep ends at 4.79 GHz, so the totals differ a little from the noise row.

==============================  ============  =============
device (each of the pair)       27 C, uVrms   105 C, uVrms
==============================  ============  =============
stage1 gate resistors           78.5          89.0
stage1 inductors                58.6          65.8
stage1 pair                     56.6          63.8
stage1 bleeds                   50.0          55.6
stage2 pair                     36.3          42.7
termination legs                30.2          34.8
50 ohm sources                  30.1          34.7
stage1 degeneration (one)       22.2          25.7
DAC MSB source (one)            20.4          21.9
stage2 loads                    19.1          21.9
total                           199.3         225.6
==============================  ============  =============

Stage1's load (gate resistors, bleeds and inductors) makes about two thirds of the noise power, as the design review expected.
