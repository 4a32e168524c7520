Wake-up after power-down: the start and the servo's ring
========================================================

What failed
-----------

The first cut of the power-down mode collapsed every line with small switches and nothing else. After pd fell the amplifier took 25.7 ns at typical and -20 C and 23.3 ns at slow_bcs and -20 C to bring every node into its 5 mV band, against the 20 ns wake limit. Each run below is ``signoff sim signoff/flurx.toml pd --corner C --at temp=-20,105`` on the circuit named, with stage1, stage2 and the DAC extracted. The slow wake-up also showed in the trimmed offset: on the first cut, ``make pd-cycle CORNER=slow SAMPLES=20`` at commit eed52af read one sample of 20 at +0.147 mV, 20 ns after pd fell, against the 0.1 mV limit, while every sample was back within 0.04 uV at 40 ns.

Cause
-----

Two things added up. In power-down pm sits at vdd and iref at vss. When pd fell, the reference had to charge about 0.4 pF of mirror gates on iref before XMsinkm could pull pm down, so no line moved for about 5 ns (pm was still 0.89 V at 5 ns, against 0.67 V settled). After that the headroom servo rang. While stage1's tails were still off, midp sat near vdd and hr read far above its target, so the comparator drove ctrl to vss and took both wells' forward bias away. Once hr became valid at about 10 ns, ctrl slewed back and overshot (0.74 V against 0.62 V), and vpw was the last node into its band at typical, where the servo regulates.

The comparator's pair was the slow part of the loop. Its 48 um by 0.5 um devices coupled ctail's swings into target through their gate capacitance, and target recovers through its 19 kohm rppd with a time constant near 4.6 ns, so the reference that the comparator compared against moved with hr during the ring.

Attempts
--------

Each lever was run at typical and -20 C, the worst case, with the power-down bench and the powerup bench, and kept or dropped on both.

=====================================================  ============  ============  ========
circuit                                                wake, ns      power-up, ns  kept
=====================================================  ============  ============  ========
first cut, switches only                               25.72         19.97         no
XCpm on pdd and XCkref (0.34 pF) onto iref             20.95         18.90         yes
comparator tail and ctrl source halved                 23.83         20.94         no
comparator tail and ctrl source quartered              26.99         27.67         no
1 kohm and 0.34 pF from ctrl to vss                    21.66         20.34         no
2 kohm and 0.34 pF from ctrl to vss                    21.89         18.73         no
0.5 kohm and 0.49 pF from ctrl to vss                  23.58         19.74         no
0.17 pF from ctrl to vss                               22.43         22.16         no
XCkref 0.22 pF                                         20.14         18.41         no
XCkref 0.49 pF                                         21.26         21.15         no
n-well line 2.0 kohm, sink 1.6 kohm                    20.64         18.66         no
p-well follower 48 um, L 0.13 um                       17.25         18.65         no
p-well follower 96 um, L 0.13 um                       20.58         18.95         no
comparator pair 28.8 um by 0.3 um                      20.05         17.61         no
comparator pair 19.2 um by 0.2 um                      19.00         17.29         yes
0.6 pF on target                                       not settled   not settled   no
=====================================================  ============  ============  ========

Slowing the comparator or loading ctrl made the ring longer, so the loop is limited by how fast ctrl can follow hr once hr is valid, not by damping. The shorter follower kept ctrl light and woke fastest, but it lowered the p-well's reach at slow, and the saturation margin fell to -0.7 mV at slow and -9.7 mV at slow_bcs (op at both corners; the 96 um short follower gave 2.1 mV and -7.2 mV), so neither was kept. The smaller comparator pair leaves ctrl and the follower as they were and takes most of the gate capacitance off target.

Fix
---

pm and iref are now brought to their levels as pd falls. XCpm's bottom plate sits on pdd, a buffered copy of pd, so pd's fall drops pm by the same capacitive ratio that the supply ramp sets at power-up, and XCkref, a 0.34 pF MIM from pd's inverter, lifts iref towards its level. The comparator pair is 19.2 um by 0.2 um (eight fingers), which still runs in weak inversion at 40 uA a side.

With both, wake-up is at most 19.0 ns at every corner at -20 and 105 C, with typical and -20 C the slowest, and the 20 samples of the power-down cycle at slow read at most 0.0031 mV (commit 18c6cdb). Settling after power-up is 18.2 ns at most, below the 19.9 ns that it was before these changes. The saturation margin at slow and -20 C rose from 11.2 mV to 12.1 mV, and at slow_bcs and -20 C from 0.5 mV to 2.5 mV, because the smaller pair moves the servo's balance slightly. Power at typical is 10.96 mW, against 10.93 mW before.

On the kept circuit a larger XCpm, which lands pm lower and runs the lines harder for the first nanoseconds, was tried as well. At 150 fF and 216 fF wake-up at typical and -20 C became 18.58 and 18.16 ns and at slow and -20 C 14.60 and 14.29 ns, but settling after power-up at typical and -20 C grew from 17.3 to 17.9 and 18.5 ns, and at slow and 105 C the larger one took 13.4 ns against 9.5 ns, so XCpm stayed at 96 fF.

Runs
----

The table's runs are signoff sim of pd and powerup at typical and -20 C. The first row is commit 4c875e0, the second adds the two capacitors to it, and every later row is that second circuit with one change, run on a copy of the tree. The kept circuit is commit 19a3681, and its figures at every corner are in the datasheet's Modes section.
