Block figures
=============

These are the design runs of each block, made with ``signoff sim signoff/flurx.toml BENCH --corner CORNER`` on the schematic netlists. No row of the specification uses them. The whole-amplifier figures are in the README. The stage, bias, DAC and noise tables below are of the first cut at commit 47f2fdc and were not run again on the revised operating point. The midp capacitance table was run on both, with ``--schematic``, because the deck probes stage1 by device name.

midp capacitance
----------------

midp_caps reads, at the operating point at slow and 0.75 V input common mode, the capacitance that each device puts on midp: the junction, gate overlap and intrinsic drain capacitance of each drain on midp, and the gate capacitance of stage2's pair with its gate-drain overlap given apart, because the neutralising capacitors cancel part of its Miller term. The inductor's overlap goes to its own gate, which its gate resistor ties back to midp, so its share is an upper bound.

==============================  ==================  ====================
at slow, 0.75 V, fF             first cut, 056f561  revised, 0c641f8
==============================  ==================  ====================
stage1 pair drain               91.1                96.3
inductor drain                  132.0               104.8
bleed drain                     106.9               30.0
DAC steering switches           35.7                35.0
stage2 gate                     136.2               144.4
stage2 gate-drain overlap       65.4                66.8
wire estimates                  50                  35
total without the overlap       551.9               445.5
midp                            0.578 V             0.628 V
==============================  ==================  ====================

The revision narrowed the inductors (240 to 180 um) and the bleeds (193 to 50 um, at four times the density), which saved about 100 fF, while stage2's pair kept the first cut's 170 um at L 0.15 um. A pair of the plan's 200 um at L 0.2 um put 234 fF on midp in its place, which lost the slow bandwidth (the note "Saturation at slow, three attempts"). The revised column is a schematic run, in which only the 35 fF route estimate stands for wiring. The drawn core adds 68 fF of its own wiring on midp (doc/layout.rst), and the neutralising capacitors, now larger than the pair's gate-drain overlap, take the Miller term and part of the gate off midp.

Stage1
------

stage1_ac and stage1_thd measure stage1 inside the whole amplifier, so that it sees its real loads (stage2, the DAC and the wire estimates). The gain is v(midp)-v(midn) over v(inp)-v(inn), and THD is taken at midp/midn for 150 mVppd at the pins.

=======  ========  =========  =========  ==========  =========  ===========
corner   midp CM   gain       bandwidth  peaking     peak at    THD at mid
=======  ========  =========  =========  ==========  =========  ===========
typical  0.708 V   +1.03 dB   4.98 GHz   1.21 dB     1.78 GHz   -38.0 dB
slow     0.573 V   +1.51 dB   4.82 GHz   1.37 dB     1.78 GHz   -33.7 dB
fast     0.863 V   +0.62 dB   5.08 GHz   1.07 dB     1.82 GHz   -42.0 dB
=======  ========  =========  =========  ==========  =========  ===========

Stage1 runs at about +1 dB, above the plan's -1 to 0 dB, because the inductor's expansion cancels most of the pair's compression. Its peaking sits near 1.8 GHz and holds the whole response flat against stage2's output pole.

Stage2
------

stage2_ac and stage2_thd drive stage2 alone from 125 ohm rppd a side at the midp common mode of each corner, with nb2 from a copy of the bias block's diode at 150 uA and the slicer load on its own supply. THD is for 150 mVppd at the gates.

=======  =======  ======================  ========================  ============  ===========  =======  =======  ===========  ========
corner   gain     bandwidth from 125 ohm  bandwidth from the gates  input, 1 GHz  output node  current  out CM   tail margin  THD
=======  =======  ======================  ========================  ============  ===========  =======  =======  ===========  ========
typical  12.6 dB  2.63 GHz                5.13 GHz                  336 fF        164 fF       3.98 mA  0.675 V  46 mV        -49.6 dB
slow     12.1 dB  2.57 GHz                4.04 GHz                  282 fF        165 fF       2.27 mA  0.814 V  -83 mV       -49.9 dB
fast     10.8 dB  2.84 GHz                6.75 GHz                  370 fF        162 fF       5.05 mA  0.650 V  200 mV       -35.3 dB
=======  =======  ======================  ========================  ============  ===========  =======  =======  ===========  ========

The bandwidth from 125 ohm is set by the input capacitance against the source, which in the amplifier is stage1's inductive load. At slow the tails fall out of saturation and the current drops to 2.3 mA. At fast the pair sits 65 mV above saturation and the gain falls to 10.8 dB.

Bias and DAC
------------

bias_op loads each line with its consumers as kit devices and ramps vdd and iref from zero in 1 ns. dac_dc holds midp and midn with sources at 0.58 V and 0.93 V and steps the code with alter.

=======  ==========  ==========  =========  ==========  ================  ==========  ==========
corner   nb1 line    nb2 line    nbd line   bias total  slowest line      DAC unit    search step
=======  ==========  ==========  =========  ==========  ================  ==========  ==========
typical  76.2 uA     150 uA      105 uA     483 uA      vsw, 8.5 ns       9.08 uA     0.500 LSB
slow     71.0 uA     140 uA      98.1 uA    455 uA      vsw, 9.4 ns       8.26 uA     0.498 LSB
fast     81.2 uA     159 uA      111 uA     509 uA      vsw, 7.9 ns       9.86 uA     0.501 LSB
=======  ==========  ==========  =========  ==========  ================  ==========  ==========

The carry steps of the DAC differ from two units by less than 1e-4 LSB at every corner without mismatch. The DAC's smallest saturation margin is 57 mV (fast, outputs at 0.58 V, a level that stage1 does not reach at fast). The capacitance that the DAC adds to midp and midn was 38.5 fF a node before the unit was doubled, and has not been measured again since.

Noise by device
---------------

noise_terms runs .noise over 10 MHz to 5 GHz on the whole amplifier at typical and prints every device's integrated output noise. ngspice's own total for an OSDI device does not equal its components, so ``python3 -m flurx.noise_terms`` adds each device's components in power and checks that the devices add up to onoise_total within 2 percent. The figures are referred to the input by the 100 MHz gain from the pins (4.81 at 27 C and 4.24 at 105 C).

==============================  ============  =============
device (each of the pair)       27 C, uVrms   105 C, uVrms
==============================  ============  =============
stage1 gate resistors           76.9          86.0
stage1 bleeds                   60.6          67.0
stage1 inductors                58.7          67.5
stage1 pair                     52.0          60.1
stage2 pair                     39.7          46.5
stage1 degeneration (one)       32.4          36.3
termination legs                28.0          31.2
50 ohm sources                  27.9          31.2
stage2 loads                    18.4          22.0
DAC MSB sources (one)           19.3          20.3
total                           202.5         229.1
==============================  ============  =============

Stage1's load (gate resistors, bleeds and inductors) makes about two thirds of the noise power, as the design review expected.
