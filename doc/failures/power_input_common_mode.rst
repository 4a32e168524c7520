Power at high input common mode
===============================

What failed
-----------

The power row is stated at typical, and the powerup bench drove the inputs at 0.80 V only. Run at the ends of the input common-mode range, the same bench gave 10.918 mW at 0.75 V and 11.0012 mW at 0.85 V, over the 11 mW limit. The operating point gave the same figures, and so did codes 31 and 33 and search high. The row power_input_cm now holds the limit at both ends.

Cause
-----

stage1's tail gate comes from a replica whose pair sits on the same inputs, so the replica tail's drain follows the input common mode as the real tails' drains do. That part tracks: the tails stayed at 8.04 times the replica from 0.75 to 0.85 V. What moved was the replica's own current. The nb1 line feeds the replica pair and, through XRshift, the shift current into the tail gate, and that current was carried by a diode on the tail gate. A higher common mode raises the replica tail's drain, the L 0.3 um tail then needs about 2 mV less gate for the same current, and the diode, sitting on that gate, took 3 percent less. The replica took the difference, and the tails took eight times as much.

Schematic operating points at typical, before and after, come from a deck outside the project that probes the devices by name, on the cells of commit ecc0032 and of commit 60cb789. Currents are those of one side.

==================  ===========================  ===========================
at typical          diode, ecc0032               XMshift, 60cb789
==================  ===========================  ===========================
tail gate           379.8, 377.7, 375.7 mV       380.5, 377.6, 375.0 mV
shift current       42.7, 41.2, 39.9 uA          41.4, 41.4, 41.3 uA
nb1 line            223.1, 223.7, 224.2 uA       223.5, 223.7, 223.8 uA
replica tail        180.4, 182.5, 184.3 uA       182.1, 182.3, 182.5 uA
one stage1 tail     1449, 1466, 1482 uA          1463, 1465, 1467 uA
supply power        10.918, 10.961, 11.001 mW    10.953, 10.957, 10.962 mW
==================  ===========================  ===========================

Each cell gives the figure at 0.75, 0.80 and 0.85 V input common mode.

The shift current's loss gave 1.35 uA per 50 mV to the replica, and the nb1 line's source added 0.5 uA as nb1 fell with the shift. Against a margin of 39 uW at 0.80 V, 0.8 uW per mV was too much.

Fix
---

XMshift, a sink on the DAC's nbd line, carries the shift current, and the diode is gone. The sink's gate does not move with the tail gate, so the shift current holds within 0.1 uA over the range, and the nb1 line moves less too, because the shift no longer shrinks. A mirror finger of the line (1 um at L 0.8 um) would have tracked the line, but the diode had given more current at slow and less at fast, in proportion to the line, and the tails had been sized on that. One 5 um finger at L 0.65 um, the tail rows' own finger, matches the diode's current at every corner closely enough that the tails at 0.80 V moved by at most 0.4 percent (schematic operating points at tt, ss, ff, ff at 1.14 V, ff with wcs passives, ss with bcs passives and ss at 105 C).

A sink draws from the tail gate from the moment nbd is up, where the diode drew nothing until the gate neared its level. On the schematic the tail gate then settled 1.1 ns later after pd fell, and the wake-up at typical and -20 C went from 17.9 to 18.6 ns, which on the extracted blocks would have left about 0.3 ns of the 20 ns. XMstart, a pmos diode from nb1 to the tail gate on the bleeds' well, charges the tail gate while nb1 is far above it, as stage2's XMstart does, and is off once the shift has settled below its threshold. It leaks 20 nA at typical and 1.3 uA at fast with wcs passives and at slow and 105 C. With it the schematic wake-up was 17.9 ns again.

With stage1, stage2 and the DAC extracted, before and after:

==============================================  ===========================  ===========================
figure                                          before                       after
==============================================  ===========================  ===========================
power at typical, 0.75, 0.80 and 0.85 V         10.918, 10.961, 11.001 mW    10.953, 10.957, 10.962 mW
gain at ff, 1.14 V, 105 C, 0.85 V               12.031 dB                    12.048 dB
gain at fast, 0.80 V                            12.139 dB                    12.145 dB
bandwidth at slow, 0.75 V                       3.055 GHz                    3.083 GHz
bandwidth at slow, 0.80 V                       3.096 GHz                    3.091 GHz
saturation at slow_bcs, -20 C                   2.5 mV                       3.0 mV
wake-up at typical, -20 C                       19.0 ns                      19.0 ns
level separation ratio at fast_wcs, PRBS7       0.889                        0.889
level separation ratio at fast_wcs, model       0.887                        0.887
current with pd high at fast, 105 C             45.2 uA                      45.2 uA
==============================================  ===========================  ===========================

Less stage1 tail current at fast and 0.85 V raises the gain there, because the active inductor's transconductance grows faster with its current than the pair's does. The slow bandwidth at 0.75 V gains from the opposite move.

Runs
----

The schematic operating points are from the deck named above. The extracted figures before are from ``signoff sim signoff/flurx.toml powerup --corner typical --at vcm=0.75,0.8,0.85`` on the circuits of commit ecc0032, ``ac --corner fast --at vdd=1.14,1.26 --at vcm=0.75,0.8,0.85`` and ``ac --corner slow --at vcm=0.75,0.8,0.85`` at commit 2f7577c, and the results table of the datasheet at commit 18c6cdb. The figures after are from ``make check`` in ``bash .ci/run`` at commit a9fa75b, except the gain at ff and 1.14 V, which is from ``signoff sim signoff/flurx.toml ac --corner fast --at vdd=1.14 --at vcm=0.75,0.8,0.85`` at the same commit. The schematic wake-up figures are from ``signoff sim signoff/flurx.toml pd --corner typical --schematic`` on the diode, on the sink alone and on the sink with XMstart.
