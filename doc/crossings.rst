Corner crossings
================

The three corners that signoff holds pair process with supply, temperature and passives the way the plan expects them to bind. Slow (ss, 1.14 V, -20 C, wcs passives) binds headroom and fast (ff, 1.26 V, 105 C, bcs passives) binds gain. The specification's ranges also allow the other pairings, and the crossings below were each run once outside CI, on the schematic netlists with estimated wire loads, at commit f38fd96.

==========================  =======  ======  ===========  ========
crossing                    process  supply  temperature  passives
==========================  =======  ======  ===========  ========
slow and hot                ss       1.14 V  105 C        wcs
fast and cold               ff       1.26 V  -20 C        bcs
fast and hot at low supply  ff       1.14 V  105 C        bcs
ss with bcs                 ss       1.14 V  -20 C        bcs
ff with wcs                 ff       1.26 V  105 C        wcs
==========================  =======  ======  ===========  ========

Every crossing ran the whole-amplifier benches ac, op, thd and powerup, the trim bench, and the block benches stage1_ac and dac_dc. The ac bench also ran at 0.75 and 0.85 V input common mode, because the rows of the project's own configuration add those two points. Passives here mean res, cap and hbt together.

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

The trim bench ran as ``signoff sim ... trim --samples 2``, which gives the nominal run (no mismatch, judged by the DAC span row) and mismatch samples 1 and 2 (seeds 1 and 2). ``make trim`` and ``python3 -m flurx.trim_bench --corner`` read only the three locked corners, and signoff takes no single sample.

Locked corners at the same commit
---------------------------------

For comparison, the same benches at the three locked corners. Power is held only at typical, and settling is given at -20 C and 105 C.

=====================================  ==========  =============  =============  =============
figure                                 limit       typical        slow           fast
=====================================  ==========  =============  =============  =============
ac gain, 0.80 V input                  12 dB min   13.02          12.82          12.70
ac gain, 0.75 / 0.85 V input           12 dB min                  12.89 / 12.75
ac bandwidth, 0.80 V input             3 GHz min   3.66           3.41           3.96
ac bandwidth, 0.75 / 0.85 V input      3 GHz min                  3.37 / 3.44
ac peaking, 0.80 V input               1 dB max    0.79           0.80           0.76
ac peaking, 0.75 / 0.85 V input        1 dB max                   0.77 / 0.82
op saturation margin                   0 mV min    71.8           -38.6          18.3
thd                                    -28 dB max  -35.2          -31.8          -31.5
powerup settling, -20 / 105 C          20 ns max   12.6 / 10.8    15.2 / 14.1    10.4 at 105 C
powerup power                          11 mW max   9.77           7.01           13.84
trim DAC span, nominal                 30 mV min   31.5           26.6 missed    37.7
trim offset, nominal and samples 1, 2  1.5 mV max  -0.25 to 0.48  -0.21 to 0.16  -0.30 to -0.16
stage1_ac midp common mode                         0.751 V        0.630 V        0.881 V
stage1_ac gain / bandwidth / peaking               2.51 / 4.82 /  2.92 / 4.43 /  2.15 / 5.21 /
                                                   1.24           1.26           1.17
dac_dc unit current                                8.88 uA        6.91 uA        11.86 uA
=====================================  ==========  =============  =============  =============

Note that the DAC span already misses at slow, a locked corner, and is on the pending list. Fast was run for power and settling at 105 C only.

Slow and hot
------------

ss, 1.14 V, 105 C, wcs passives.

==============================  ==========================  ==========  ======
figure                          value                       limit       result
==============================  ==========================  ==========  ======
ac gain                         15.02 dB (15.10 / 14.94)    12 dB min   met
ac bandwidth                    3.32 GHz (3.28 / 3.35)      3 GHz min   met
ac peaking                      0.63 dB (0.61 / 0.64)       1 dB max    met
op saturation margin            -44.0 mV (XMpw of bias)     0 mV min    missed
thd                             -35.3 dB                    -28 dB max  met
powerup settling                14.1 ns                     20 ns max   met
powerup power                   10.35 mW                    typical     no row
trim DAC span                   36.9 mV (34.8, 36.5)        30 mV min   met
trim offset after trim          -0.29 mV (-0.06, -0.11)     1.5 mV max  met
stage1_ac                       midp 0.661 V, +2.96 dB,                 works
                                4.72 GHz, 1.23 dB peaking
dac_dc                          unit 10.6 uA, search step               works
                                0.499 LSB, carry steps
                                within 1e-4 LSB
==============================  ==========================  ==========  ======

Figures in parentheses are at 0.75 and 0.85 V input common mode for ac, and for samples 1 and 2 for trim. This holds for every table below. A sample's span is the smaller side, which also loses the sample's own offset, so it sits below the nominal span. The row holds the nominal run.

Fast and cold
-------------

ff, 1.26 V, -20 C, bcs passives.

==============================  ==========================  ==========  ======
figure                          value                       limit       result
==============================  ==========================  ==========  ======
ac gain                         10.79 dB (10.84 / 10.75)    12 dB min   missed
ac bandwidth                    3.98 GHz (3.95 / 4.00)      3 GHz min   met
ac peaking                      0.89 dB (0.88 / 0.91)       1 dB max    met
op saturation margin            77.4 mV                     0 mV min    met
thd                             -33.6 dB (-33.2 at 1.14 V)  -28 dB max  met
powerup settling                11.0 ns                     20 ns max   met
powerup power                   9.55 mW                     typical     no row
trim DAC span                   28.3 mV (22.5, 26.1)        30 mV min   missed
trim offset after trim          -0.22 mV (-0.27, 0.13)      1.5 mV max  met
stage1_ac                       midp 0.848 V, +2.13 dB,                 works
                                4.90 GHz, 1.23 dB peaking
dac_dc                          unit 7.9 uA, search step                works
                                0.501 LSB, carry steps
                                within 1e-4 LSB
==============================  ==========================  ==========  ======

Fast and hot at low supply
--------------------------

ff, 1.14 V, 105 C, bcs passives.

==============================  ==========================  ==========  ======
figure                          value                       limit       result
==============================  ==========================  ==========  ======
ac gain                         12.71 dB (12.77 / 12.65)    12 dB min   met
ac bandwidth                    3.85 GHz (3.82 / 3.88)      3 GHz min   met
ac peaking                      0.66 dB (0.65 / 0.67)       1 dB max    met
op saturation margin            6.2 mV (stage1 replica      0 mV min    met
                                pair at 0.85 V input)
thd                             -32.0 dB                    -28 dB max  met
powerup settling                10.6 ns (11.7 at -20 C)     20 ns max   met
powerup power                   12.01 mW                    typical     no row
trim DAC span                   37.0 mV (27.9, 33.2)        30 mV min   met
trim offset after trim          -0.30 mV (-0.04, -0.20)     1.5 mV max  met
stage1_ac                       midp 0.766 V, +2.22 dB,                 works
                                5.07 GHz, 1.05 dB peaking
dac_dc                          unit 11.5 uA, search step               works
                                0.501 LSB, carry steps
                                within 1e-4 LSB
==============================  ==========================  ==========  ======

ss with bcs passives
--------------------

ss, 1.14 V, -20 C, bcs passives.

==============================  ==========================  ==========  ======
figure                          value                       limit       result
==============================  ==========================  ==========  ======
ac gain                         11.01 dB (11.08 / 10.95)    12 dB min   missed
ac bandwidth                    3.60 GHz (3.56 / 3.64)      3 GHz min   met
ac peaking                      0.50 dB (0.48 / 0.52)       1 dB max    met
op saturation margin            -40.7 mV (stage2 replica    0 mV min    missed
                                tail)
thd                             -31.4 dB                    -28 dB max  met
powerup settling                16.7 ns                     20 ns max   met
powerup power                   7.16 mW                     typical     no row
trim DAC span                   25.6 mV (25.2, 24.5)        30 mV min   missed
trim offset after trim          -0.20 mV (0.01, 0.07)       1.5 mV max  met
stage1_ac                       midp 0.633 V, +2.98 dB,                 works
                                4.37 GHz, 0.78 dB peaking
dac_dc                          unit 6.8 uA, search step                works
                                0.498 LSB, carry steps
                                within 1e-4 LSB
==============================  ==========================  ==========  ======

ff with wcs passives
--------------------

ff, 1.26 V, 105 C, wcs passives.

==============================  ==========================  ==========  ======
figure                          value                       limit       result
==============================  ==========================  ==========  ======
ac gain                         11.54 dB (11.57 / 11.51)    12 dB min   missed
ac bandwidth                    3.92 GHz (3.90 / 3.94)      3 GHz min   met
ac peaking                      1.20 dB (1.20 / 1.20)       1 dB max    missed
op saturation margin            -21.9 mV (stage2 pair)      0 mV min    missed
thd                             -26.9 dB (-26.3 at 1.14 V)  -28 dB max  missed
powerup settling                10.7 ns                     20 ns max   met
powerup power                   13.68 mW                    typical     no row
trim DAC span                   36.4 mV (28.3, 32.7)        30 mV min   met
trim offset after trim          -0.31 mV (-0.27, -0.25)     1.5 mV max  met
stage1_ac                       midp 0.876 V, +2.06 dB,                 works
                                5.15 GHz, 1.64 dB peaking
dac_dc                          unit 12.1 uA, search step               works
                                0.501 LSB, carry steps
                                within 1e-4 LSB
==============================  ==========================  ==========  ======

Why the misses happen
---------------------

Stage2's gain is its pair's gm times its rsil load, and that load moves more than anything else in the amplifier. rsil spreads by 14 percent either way between bcs and wcs and has a temperature coefficient of +3100 ppm/K. An operating point printed from copies of the ac runs gives the load, seen from its DC drop, as 136 ohm at -20 C with bcs passives and 261 ohm at 105 C with wcs, against 185 ohm at typical. The pair's gm moves only from 21 to 27 mS over the same cases. The locked corners never combine the lowest load with cold, because slow takes wcs and fast is hot.

- Gain at fast and cold and at ss with bcs is lost because the load is at its lowest there (gm times load is 3.4 and 2.9, against 4.4 at typical).
- At ff with wcs the load is at its highest, and the reference is at 63 uA, so the load drop reaches 0.69 V. The outputs sit at 0.57 V, the stage2 pair leaves saturation by 22 mV, and the gain falls to 11.54 dB while THD rises to -26.9 dB.
- Peaking at ff with wcs comes from stage1. Its active-inductor gate resistors are rppd, 10 percent high at wcs, which raises the inductor's Q (stage1 alone peaks by 1.64 dB there). With the gate resistors set back to their bcs value in a copy of that run, the whole response peaks by 0.75 dB.
- The input-referred DAC span is the DAC current over stage1's transconductance. Both follow the reference, so in moderate inversion their ratio goes as the thermal voltage, and the span falls with absolute temperature. It is 31.5 mV at typical and 26.6 mV at slow, within 0.1 mV of 253/300 of the typical figure. At fast the pair is nearer strong inversion and the span falls less (37.7 mV hot, 28.3 mV cold). bcs passives lower it a little further, because a smaller degeneration resistor raises stage1's transconductance.
- The saturation miss at ss with bcs is the known slow one (the stage2 replica tail at 0.08 V). At slow and hot the vsw source XMpw of the bias block sets the margin, because its PTAT current through XRw lifts vsw to 0.91 V and leaves XMpw 0.23 V where it needs 0.27 V.

Every block kept working at every crossing. The DAC's carry steps stayed within 1e-4 LSB of two units and its search step within 0.003 LSB of half an LSB, stage1 kept its peak between 1.6 and 1.8 GHz, and the amplifier settled inside 17 ns after power-up.

Block benches not run
---------------------

bias_op and stage2_ac no longer fit the revised bias and were not run at the crossings. bias_op still reads the nb1 and nb2 diodes that the bias block no longer has, so ngspice stops with an error at typical too. stage2_ac feeds nb2 from a 150 uA source into a diode, where the revised stage2 takes its line current into a replica pair, so it runs stage2 at 0.8 mA instead of about 4 mA. At the crossings the bias block is judged by the op bench (every biased device of the block is in its saturation margin) and by the powerup bench (pb1, nbd, vsw and vnw settle within the band), and stage2 by the ac, op and thd benches.

Commands and CPU time
---------------------

Every run was pinned to two cores with ``taskset``, and each run's folder is the ``--out`` folder of its command.

.. code-block:: text

   signoff sim -j 2 --out build/crossings/slow_hot/BENCH signoff/flurx.toml BENCH --corner slow --at temp=105
   signoff sim -j 2 --out build/crossings/fast_cold/BENCH signoff/flurx.toml BENCH --corner fast --at temp=-20
   signoff sim -j 2 --out build/crossings/fast_hot_low/BENCH signoff/flurx.toml BENCH --corner fast --at vdd=1.14
   signoff sim -j 2 --out build/crossings/slow_bcs/BENCH build/crossings.toml BENCH --corner slow_bcs --at temp=-20
   signoff sim -j 2 --out build/crossings/fast_wcs/BENCH build/crossings.toml BENCH --corner fast_wcs --at temp=105

BENCH is each of ac, op, stage1_ac, dac_dc, thd and powerup, and for trim ``--samples 2`` follows the command. The locked corners ran as ``signoff sim -j 2 --out build/corners/BENCH signoff/flurx.toml BENCH --corner typical,slow,fast``, with ``--samples 2`` for trim, and ac and thd ran without ``--corner``, which takes each row's own corners.

The 45 crossing runs took 217 s of CPU in all, signoff's own time included.

=========  =====  ==================================================
bench      CPU    note
=========  =====  ==================================================
ac         9.2 s  three points a crossing (0.80, 0.75 and 0.85 V)
op         9.8 s
thd        89 s   two runs a crossing, since the 1.14 V row adds one
powerup    79 s   three runs at fast and hot at low supply
trim       39 s   nominal and two samples a crossing
stage1_ac  7.2 s
dac_dc     13 s
=========  =====  ==================================================
