Corner crossings
================

The three corners that signoff holds pair process with supply, temperature and passives the way the plan expects them to bind. Slow (ss, 1.14 V, -20 C, wcs passives) binds headroom and fast (ff, 1.26 V, 105 C, bcs passives) binds gain. The specification's ranges also allow the other pairings, and the crossings below were run outside CI on the schematic netlists with estimated wire loads. The first round, at commit f38fd96, found misses at three crossings, which led to the stage2 loads and gate resistors of commit 40692af. The second round ran on that commit, and its figures are the ones given here.

==========================  =======  ======  ===========  ========
crossing                    process  supply  temperature  passives
==========================  =======  ======  ===========  ========
slow and hot                ss       1.14 V  105 C        wcs
fast and cold               ff       1.26 V  -20 C        bcs
fast and hot at low supply  ff       1.14 V  105 C        bcs
ss with bcs                 ss       1.14 V  -20 C        bcs
ff with wcs                 ff       1.26 V  105 C        wcs
==========================  =======  ======  ===========  ========

In the first round every crossing ran the whole-amplifier benches ac, op, thd and powerup, the trim bench, and the block benches stage1_ac and dac_dc. In the second round the block benches were not run again. The ac bench also ran at 0.75 and 0.85 V input common mode, because the rows of the project's own configuration add those two points. Passives here mean res, cap and hbt together.

How they were run
-----------------

The first three crossings are a locked corner with one value moved, so they ran as ``signoff sim`` with ``--corner`` and ``--at``. ``--at`` sets only vdd, temperature and deck parameters, and refuses res, cap or hbt because no deck uses them. The two passive crossings therefore ran from a scratch configuration, build/crossings.toml, which is not committed. It includes signoff/flurx.toml and adds two corners:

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

Figures of the second round at commit 40692af. Gain, bandwidth and peaking are at 0.80 V input common mode, with the smallest of 0.75 and 0.85 V in parentheses where it is lower. Saturation is the smaller of 0.75 and 0.85 V. Power has a row only at typical.

===================  ============  ============  ============  ============  ============  ===========
figure               slow and hot  fast and     fast and hot  ss with bcs   ff with wcs   limit
                                   cold         at 1.14 V
===================  ============  ============  ============  ============  ============  ===========
gain, dB             13.95         12.61        12.23 (12.17) 12.98 (12.92) 12.71 (12.66) at least 12
bandwidth, GHz       3.46 (3.42)   3.68 (3.65)  3.92 (3.89)   3.31 (3.27)   3.95 (3.92)   at least 3
peaking, dB          0.50          0.48         0.48          0.17          0.95          at most 1
saturation, mV       -44.0         64.3         6.2           -40.4         20.5          at least 0
THD, dB              -37.0         -34.4        -35.0         -32.2         -29.3         at most -28
settling, ns         13.9          11.4         10.6          17.4          10.7          at most 20
power, mW            10.65         9.75         12.29         7.30          14.05
DAC span, mV         47.4          36.5         47.4          33.0          48.6          at least 30
offset after trim    -0.37         -0.29        -0.38         -0.26         -0.40         within 1.5
===================  ============  ============  ============  ============  ============  ===========

Every row of the specification that holds at these conditions is met, except saturation. The specification holds saturation at slow, 1.14 V and -20 C, where it is pending (the note "Saturation at slow, three attempts"), and ss with bcs passives is that same case, set by the stage2 tails. At slow and hot the margin is set by XMpw, the vsw source of the bias block. Its PTAT current through XRw lifts vsw to 0.91 V, so that XMpw keeps 0.23 V where it needs 0.27 V. vsw only sets the high level of the DAC's switch drivers, and the DAC's unit and carry steps held at that crossing in the first round. This case is listed in signoff/pending as a project item.

The first round
---------------

At commit f38fd96 stage2 had rsil loads, which spread by 14 percent either way between bcs and wcs and drift by +3100 ppm/K. Seen from its DC drop, the load was 136 ohm at -20 C with bcs passives and 261 ohm at 105 C with wcs, against 185 ohm at typical. The locked corners never combine the lowest load with cold, because slow takes wcs and fast is hot. The first round therefore missed the gain at fast and cold (10.79 dB) and at ss with bcs (11.01 dB), and at ff with wcs the 0.69 V load drop put the stage2 pair 22 mV out of saturation, with 11.54 dB of gain and -26.9 dB of THD. Peaking at ff with wcs was 1.20 dB, because the rppd gate resistors of stage1 are 10 percent high at wcs and raise the inductor's Q. The DAC span missed at fast and cold (28.3 mV) and at ss with bcs (25.6 mV), as at slow.

The mend was rppd loads of about 196 ohm and gate resistors of 1.1 um (commit 40692af), together with the larger DAC unit of commit d513e4c. It costs bandwidth at slow, 3.18 GHz at 0.75 V input common mode against a target of 3.3 GHz on the schematic, and gain at fast, 12.26 dB against a target of 12.5 dB.

Block benches not run
---------------------

bias_op and stage2_ac no longer fit the revised bias and were not run at the crossings. bias_op still reads the nb1 and nb2 diodes that the bias block no longer has, so ngspice stops with an error at typical too. stage2_ac feeds nb2 from a 150 uA source into a diode, where the revised stage2 takes its line current into a replica pair. At the crossings the bias block is judged by the op bench (every biased device of the block is in its saturation margin) and by the powerup bench (pb1, nbd, vsw and vnw settle within the band), and stage2 by the ac, op and thd benches.

Commands and CPU time
---------------------

The second round ran each of ac, op, thd and powerup as below, and trim with ``--samples 0``, on six cores.

.. code-block:: text

   signoff sim --out build/xrun/slow_hot/BENCH signoff/flurx.toml BENCH --corner slow --at temp=105
   signoff sim --out build/xrun/fast_cold/BENCH signoff/flurx.toml BENCH --corner fast --at temp=-20
   signoff sim --out build/xrun/fast_low/BENCH signoff/flurx.toml BENCH --corner fast --at vdd=1.14
   signoff sim --out build/xrun/slow_bcs/BENCH build/crossings.toml BENCH --corner slow_bcs
   signoff sim --out build/xrun/fast_wcs/BENCH build/crossings.toml BENCH --corner fast_wcs

The 25 runs took 5 min 0 s of CPU and 52 s of wall time. The first round's 45 runs, pinned to two cores with ``-j 2``, took 217 s of CPU.
