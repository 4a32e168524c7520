Corner crossings
================

The three locked corners pair process with supply, temperature and passives the way the plan expects them to bind. Slow (ss, 1.14 V, -20 C, wcs passives) binds headroom and fast (ff, 1.26 V, 105 C, bcs passives) binds gain. The specification's ranges also allow the other pairings, and the crossings below were run outside CI in three rounds. The first round, at commit f38fd96, found misses at three crossings, which led to the stage2 loads and gate resistors of commit 40692af, and the second round confirmed that commit. The third round ran on commit 67c2d3c, after the core was drawn and stage1 was tuned again on its extraction, and its figures are the ones given here. Every figure of the third round has stage1 extracted and the other blocks on the schematic with the route estimates.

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

Figures of the third round at commit 67c2d3c. The three crossings with ``--at`` come from ``signoff sim`` (commands below). The two passive ones come from the signoff run of the same commit, where they are corners, and their saturation, power and offset from ``signoff sim`` of op, powerup and trim at those corners, which no row runs there. Gain, bandwidth and peaking are at 0.80 V input common mode, with the smallest of 0.75 and 0.85 V in parentheses where it is lower. Saturation is the smaller of 0.75 and 0.85 V. Power has a row only at typical.

=====================  =============  =============  ====================  ===========  ===========  ===========
figure                 slow and hot   fast and cold  fast and hot, 1.14 V  ss with bcs  ff with wcs  limit
=====================  =============  =============  ====================  ===========  ===========  ===========
gain, dB               13.85 (13.78)  12.63 (12.59)  12.13 (12.07)         12.99        12.54        at least 12
bandwidth, GHz         3.55 (3.52)    3.75 (3.73)    4.01 (3.98)           3.37         4.02         at least 3
peaking, dB            0.60           0.41           0.42                  0.16         0.94         at most 1
saturation, mV         -45.7          48.0           10.0                  -44.1        20.5         at least 0
THD, dB                -36.6          -33.9          -34.7                 -31.8        -28.7        at most -28
settling, ns           16.6           12.4           10.9                  17.2         13.3         at most 20
power, mW              10.69          9.80           12.37                 7.33         14.12
DAC span, mV           45.9           35.0           46.2                  31.2         47.5         at least 30
offset after trim, mV  -0.36          -0.28          -0.37                 -0.25        -0.39        within 1.5
=====================  =============  =============  ====================  ===========  ===========  ===========

Every row of the specification that holds at these conditions is met, except saturation at slow and hot and at ss with bcs passives. At slow and hot it is set by the stage2 tails (0.124 V against a vdss of 0.170 V), and at ss with bcs by stage2's replica tail, which sits on the same node. The specification holds saturation only at slow, 1.14 V and -20 C, where the same tails miss by 42.9 mV and the row is pending (the note "Saturation at slow, three attempts"). The thinnest margins are at ff with wcs passives, where the load drop is largest: THD is 0.65 dB inside its limit and peaking 0.06 dB.

The earlier rounds
------------------

At commit f38fd96 stage2 had rsil loads, which spread by 14 percent either way between bcs and wcs and drift by +3100 ppm/K. Seen from its DC drop, the load was 136 ohm at -20 C with bcs passives and 261 ohm at 105 C with wcs, against 185 ohm at typical. The locked corners never combine the lowest load with cold, because slow takes wcs and fast is hot. The first round therefore missed the gain at fast and cold (10.79 dB) and at ss with bcs (11.01 dB), and at ff with wcs the 0.69 V load drop put the stage2 pair 22 mV out of saturation, with 11.54 dB of gain and -26.9 dB of THD. Peaking at ff with wcs was 1.20 dB, because the rppd gate resistors of stage1 are 10 percent high at wcs and raise the inductor's Q. The DAC span missed at fast and cold (28.3 mV) and at ss with bcs (25.6 mV), as at slow.

The mend was rppd loads and shorter gate resistors (commit 40692af), together with the larger DAC unit of commit d513e4c, and the second round met every row but saturation on the schematic. In that round the vsw source XMpw of the bias block was 44 mV out of saturation at slow and hot, because its PTAT current through XRw lifted vsw to 0.91 V. XRw was shortened and the vsw line doubled, and the DAC units moved to L 0.8 um so that they keep their own margin at fast and 1.14 V (10 mV in the third round).

Block benches not run
---------------------

bias_op and stage2_ac no longer fit the revised bias and were not run at the crossings. bias_op still reads the nb1 and nb2 diodes that the bias block no longer has, so ngspice stops with an error at typical too. stage2_ac feeds nb2 from a 150 uA source into a diode, where the revised stage2 takes its line current into a replica pair. At the crossings the bias block is judged by the op bench (every biased device of the block is in its saturation margin) and by the powerup bench (pb1, nbd, vsw and vnw settle within the band), and stage2 by the ac, op and thd benches.

Commands and CPU time
---------------------

The third round ran each of ac, op, thd and powerup as below, and trim with ``--samples 0``, on eight cores.

.. code-block:: text

   signoff sim --out build/xrun/slow_hot/BENCH signoff/flurx.toml BENCH --corner slow --at temp=105
   signoff sim --out build/xrun/fast_cold/BENCH signoff/flurx.toml BENCH --corner fast --at temp=-20
   signoff sim --out build/xrun/fast_low/BENCH signoff/flurx.toml BENCH --corner fast --at vdd=1.14

The 15 runs took 6 min 31 s of CPU and 54 s of wall time (the core's extraction included). The first round's 45 runs, pinned to two cores with ``-j 2``, took 217 s of CPU, and the second round's 25 runs 5 min 0 s.
