Corner crossings
================

The three locked corners pair process with supply, temperature and passives the way the plan expects them to bind. Slow (ss, 1.14 V, -20 C, wcs passives) binds headroom and fast (ff, 1.26 V, 105 C, bcs passives) binds gain. The specification's ranges also allow the other pairings, and the crossings below were run outside CI in three rounds. The first round, at commit f38fd96, found misses at three crossings, which led to the stage2 loads and gate resistors of commit 40692af, and the second round confirmed that commit. The third round ran on commit 67c2d3c, after the core was drawn and stage1 was tuned again on its extraction. The fourth round ran on commit b90c232, after stage2's pair moved into its forward-biased p-well and the bias lines were made faster, and its figures are the ones given here. The fifth round ran the amplifier over temperature at commit 111be12, after the well lines were made to follow stage2's headroom, and has a section of its own (Over temperature). Every figure of the third and fourth rounds has stage1 extracted and the other blocks on the schematic with the route estimates.

==========================  =======  ======  ===========  ========
crossing                    process  supply  temperature  passives
==========================  =======  ======  ===========  ========
slow and hot                ss       1.14 V  105 C        wcs
fast and cold               ff       1.26 V  -20 C        bcs
fast and hot at low supply  ff       1.14 V  105 C        bcs
ss with bcs                 ss       1.14 V  -20 C        bcs
ff with wcs                 ff       1.26 V  105 C        wcs
==========================  =======  ======  ===========  ========

The two passive crossings are now corners of signoff/flurx.toml, named slow_bcs and fast_wcs, so every locked row without its own corner list runs there in CI. The other three are kept as rows of the project's own configuration where they once missed or bind: gain at fast and cold (gain_fast_cold), THD at slow and hot (thd_slow_hot) and THD at fast and 1.14 V (thd_fast_low_supply).

How they were run
-----------------

The first three crossings are a locked corner with one value moved, so they ran as ``signoff sim`` with ``--corner`` and ``--at``. ``--at`` sets only vdd, temperature and deck parameters, and refuses res, cap or hbt because no deck uses them. In the first two rounds the two passive crossings therefore ran from a scratch configuration, build/crossings.toml, which was not committed. It included signoff/flurx.toml and added the two corners that signoff/flurx.toml now holds itself:

.. code-block:: toml

   include = "signoff/flurx.toml"

   [[corner]]
   name = "slow_bcs"
   process = "ss"
   vdd = 1.14
   temp = -20
   res = "bcs"
   cap = "bcs"
   hbt = "bcs"

   [[corner]]
   name = "fast_wcs"
   process = "ff"
   vdd = 1.26
   temp = 105
   res = "wcs"
   cap = "wcs"
   hbt = "wcs"

The header of each run.sp was read to check that the run really took the crossing's models, supply and temperature. ``--at`` combines with the ``at`` of a row, so at some crossings signoff ran a bench once more at another supply or temperature. Those extra figures are given where they say something.

In the first round the trim bench ran as ``signoff sim ... trim --samples 2``, which gives the nominal run (no mismatch, judged by the DAC span row) and mismatch samples 1 and 2 (seeds 1 and 2). In the second round it ran with ``--samples 0``, the nominal run alone. ``make trim`` and ``python3 -m flurx.trim_bench --corner`` read only the three locked corners, and signoff takes no single sample.

Results
-------

Figures of the fourth round at commit b90c232, whose circuits and benches equal those of commit 90ec096. The three crossings with ``--at`` come from ``signoff sim`` with the commands below, each with its own ``--out``:

.. code-block:: sh

   for crossing in "slow temp=105" "fast temp=-20" "fast vdd=1.14"; do
     set -- $crossing
     for bench in ac op thd powerup; do
       signoff sim signoff/flurx.toml $bench --corner $1 --at $2 --out build/cross/$bench-$1-$2
     done
     signoff sim signoff/flurx.toml trim --corner $1 --at $2 --samples 0 --out build/cross/trim-$1-$2
   done

The two passive crossings are corners of the configuration, so their gain, bandwidth, peaking and THD come from ``signoff run signoff/flurx.toml`` at commit 90ec096, and their saturation, settling, power and offset from ``signoff sim`` of op, powerup and trim (``--samples 0``) at those corners at commit b90c232. Gain, bandwidth and peaking are at 0.80 V input common mode, with the worst of 0.75 and 0.85 V in parentheses where it is worse. Saturation is the smaller of 0.75 and 0.85 V. Power has a row only at typical.

=====================  =============  =============  ====================  ===========  ===========  ===========
figure                 slow and hot   fast and cold  fast and hot, 1.14 V  ss with bcs  ff with wcs  limit
=====================  =============  =============  ====================  ===========  ===========  ===========
gain, dB               13.81 (13.73)  13.15 (13.10)  12.23 (12.17)         13.61        12.73        at least 12
bandwidth, GHz         3.53 (3.49)    3.69 (3.66)    4.02 (3.99)           3.26         4.05         at least 3
peaking, dB            0.43 (0.44)    0.26 (0.27)    0.30                  0.05         0.79         at most 1
saturation, mV         -56.6          48.5           15.8                  14.7         38.0         at least 0
THD, dB                -36.9          -33.6          -35.3                 -30.8        -29.4        at most -28
settling, ns           14.1           11.7           11.8                  17.0, 16.6   12.9, 12.2   at most 20
power, mW              10.98          10.22          12.95                 7.58         14.99
DAC span, mV           46.0           34.9           45.9                  31.4         47.4         at least 30
offset after trim, mV  -0.36          -0.28          -0.37                 -0.25        -0.39        within 1.5
=====================  =============  =============  ====================  ===========  ===========  ===========

The settling of the two passive crossings is given at -20 C and 105 C. Every row of the specification that holds at these conditions is met, except saturation at slow and hot. There stage2's tails sit 56.6 mV below their vdss (0.115 V against 0.170 V), because the sense device of the bias block pulls vpw to vss when hot, which is what the stage2 pair needs at fast and hot. The specification holds saturation only at slow, 1.14 V and -20 C, where the row is met at +22.3 mV, and the crossing was kept on the pending list until the fifth round, where it is met at +19.1 mV. At ss with bcs passives, where the replica tail missed by 44.1 mV in the third round, the margin is +14.7 mV, and the project's row saturation_slow_bcs holds it in CI. The thinnest margins are at fast and hot with 1.14 V, where the gain at 0.85 V input common mode is 0.17 dB above its limit and the stage2 pair's margin at the THD peak is -0.1 mV, and at ff with wcs passives, where THD is 1.4 dB inside its limit and peaking 0.21 dB.

With the three blocks extracted
-------------------------------

Since commit 56da814 stage2 and the DAC are drawn and extracted as well as stage1, and stage2's pair is narrower (130 um), with its neutralising capacitors and degeneration resized for the drawn bandwidth. The passive crossings slow_bcs and fast_wcs, and the rows that the configuration keeps for the other crossings (gain_fast_cold, thd_slow_hot, thd_fast_low_supply, saturation_slow_bcs, and saturation and settling over temperature), ran in ``make check`` at that commit and are in the datasheet. Besides, ``signoff sim`` ran the crossings that had the thinnest margins before, with the circuits of commit 56da814:

======================================  ===================================  =====================
crossing                                figure                               result
======================================  ===================================  =====================
ff, wcs passives, 1.14 V, 60/80/105 C   THD                                  -33.01, -30.81,
                                                                             -28.53 dB
ff, bcs passives, 1.14 V, 105 C         gain at 0.75 and 0.85 V input        12.14, 12.03 dB
ff, bcs passives, 1.14 V, 105 C         bandwidth, peaking                   4.05 GHz, 0.36 dB
======================================  ===================================  =====================

THD at ff with wcs passives and 1.14 V, which missed in the fifth round at -27.69 dB, is met: the narrower pair runs at a larger overdrive and its drain stays 135 mV above its source at the signal peak. The gain at ff, 1.14 V and 0.85 V input is now the thinnest margin of the ranges, 0.03 dB. The ac bench at slow over temperature (20, 60 and 105 C, with the circuits of commit 5f6fac5, before the DAC's wiring was balanced) gave 3.15, 3.23 and 3.31 GHz at 0.75 V input, so the bandwidth is smallest cold, at the locked corner. The rest of the fifth round, the whole amplifier over temperature at every corner, was not run again with the three blocks extracted.

Over temperature
----------------

The fifth round ran at commit 111be12. Since that commit the bias block sets stage2's p-well line vpw and stage1's n-well line vnw from stage2's headroom. A comparator holds stage2's replica tail node hr against a PTAT target, and its output drives the p-well follower and the n-well sink. Before that commit a sense device switched the wells on temperature, and in the fourth round slow and hot (ss, 1.14 V, 105 C) missed saturation by 56.6 mV. The fifth round therefore runs the whole amplifier from -20 to 105 C at the three locked corners and at the two passive crossings, each corner keeping its process, supply and passives. As in the third and fourth rounds, stage1 is extracted and the bias block, stage2, the DAC and the termination are on the schematic with the route estimates.

The runs went one after another from the project's root, after ``make gds``:

.. code-block:: sh

   temps=-20,20,40,60,80,105
   for corner in typical slow fast_wcs; do
     taskset -c 6,7 signoff sim signoff/flurx.toml ac --corner $corner --at temp=$temps --out build/x_ac_$corner
   done
   for corner in typical slow fast_wcs; do
     taskset -c 6,7 signoff sim signoff/flurx.toml thd --corner $corner --at temp=$temps --out build/x_thd_$corner
   done
   for corner in typical slow fast slow_bcs fast_wcs; do
     taskset -c 6,7 signoff sim signoff/flurx.toml op --corner $corner --at temp=$temps --out build/x_op_$corner
   done

Each command ran two ngspice processes at once, because signoff takes its default ``-j`` from the CPU affinity. The set took 31 minutes of wall time, 27 of them in the THD runs, which took 73 to 105 s each. ``--at`` combines with the ``at`` of a row, so the ac runs also gave 0.75 and 0.85 V input common mode, and the THD runs were repeated at 1.14 V for the row thd_fast_low_supply. The thd command at fast_wcs ended with exit status 1 because that row missed.

The plan's targets are a saturation margin of at least 10 mV, THD of at most -30 dB, a vpw current of at most 5 uA and a gain of at least 12.3 dB. A figure outside a limit of the specification is marked (outside limit), and one that meets the limit but not the target is marked (outside target).

Gain, bandwidth and peaking are at 0.80 V input common mode, with the worst of 0.75 and 0.85 V in parentheses where it is worse. The pair margin is the stage2 pair's smallest vds less vdss over the THD cycle, and no row holds it.

========  ===========  =============  ==============  ===========  =======================  ===============
corner    temperature  gain, dB       bandwidth, GHz  peaking, dB  THD, dB                  pair margin, mV
========  ===========  =============  ==============  ===========  =======================  ===============
typical   -20 C        13.22 (13.18)  3.43 (3.40)     0.42 (0.43)  -33.80                   324.0
typical   20 C         13.51 (13.47)  3.53 (3.50)     0.45 (0.46)  -35.16                   222.2
typical   40 C         13.54 (13.49)  3.58 (3.55)     0.47 (0.48)  -35.79                   172.4
typical   60 C         13.49 (13.45)  3.63 (3.60)     0.48 (0.49)  -36.29                   123.1
typical   80 C         13.39 (13.34)  3.67 (3.65)     0.49 (0.50)  -36.46                   74.4
typical   105 C        13.15 (13.10)  3.73 (3.70)     0.50 (0.51)  -35.76                   15.5
slow      -20 C        14.69 (14.63)  3.09 (3.06)     0.43 (0.44)  -31.27                   293.7
slow      20 C         14.93 (14.86)  3.19 (3.15)     0.47 (0.48)  -32.85                   198.3
slow      40 C         14.92 (14.86)  3.23 (3.19)     0.48 (0.49)  -33.63                   152.1
slow      60 C         14.85 (14.79)  3.26 (3.23)     0.48 (0.49)  -34.29                   106.5
slow      80 C         14.72 (14.65)  3.29 (3.26)     0.48 (0.49)  -34.66                   61.6
slow      105 C        14.46 (14.39)  3.33 (3.29)     0.48         -34.26                   7.6
fast_wcs  -20 C        13.59 (13.55)  3.58 (3.56)     0.79 (0.80)  -34.68                   188.1
fast_wcs  20 C         13.71 (13.66)  3.70 (3.68)     0.84 (0.85)  -35.43                   90.9
fast_wcs  40 C         13.65 (13.60)  3.76 (3.74)     0.86 (0.87)  -35.23                   43.8
fast_wcs  60 C         13.50 (13.46)  3.82 (3.79)     0.88         -34.18                   -1.8
fast_wcs  80 C         13.25 (13.20)  3.87 (3.85)     0.89         -32.10                   -44.4
fast_wcs  105 C        12.63 (12.59)  3.95 (3.92)     0.90 (0.91)  -29.11 (outside target)  -91.6
========  ===========  =============  ==============  ===========  =======================  ===============

At slow the repeat at 1.14 V equals the run above, because slow is at 1.14 V already. At typical and fast_wcs it gives:

================  ===========  ======================  ===============
corner at 1.14 V  temperature  THD, dB                 pair margin, mV
================  ===========  ======================  ===============
typical           -20 C        -33.27                  291.2
typical           20 C         -34.65                  190.8
typical           40 C         -35.27                  142.0
typical           60 C         -35.70                  93.9
typical           80 C         -35.70                  46.9
typical           105 C        -34.59                  -9.0
fast_wcs          -20 C        -34.11                  182.4
fast_wcs          20 C         -34.78                  75.0
fast_wcs          40 C         -34.36                  23.8
fast_wcs          60 C         -32.85                  -23.7
fast_wcs          80 C         -30.37                  -65.6
fast_wcs          105 C        -27.69 (outside limit)  -109.3
================  ===========  ======================  ===============

The op bench gives the saturation margin at both input common modes, and post.log names the device that sets each. The devices of the extracted stage1 are renumbered, so each is named by the schematic device it is a finger of, with its extracted name in parentheses.

========  ===========  =============  =============  ===========================
corner    temperature  at 0.75 V, mV  at 0.85 V, mV  smaller margin set by
========  ===========  =============  =============  ===========================
typical   -20 C        61.7           61.6           DAC XMu5
typical   20 C         65.7           65.6           DAC XMu5
typical   40 C         66.7           66.6           DAC XMu5
typical   60 C         66.7           67.0           stage1 XMreplicatail (x305)
typical   80 C         64.0           66.7           stage1 XMreplicatail (x305)
typical   105 C        60.4           65.3           stage1 XMreplicatail (x305)
slow      -20 C        29.1           27.2           stage2 XMreplicatail
slow      20 C         30.8           28.7           stage2 XMtailn
slow      40 C         29.0           29.9           stage1 XMtailp (x329)
slow      60 C         25.9           31.4           stage1 XMtailp (x329)
slow      80 C         22.9           33.0           stage1 XMtailp (x329)
slow      105 C        19.1           24.6           stage1 XMtailp (x329)
fast      -20 C        56.2           56.1           DAC XMu5
fast      20 C         58.5           58.4           DAC XMu5
fast      40 C         58.8           58.7           DAC XMu5
fast      60 C         58.6           57.1           stage1 XMreplican (x313)
fast      80 C         57.8           48.6           stage1 XMreplican (x313)
fast      105 C        56.1           37.7           stage1 XMreplican (x313)
slow_bcs  -20 C        13.4           12.3           stage2 XMreplicatail
slow_bcs  20 C         17.3           15.9           stage2 XMreplicatail
slow_bcs  40 C         19.6           18.1           stage2 XMreplicatail
slow_bcs  60 C         21.2           19.6           stage2 XMtailn
slow_bcs  80 C         20.8           21.1           stage1 XMtailp (x329)
slow_bcs  105 C        16.8           20.2           stage1 XMtailp (x329)
fast_wcs  -20 C        96.8           96.8           DAC XMu5
fast_wcs  20 C         104.5          104.5          DAC XMu5
fast_wcs  40 C         107.5          107.4          DAC XMu5
fast_wcs  60 C         107.4          106.9          stage1 XMreplican (x313)
fast_wcs  80 C         104.7          100.5          stage1 XMreplican (x313)
fast_wcs  105 C        80.3           82.1           stage2 XMinp
========  ===========  =============  =============  ===========================

Tail currents are at 0.75 and 0.85 V input common mode, scaled to the 50 uA reference of 27 C as the op bench prints them. The well currents are the larger of the two common modes. A positive well current flows forward into the junctions of the well, and a negative one is the leakage of junctions held in reverse.

========  ===========  ===============  ===============  ===============  ===============
corner    temperature  stage1 tail, mA  stage2 tail, mA  vnw current, nA  vpw current, nA
========  ===========  ===============  ===============  ===============  ===============
typical   -20 C        1.453, 1.489     2.002, 2.002     0.0              0.0
typical   20 C         1.448, 1.482     2.007, 2.007     0.0              0.0
typical   40 C         1.447, 1.480     2.012, 2.012     0.1              0.0
typical   60 C         1.447, 1.478     2.018, 2.018     0.8              0.0
typical   80 C         1.447, 1.477     2.026, 2.026     4.4              0.0
typical   105 C        1.447, 1.476     2.038, 2.037     29.2             -0.1
slow      -20 C        1.313, 1.353     1.773, 1.771     0.1              0.0
slow      20 C         1.315, 1.353     1.785, 1.783     3.0              1.5
slow      40 C         1.316, 1.354     1.792, 1.790     13.9             8.2
slow      60 C         1.318, 1.355     1.801, 1.799     53.8             37.4
slow      80 C         1.319, 1.356     1.812, 1.810     178.9            149.3
slow      105 C        1.321, 1.357     1.828, 1.827     673.0            726.1
fast      -20 C        1.595, 1.628     2.268, 2.266     0.0              -0.1
fast      20 C         1.579, 1.609     2.248, 2.246     -0.1             -0.1
fast      40 C         1.573, 1.602     2.241, 2.240     -0.1             -0.1
fast      60 C         1.569, 1.597     2.238, 2.236     -0.2             -0.2
fast      80 C         1.565, 1.592     2.236, 2.235     -0.9             -0.3
fast      105 C        1.562, 1.588     2.238, 2.237     -5.2             -0.4
slow_bcs  -20 C        1.332, 1.371     1.802, 1.801     0.0              0.0
slow_bcs  20 C         1.336, 1.372     1.819, 1.818     2.1              0.3
slow_bcs  40 C         1.338, 1.374     1.828, 1.826     10.0             1.5
slow_bcs  60 C         1.340, 1.376     1.836, 1.835     39.8             6.7
slow_bcs  80 C         1.343, 1.377     1.845, 1.844     136.3            27.0
slow_bcs  105 C        1.346, 1.379     1.857, 1.856     528.3            133.3
fast_wcs  -20 C        1.577, 1.611     2.231, 2.229     0.0              -0.1
fast_wcs  20 C         1.561, 1.592     2.213, 2.212     -0.1             -0.1
fast_wcs  40 C         1.555, 1.585     2.209, 2.208     -0.1             -0.2
fast_wcs  60 C         1.550, 1.579     2.209, 2.208     -0.2             -0.2
fast_wcs  80 C         1.547, 1.575     2.210, 2.209     -0.8             -0.3
fast_wcs  105 C        1.543, 1.570     2.214, 2.213     -4.2             -0.4
========  ===========  ===============  ===============  ===============  ===============

Every figure meets its limit except THD at fast_wcs with 1.14 V and 105 C (-27.69 dB), a condition that no row of the configuration runs. At fast_wcs the stage2 pair leaves saturation at the signal peaks from 60 C up, and the same corner at 105 C has THD 0.9 dB outside the target at 1.26 V, the lowest gain (12.59 dB at 0.85 V) and the highest peaking (0.91 dB). Saturation is thinnest at slow_bcs and -20 C (12.3 mV, stage2's replica tail), and at slow and hot, where the fourth round missed, stage1's tail now sets it at +19.1 mV with 0.73 uA on vpw.

The third round
---------------

At commit 67c2d3c every row held at the crossings except saturation at slow and hot (-45.7 mV) and at ss with bcs passives (-44.1 mV), both set by stage2's tails on the same node. The thinnest margins were at ff with wcs passives, with THD 0.65 dB and peaking 0.06 dB inside their limits, and the gain at fast and hot with 1.14 V was 12.07 dB at 0.85 V input common mode.

The earlier rounds
------------------

At commit f38fd96 stage2 had rsil loads, which spread by 14 percent either way between bcs and wcs and drift by +3100 ppm/K. Seen from its DC drop, the load was 136 ohm at -20 C with bcs passives and 261 ohm at 105 C with wcs, against 185 ohm at typical. The locked corners never combine the lowest load with cold, because slow takes wcs and fast is hot. The first round therefore missed the gain at fast and cold (10.79 dB) and at ss with bcs (11.01 dB), and at ff with wcs the 0.69 V load drop put the stage2 pair 22 mV out of saturation, with 11.54 dB of gain and -26.9 dB of THD. Peaking at ff with wcs was 1.20 dB, because the rppd gate resistors of stage1 are 10 percent high at wcs and raise the inductor's Q. The DAC span missed at fast and cold (28.3 mV) and at ss with bcs (25.6 mV), as at slow.

The mend was rppd loads and shorter gate resistors (commit 40692af), together with the larger DAC unit of commit d513e4c, and the second round met every row but saturation on the schematic. In that round the vsw source XMpw of the bias block was 44 mV out of saturation at slow and hot, because its PTAT current through XRw lifted vsw to 0.91 V. XRw was shortened and the vsw line doubled, and the DAC units moved to L 0.8 um so that they keep their own margin at fast and 1.14 V (10 mV in the third round).

Block benches
-------------

bias_op, stage2_ac and stage2_thd fit the blocks as they are since commit 585eba1, but they were not run at the crossings. At the crossings the bias block is judged by the op bench (every biased device of the block is in its saturation margin, except the servo's comparator, well drivers and clamps, which the deck names with their reasons) and by the powerup bench (pb1, nbd, vsw, vnw and vpw settle within the band), and stage2 by the ac, op and thd benches.
