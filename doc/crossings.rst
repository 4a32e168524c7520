Corner crossings
================

The three locked corners pair process with supply, temperature and passives the way the plan expects them to bind. Slow (ss, 1.14 V, -20 C, wcs passives) binds headroom and fast (ff, 1.26 V, 105 C, bcs passives) binds gain. The specification's ranges also allow the other pairings, and the crossings below were run outside CI in three rounds. The first round, at commit f38fd96, found misses at three crossings, which led to the stage2 loads and gate resistors of commit 40692af, and the second round confirmed that commit. The third round ran on commit 67c2d3c, after the core was drawn and stage1 was tuned again on its extraction. The fourth round ran on commit b90c232, after stage2's pair moved into its forward-biased p-well and the bias lines were made faster, and its figures are the ones given here. Every figure of the third and fourth rounds has stage1 extracted and the other blocks on the schematic with the route estimates.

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

The settling of the two passive crossings is given at -20 C and 105 C. Every row of the specification that holds at these conditions is met, except saturation at slow and hot. There stage2's tails sit 56.6 mV below their vdss (0.115 V against 0.170 V), because the sense device of the bias block pulls vpw to vss when hot, which is what the stage2 pair needs at fast and hot. The specification holds saturation only at slow, 1.14 V and -20 C, where the row is met at +22.3 mV, and the crossing stays on the pending list. At ss with bcs passives, where the replica tail missed by 44.1 mV in the third round, the margin is +14.7 mV, and the project's row saturation_slow_bcs holds it in CI. The thinnest margins are at fast and hot with 1.14 V, where the gain at 0.85 V input common mode is 0.17 dB above its limit and the stage2 pair's margin at the THD peak is -0.1 mV, and at ff with wcs passives, where THD is 1.4 dB inside its limit and peaking 0.21 dB.

The third round
---------------

At commit 67c2d3c every row held at the crossings except saturation at slow and hot (-45.7 mV) and at ss with bcs passives (-44.1 mV), both set by stage2's tails on the same node. The thinnest margins were at ff with wcs passives, with THD 0.65 dB and peaking 0.06 dB inside their limits, and the gain at fast and hot with 1.14 V was 12.07 dB at 0.85 V input common mode.

The earlier rounds
------------------

At commit f38fd96 stage2 had rsil loads, which spread by 14 percent either way between bcs and wcs and drift by +3100 ppm/K. Seen from its DC drop, the load was 136 ohm at -20 C with bcs passives and 261 ohm at 105 C with wcs, against 185 ohm at typical. The locked corners never combine the lowest load with cold, because slow takes wcs and fast is hot. The first round therefore missed the gain at fast and cold (10.79 dB) and at ss with bcs (11.01 dB), and at ff with wcs the 0.69 V load drop put the stage2 pair 22 mV out of saturation, with 11.54 dB of gain and -26.9 dB of THD. Peaking at ff with wcs was 1.20 dB, because the rppd gate resistors of stage1 are 10 percent high at wcs and raise the inductor's Q. The DAC span missed at fast and cold (28.3 mV) and at ss with bcs (25.6 mV), as at slow.

The mend was rppd loads and shorter gate resistors (commit 40692af), together with the larger DAC unit of commit d513e4c, and the second round met every row but saturation on the schematic. In that round the vsw source XMpw of the bias block was 44 mV out of saturation at slow and hot, because its PTAT current through XRw lifted vsw to 0.91 V. XRw was shortened and the vsw line doubled, and the DAC units moved to L 0.8 um so that they keep their own margin at fast and 1.14 V (10 mV in the third round).

Block benches
-------------

bias_op, stage2_ac and stage2_thd fit the blocks as they are since commit 585eba1, but they were not run at the crossings. At the crossings the bias block is judged by the op bench (every biased device of the block is in its saturation margin, except the well sense devices and clamp, which the deck names with their reasons) and by the powerup bench (pb1, nbd, vsw, vnw and vpw settle within the band), and stage2 by the ac, op and thd benches.
