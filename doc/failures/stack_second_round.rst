Saturation at slow, second round: the stack at both ends
========================================================

What failed
-----------

After the first round (the note "Saturation at slow, three attempts") stage2's tails still sat 42.9 mV below their vdss at slow, while the other end of the corners carried the thinnest margins of the design: THD -28.7 dB and peaking 0.94 dB at ff with wcs passives, and 12.16 dB of gain at fast. Sizing inside the first round's topology only moved the miss from one end to the other, so this round applied the plan's six levers one at a time and measured what each gave at both ends.

Cause
-----

midp sits one inductor source-gate voltage below vdd, so it is lowest at slow and highest at fast. Stage2 wants the opposite. At slow its tails need midp high, and at fast its pair needs midp low, because at the 150 mVppd peak its drain falls towards its gate less a threshold. Every lever that lowers stage2's gate-source voltage by a fixed amount at all corners (a longer pair, a wider inductor) helps the slow end and hurts the fast one by about as much. Only a lever that acts at slow and vanishes at fast closes both.

The stack at slow
~~~~~~~~~~~~~~~~~

Figures from the op bench at slow (ss, 1.14 V, -20 C, wcs passives) and 0.75 V input common mode. The inductor's current and density come from ``signoff sim signoff/flurx.toml op --corner slow --schematic`` (at commit d18761a and at commit 98ac6d3), the other rows from the same bench with the core extracted.

==========================================  ==================  ==================  ==============
element at slow, -20 C                      first round         second round        plan target
==========================================  ==================  ==================  ==============
inductor current and density                0.62 mA, 3.5 uA/um  0.61 mA, 3.4 uA/um
inductor source-gate voltage                0.512 V             0.511 V             at most 0.49 V
well bias of the inductors (vdd - vnw)      0.45 V              0.45 V
midp/midn common mode                       0.628 V             0.629 V             at least 0.65 V
forward bias of stage2's p-well (vpw)       none (bulk on vss)  0.48 V (0.62 V)
stage2 gate-source voltage                  0.551 V             0.488 V             at most 0.52 V
stage2 tail node                            0.077 V             0.140 V
stage2 tail vdss                            0.118 V             0.115 V
saturation margin, whole amplifier          -42.9 mV            +22.3 mV            at least +10 mV
==========================================  ==================  ==================  ==============

The first round's column is from commit d18761a and the second from commit 90ec096, whose circuits the final commit keeps (schematic op runs of both for the inductor, and the margin from the signoff runs named under Runs). midp and the inductor stay where they were. The p-well's forward bias takes 63 mV off stage2's gate-source voltage and lifts the tails by the same amount, so the two plan targets on midp and the inductor are no longer needed and are missed as before.

The stack at fast with wcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures from op and thd at fast_wcs (ff, 1.26 V, 105 C, wcs passives). The pair margin is the thd bench's smallest vds - vdss of the stage2 pair over the 1 GHz cycle at 150 mVppd. With vdss taken as the gate-source voltage less a threshold, it is the drain's height above the gate less a threshold at the signal peak.

==========================================  ==================  ==================
element at ff with wcs, 105 C               first round         second round
==========================================  ==================  ==================
midp/midn common mode                       0.869 V             0.836 V
well bias of the inductors (vdd - vnw)      0.24 V              0.04 V
stage2's p-well (vpw)                       0 V (bulk on vss)   0.02 V
stage2 tail node                            0.381 V             0.353 V
output common mode                          0.664 V             0.650 V
stage2 pair margin at the peak (thd)        -94.6 mV            -85.1 mV
THD                                         -28.7 dB            -29.4 dB
peaking                                     0.94 dB             0.79 dB
==========================================  ==================  ==================

The pair still touches triode at the peak, by a little less than before, because the sense device drops vnw's forward bias at fast and hot and midp falls with it.

Attempts
--------

Every run below is ``signoff sim signoff/flurx.toml BENCH --corner CORNER`` with the core extracted: op at slow (saturation), ac at slow with ``--at vcm=0.75`` (bandwidth), ac at fast (gain), ac and thd at fast_wcs (peaking, THD and pair margin). Each lever was applied to the design of commit d18761a in a copy of the project, except where the change column says it was added to an earlier line. The sizes of the changes that were not kept are given in the change column, and none of them was committed.

====  =================================================  ==========  ==========  =========  =========  ========  ==========
line  change                                             saturation  bandwidth   gain at    THD at     pair      peaking at
                                                         at slow     at slow,    fast       fast_wcs   margin    fast_wcs
                                                                     0.75 V
====  =================================================  ==========  ==========  =========  =========  ========  ==========
0     first round as committed (d18761a)                 -42.9 mV    3.25 GHz    12.17 dB   -28.65 dB  -94.6 mV  0.94 dB
1     lever 1: stage2's pair and replica at L 0.2 um,    -10.4 mV    3.07 GHz    11.78 dB   -27.99 dB  -110 mV   0.71 dB
      width kept at 170 um
2     lever 1 with the width set by the fast gain        -10.0 mV    2.69 GHz    12.18 dB   -27.51 dB  -124 mV   0.40 dB
      (210 um, replica unchanged)
3     lever 2: inductors 360 um at the same current,     -12.8 mV    3.37 GHz    10.20 dB   -28.85 dB  -104 mV   1.18 dB
      gate resistors halved
4     lever 6 with an ideal vpw: 0.55 V at slow,         +12.2 mV                           -27.14 dB  -115 mV
      0.30 V at fast_wcs
5     lever 6: isolated p-well for stage2's pair and     +16.1 mV    3.23 GHz    12.21 dB   -28.27 dB  -99.4 mV  0.94 dB
      replica, vpw from a clamp and a sense device in
      the bias block (vpw 0.59 V at slow)
6     line 5 with lever 3: the sense device also sinks   +15.0 mV    3.23 GHz    12.25 dB   -29.37 dB  -84.9 mV  0.95 dB
      well current, which drops vnw's forward bias at
      fast and hot
7     line 6 with stage1's gate resistors at 1.1 um      +14.9 mV    3.21 GHz    12.25 dB   -29.59 dB  -83.5 mV  0.76 dB
      (commit 86e9380)
8     line 7 with lever 4: stage2's tails and replica    +24.5 mV    3.21 GHz    12.31 dB   -29.03 dB  -91.0 mV  0.77 dB
      tail twice as wide
9     line 7 with lever 5: stage2's loads 3.5 percent    +15.0 mV    3.24 GHz    12.10 dB   -30.73 dB  -69.1 mV  0.78 dB
      shorter (less drop at fast_wcs)
10    line 7 with faster bias lines and the sense on     +22.3 mV    3.16 GHz    12.30 dB   -29.38 dB  -85.1 mV  0.79 dB
      short devices (commit 90ec096, kept)
11    line 10 with the DAC's unit line at 140 uA         +20.9 mV    3.20 GHz    12.18 dB   -29.74 dB  -81.7 mV  0.81 dB
      (commit 8381d39)
====  =================================================  ==========  ==========  =========  =========  ========  ==========

Each lever's yield at slow, read from the table: lever 1 +32.5 mV at L 0.2 um, lever 2 +30.1 mV, lever 6 +59 mV at 0.48 V of forward bias, lever 4 +9.6 mV, and lever 3 -1.1 mV at slow (it acts at fast, +1.1 dB of THD and +14.5 mV of pair margin at fast_wcs). Lever 5 gives +1.1 dB of THD at fast_wcs for 0.15 dB of gain at fast.

Levers 1 and 2 close most of the stack at slow but pay at fast. At L 0.2 um the pair loses gain at fast and puts the pair deeper into triode at the peak, so the gain at fast (11.78 dB) and THD at fast_wcs (-27.99 dB) both fail the specification's limits. Widening the pair for the gain gave it back only 0.4 dB and took the bandwidth at slow to 2.69 GHz. The wider inductor lowers its source-gate voltage as the plan expected (midp rose by 33 mV), but its transconductance grows with it and stage1's gain falls by 1.8 dB, to 10.20 dB at fast. The bleeds then lose their headroom at fast too (saturation_fast -14.6 mV).

Lever 6 acts where the stack binds and nowhere else. The forward bias comes from a long clamp diode at slow and cold, and a short sense device pulls vpw to vss once the threshold has fallen at fast or hot. Line 4 shows why vpw must fall to nearly vss there, not to the tail node. At fast the pair's bulk on vss carries 0.38 V of reverse bias, which raises its threshold and keeps its drain clear of the gate at the peak. A vpw of 0.3 V at fast_wcs took 1.5 dB off the THD. Levers 4 and 5 were not kept. Lever 4 costs 0.6 dB of THD at fast_wcs and the tail gate's charge time, and lever 5 costs the gain at fast, which has the smaller margin of the two. Line 11 raised the DAC unit by 8 percent for the plan's span target (33.7 mV at slow_bcs). It took the gain at fast to 12.18 dB and the peaking at fast_wcs to 0.81 dB, and the worst trimmed offset at slow to -1.26 mV (sample 19), against -0.56 mV before, so it was reverted in the next commit.

Fix
---

stage2's pair and its replica sit in an isolated p-well on the new line vpw, with the kit's isolbox diode for the well's junctions in the schematic. A small cell with the device in such a well passes DRC and LVS in signoff (doc/kit_notes.rst, the section on the isolated p-well). The bias block makes vpw from an 80 uA mirror into a long NMOS clamp, which holds it at 0.62 V at slow and cold, and a short NMOS sense device whose gate follows the reference through rppd. The sense device is held off by its halo threshold in the cold and pulls vpw to 0.04 V at fast and hot. A second sense device sinks more current through the well bias resistor, so vnw's forward bias falls from 0.45 V at slow to about 0.1 V at fast. stage1's gate resistors went from 1.2 to 1.1 um for peaking.

The p-well's junctions couple it up by 0.2 to 0.3 V during the supply ramp, and the clamp must bring it back. With 10 uA in the clamp (lines 5 to 7) vpw was still 12 mV from its operating point at slow and 105 C after 40 ns, and with 20 uA (commit 585eba1) the signoff run missed the settling row at slow_bcs and 105 C with 26.6 ns. A sense device at L 1 um leaked several microamps in the cold, and a wide one on a slow gate node kept vpw in its transition for 30 ns. The final bias gives the clamp 80 uA, puts the sense device at L 0.13 um on a 40 uA, 12 kohm gate node, halves both stages' shift resistors with their diode current doubled, and doubles the well sink, so that every node settles within 17 ns at every corner.

Result
------

All figures from ``signoff run signoff/flurx.toml`` at commit 90ec096 with the core extracted, unless a row names another run.

==========================================  ==================  ==================  ==================
figure                                      limit               plan target         second round
==========================================  ==================  ==================  ==================
saturation at slow                          at least 0          at least +10 mV     +22.3 mV
gain at every corner                        at least 12 dB      at least 12.3 dB    12.30 dB at fast
                                                                                    (12.298), 12.17 dB
                                                                                    at ff, 1.14 V, 105 C
                                                                                    (a crossing)
bandwidth at slow, 0.75 V                   at least 3 GHz      at least 3.1 GHz    3.16 GHz
THD at every corner and crossing            at most -28 dB      at most -30 dB      -29.4 dB at fast_wcs
THD at the trimmed code, 20 samples         at most -28 dB      at most -30 dB      -29.0 dB at slow
peaking                                     at most 1 dB        at most 0.8 dB      0.79 dB at fast_wcs
power at typical                            at most 11 mW       at most 10.5 mW     10.43 mW
settling after power-up                     at most 20 ns       at most 17 ns       16.95 ns at slow_bcs
DAC span                                    at least 30 mV      at least 33 mV      31.4 mV at slow_bcs
stage1's tail gate at slow, -20 C                               within 10 ns        9.6 ns
stage2's tail gate at slow, -20 C                               within 10 ns        11.5 ns
vnw at slow, -20 C                                              within 10 ns        10.1 ns
==========================================  ==================  ==================  ==================

Every limit of the specification is met. Four of the plan's targets are missed inside their limits. The gain at fast lands 0.002 dB under 12.3 dB, and at the crossing ff, 1.14 V, 105 C it is 12.17 dB at 0.85 V input common mode (doc/crossings.rst). THD at fast_wcs and at the trimmed code of the worst slow sample stay above -30 dB, because stage2's pair still touches triode at the peak at fast_wcs and its larger gain at slow (14.7 dB) swings the outputs further. The DAC span at slow_bcs is 31.4 mV, and line 11 shows what the target would cost. stage2's tail gate and vnw settle in 11.5 and 10.1 ns at slow and -20 C (vpw in 15.5 ns, the DAC's lines nbd and vsw in 13.4 and 14.3 ns) against the plan's 10 ns rule for every line, and the whole amplifier settles within 17 ns. The per-node times come from ``signoff sim signoff/flurx.toml powerup --corner slow`` at commit 98ac6d3 (the circuits of 90ec096), its -20 C run read node by node with flurx.settling.

Saturation at ss, 1.14 V and 105 C, a crossing where the specification holds no saturation row, is now -56.6 mV (op with ``--at temp=105``, commit b90c232, whose circuits are those of 90ec096). The sense device drops the p-well bias when hot, which is what the stage2 pair needs at fast and hot, and the bias has no sense of process that would keep the forward bias at slow and hot alone. It stays on the pending list.

Runs
----

- First round: ``signoff run signoff/flurx.toml`` at commit e7be0fd and the op, ac and thd benches at commit d18761a (the same circuits).
- Lines 1 to 10: ``signoff sim`` as above, each in a copy of the project with the change applied. Lines 7 and 10 are the committed circuits of commits 86e9380 and 90ec096.
- Second round: ``signoff run signoff/flurx.toml`` at commit 90ec096, powerup at slow and op at slow with ``--schematic`` at commit 98ac6d3, and op at fast_wcs and at slow with ``--at temp=105`` with ``signoff sim`` at commit b90c232, whose circuits and benches equal those of 90ec096.
- Line 11: ``signoff run signoff/flurx.toml`` at commit 8381d39.
