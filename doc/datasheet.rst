flurx datasheet
===============

flurx is the linear preamplifier that sits between the input of a 10 Gb/s PAM4 lane (5 GBaud) and its slicers. It takes a DC-coupled differential signal of up to 150 mVppd at 0.75 to 0.85 V common mode, terminates it in 100 ohm, and gives about 13 dB of gain over 3 GHz into the input pair of a StrongARM slicer. Its distortion is low enough that the four PAM4 levels stay evenly spaced. A 6-bit trim DAC cancels the input offset, and its code is found once at production test and held on pins. flurx is built in IHP SG13G2 on sg13_lv devices and runs from one 1.14 to 1.26 V supply over -20 to 105 C.

How it works
------------

The signal passes two stages. The first is an NMOS pair with split tails and an rppd degeneration resistor, loaded by PMOS active inductors. Each inductor's gate reaches its drain through an rppd resistor that carries no DC current, so the load looks like a resistor at low frequency and rises like an inductor towards the band edge, which extends the bandwidth of the pair. A PMOS bleed beside each inductor carries most of the pair's current. This keeps the inductor near threshold and midp/midn high enough for the second stage. The first stage runs near unity gain, isolates the input and takes the trim current.

The second stage is an NMOS pair with rppd loads and a small rppd degeneration (about 1 ohm, five pieces in parallel) between its split tails. It gives most of the gain and the output common mode that the slicer needs. Cross-coupled MIM capacitors cancel its gate-drain capacitance, so that the Miller term stays off midp. Nothing shapes its response beyond that, so its output pole, together with stage1's peaking, sets the band edge. The pair and its replica sit in an isolated p-well on the line vpw. At slow and cold the well is forward-biased by about 0.48 V against the pair's sources, which lowers the pair's gate-source voltage by about 60 mV and keeps the tails in saturation although midp sits lowest there.

Every bias comes from one reference current through the bias block. Each stage's tails take their gate from a small replica of the stage, whose tail sits at the real tail's drain voltage, so the tail currents follow the reference over process and temperature. In stage1 the current that lifts the replica's drain above the tail gate is sunk from the DAC's nbd line, so the tails do not follow the input common mode either. The n-well of the inductors and bleeds sits on vnw, and a forward bias there lowers the inductors' threshold and lifts midp. Both well lines follow stage2's headroom. stage2 brings out hr, its replica's tail node, and the bias block compares it with a target, a PTAT current through rppd, about 40 mV above the tails' vdss at slow and cold. Where stage2 lacks headroom, at slow and at every temperature, the comparator drives both wells to their full forward bias, about 0.5 V on each, limited by a clamp. Where it has plenty, at fast and at every temperature, it takes both away, so midp sits lower and the stage2 pair keeps its threshold high, which is what its drain needs at the signal peak. At typical hr sits near the target, and the loop regulates it there with part of the bias (vpw 0.21 to 0.30 V). vpw is driven by a follower and vnw through a 2.5 kohm line, so the only slow node of the loop is the comparator's output.

The DAC steers 63 unit currents to midp or midn, so its differential current is (2 code - 63) units, and its common-mode part does not move with the code. A half-unit cell driven by search pulls the output down by half an LSB during the trim search.

Pins
----

===========  =========  ==========================================================================================
pin          direction  function
===========  =========  ==========================================================================================
inp, inn     input      differential input, 100 ohm between the pins, DC-coupled, common mode from the driver
outp, outn   output     differential output into the slicer's input pair
d5 to d0     input      trim code, CMOS levels, d5 the MSB; a higher code pushes outp above outn
search       input      CMOS level, high only during the trim search, low in operation
pd           input      CMOS level, high powers the amplifier down (see Modes)
iref         input      reference current sunk into the pin from vdd (see below)
vdd          supply     1.14 to 1.26 V
vss          supply     ground
===========  =========  ==========================================================================================

Interface
---------

**Reference current.** flurx expects a current proportional to absolute temperature into iref: 50 uA at 27 C, that is 50 uA x T / 300.15 K (42.2 uA at -20 C, 63.0 uA at 105 C). Such a current comes from the chip's central bias generator. The transconductance of a device in moderate inversion follows its current over the thermal voltage, so a PTAT reference holds the gain nearly constant over temperature. iref is the drain and gate of an NMOS diode. With a reference that is constant over temperature, the gain would fall at fast and hot, where it is already lowest.

**Code pins.** d5 to d0 and search are CMOS levels between vss and vdd. They drive static inverters and draw no current once settled. In operation search is low and the code is the one found at production test. Code 32 is the middle of the range, at which the DAC adds one unit of differential current.

**Input.** The inputs are DC-coupled, because the stage ahead (a continuous-time equaliser) drives them directly. The input common mode must lie between 0.75 and 0.85 V. Each leg of the termination is 50 ohm to a centre tap that a 1 pF MIM capacitor holds at AC ground, so the termination sets no DC level of its own. The figures below are for a driver of 50 ohm a side.

**Output and load.** The outputs are specified into the input pair of a StrongARM slicer: two sg13_lv_nmos of W 4 um and L 0.13 um over a tail that is on, as in benches/slicer_load.spice. The 20 fF route estimate on each output is included. A heavier load costs bandwidth directly, because the output pole of the second stage sets the band edge together with stage1's peaking.

Operating conditions
--------------------

=================================  ==========================================
condition                          range
=================================  ==========================================
supply vdd                         1.14 to 1.26 V
junction temperature               -20 to 105 C
reference current into iref        50 uA x T / 300.15 K
input common mode                  0.75 to 0.85 V
input swing                        up to 150 mVppd differential at the pins
source impedance                   50 ohm a side
load                               slicer input pair as above
=================================  ==========================================

The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, wcs passives) and fast (ff, 1.26 V, 105 C, bcs passives). Two passive crossings are checked as well: slow with bcs passives and fast with wcs passives.

Results
-------

All figures below come from one run, ``signoff run signoff/flurx.toml`` in ``make check`` of ``bash .ci/run`` at commit a9fa75b, except where a row names another. The blocks column says what was simulated. "Three extracted" means that stage1, stage2 and the trim DAC came from their drawn layouts with their extracted wiring, while the termination and the bias block came from their schematics, with the estimated routes between blocks. Every whole-amplifier bench runs this way. signoff's own table labels every figure "on the schematic", which is wrong for these benches and for the model, and is kept as a tool row in signoff/pending. Mismatch rows use 20 fixed-seed samples a corner.

========================================================  ==============  ===========  ===========  ===========  ===========  ===========  ===============  ===========
figure                                                    limit           typical      slow         fast         slow, bcs    fast, wcs    blocks           status
========================================================  ==============  ===========  ===========  ===========  ===========  ===========  ===============  ===========
gain from the pins at 100 MHz                             >= 12 dB        13.43        14.41        12.15        13.19        12.54        three extracted  met
-3 dB bandwidth                                           >= 3 GHz        3.58         3.09         4.18         3.21         4.07         three extracted  met
peaking above the 100 MHz gain                            <= 1 dB         0.34         0.24         0.44         0.06         0.81         three extracted  met
THD, 1 GHz, 150 mVppd at the pins                         <= -28 dB       -35.5        -31.9        -36.5        -31.9        -30.3        three extracted  met
THD at the trimmed code, worst of 20                      <= -28 dB       -35.0        -31.4        -35.7                                  three extracted  met
offset after trim, 20 samples                             within 1.5 mV   -1.03, 0.63  -0.82, 0.59  -1.27, 0.73                            three extracted  met
offset before trim, one sigma                             printed         1.90 mV      1.90 mV      2.09 mV                                three extracted
DAC span, smaller side, input-referred                    >= 30 mV        39.5         33.4         47.8         31.9         48.5         three extracted  met
noise, 10 MHz to 5 GHz, at 27 C and 105 C                 <= 400 uVrms    193, 217                                                         three extracted  met
supply power from vdd, reference included, 0.85 V input   <= 11 mW        10.96                                                            three extracted  met
settling after power-up, -20 C and 105 C                  <= 20 ns        17.5, 18.1   15.3, 9.9    14.4, 13.4   13.8, 11.8   15.7, 18.0   three extracted  met
smallest PAM4 eye, PRBS7, 150 mVppd                       >= 100 mV       212          236          178          197          177          three extracted  met
saturation margin, -20 C and 105 C                        >= 0 mV                      13.1, 15.8   56.1, 46.7   3.0, 7.7                  three extracted  met
model gain less transistors' at 1 GHz                     within 1 dB     -0.05        -0.05        -0.03        -0.02        -0.04        model            met
level separation mismatch ratio, PRBS13                   >= 0.95         0.956        0.927        0.958        0.943        0.887        model            stretch
level separation mismatch ratio, PRBS7                    >= 0.95         0.954        0.921        0.961        0.942        0.889        three extracted  stretch
current with pd high, -20 C and 105 C                     <= 50 uA        0.03, 12.6   0.003, 2.7   0.21, 45.2   0.003, 2.7   0.21, 45.2   three extracted  met
wake-up after pd falls, -20 C and 105 C                   <= 20 ns        19.0, 17.5   14.7, 13.1   14.5, 13.0   15.5, 13.7   15.3, 17.5   three extracted  met
offset shift over a pd cycle, 2 samples                   within 0.1 mV                +0.0007                                             three extracted  met
========================================================  ==============  ===========  ===========  ===========  ===========  ===========  ===============  ===========

The power is the worse of 0.75 and 0.85 V input common mode, which is 0.85 V, and counts everything that vdd delivers, the reference branch included. From 0.75 to 0.85 V it rises from 10.95 to 10.96 mW.

The settling row comes from the powerup bench, whose reference rises to its full value in 1 ns with the supply and is not limited by its headroom below vdd, so the settling figures hold for that start-up of the reference.

Saturation at slow over the whole temperature range is a row of its own (saturation_slow_temperature), the smaller of the margins at 0.75 and 0.85 V input common mode. At slow and slow with bcs passives every margin is set by a finger of stage2's tails. At fast a DAC unit sets it at -20 C and a device of stage1 at 105 C.

=====================  =======  =======  =======  =======  =======  =======  =======
slow, 1.14 V, wcs      -20 C    0 C      20 C     40 C     60 C     80 C     105 C
=====================  =======  =======  =======  =======  =======  =======  =======
saturation margin, mV  13.1     12.8     12.9     13.4     14.1     14.9     15.8
=====================  =======  =======  =======  =======  =======  =======  =======

The saturation rows other than slow at -20 C, the THD at the trimmed code, the transistors' level ratio, the passive crossings and the power-down rows are rows that the project adds to the specification. It also holds the slow corner at both ends of the input common-mode range (gain 14.44 and 14.38 dB, bandwidth 3.08 and 3.10 GHz, peaking 0.24 and 0.24 dB at 0.75 and 0.85 V), the power at typical at both ends of that range (10.95 and 10.96 mW at 0.75 and 0.85 V), THD at ss, 1.14 V, 105 C (-35.3 dB) and at ff, 1.14 V, 105 C (-35.4 dB), and gain at ff, 1.26 V, -20 C (12.34 dB), all met in the same run. The bandwidth at typical meets the stretch row of 3.5 GHz. The thinnest margins are the saturation at slow_bcs and -20 C (3.0 mV), the wake-up at typical and -20 C (19.0 ns, with vnw the last node into its band), the power at typical (10.96 mW at 0.85 V input common mode) and the bandwidth at slow and 0.75 V (3.08 GHz).

At code 32 the operating levels are as follows, from the model bench's block runs of ``signoff run signoff/flurx.toml --release`` at commit 111be12, with stage1 extracted and stage2 at its earlier, wider sizes on its schematic. They were not run again with the three blocks extracted. The outputs sit at 0.79 V at typical, 0.81 V at slow and 0.74 V at fast, and midp/midn at 0.71, 0.63 and 0.83 V. The stage2 output pole lies at 3.9, 3.2 and 5.0 GHz. The well lines sit as follows (``signoff sim signoff/flurx.toml bias_op --corner C`` at commit 111be12).

===========================  ========  ========  ========  ==========  ==========
line                         typical   slow      fast      slow, bcs   fast, wcs
===========================  ========  ========  ========  ==========  ==========
vdd - vnw, inductor wells    0.20 V    0.49 V    0.02 V    0.46 V      0.04 V
vpw, stage2's p-well         0.24 V    0.64 V    0.02 V    0.58 V      0.04 V
===========================  ========  ========  ========  ==========  ==========

Noise by device
~~~~~~~~~~~~~~~

Stage1's load makes most of the noise, because it injects straight into midp/midn, where only the first stage's transconductance refers it back to the input. The table gives each device's share at typical, referred to the input by the 100 MHz gain from the pins. It comes from ``signoff sim signoff/flurx.toml noise_terms --corner typical --schematic --at temp=T`` at commit b90c232, before the well lines followed stage2's headroom, and ``python3 -m flurx.noise_terms`` on its summary. This run is on the schematic, because the deck names stage1's devices, and it integrates to 4.79 GHz, so its totals (199 and 226 uVrms) differ from the noise row.

==============================  ============  =============
device, each of a pair          27 C, uVrms   105 C, uVrms
==============================  ============  =============
stage1 gate resistors           78.5          89.0
stage1 inductors                58.6          65.8
stage1 pair                     56.6          63.8
stage1 bleeds                   50.0          55.6
stage2 pair                     36.3          42.7
50 ohm sources                  30.1          34.7
termination legs                30.2          34.8
stage1 degeneration (one)       22.2          25.7
DAC MSB source (one)            20.4          21.9
stage2 loads                    19.1          21.9
stage2 degeneration (one)       15.9          18.3
==============================  ============  =============


Large-signal
------------

Both stages are differential pairs, so the gain falls and the outer PAM4 levels close in as the swing grows. Two curves show how far the input can go. The first is the gain of the fundamental of a 1 GHz sine, relative to the 1 GHz ac gain from the pins at the same operating point. The sine is set at the pins as the thd bench sets it, from the source to pin ratio of a 1 GHz ac run. The second is the level separation mismatch ratio (RLM) of the pam4 bench's 5 GBaud PRBS7 record, with its stimulus scaled to each swing. The PAM4 stimulus is not corrected for the termination, so at the 150 mVppd point the pins see 147 mVppd at typical, 154 at fast with wcs passives and 153 at slow. The code is 32, and the three drawn blocks are extracted.

We run typical and fast_wcs (ff, 1.26 V, 105 C, wcs passives). fast_wcs is the worst corner because it has the lowest RLM at 150 mVppd in the results table (0.889, against 0.921 at slow and 0.942 at slow with bcs passives). Slow runs as well, because its gain is the largest and its compression might come first. It does not. Slow compresses by 1 dB at 273 mVppd and fast_wcs at 188 mVppd. The sweep reproduces the results table at 150 mVppd (RLM 0.954, 0.889 and 0.921).

============  =============  ==============  ==========  ============  =============  =========
swing, mVppd  gain, typical  gain, fast_wcs  gain, slow  RLM, typical  RLM, fast_wcs  RLM, slow
============  =============  ==============  ==========  ============  =============  =========
50            -0.02 dB       -0.07 dB        -0.03 dB    0.999         0.988          0.995
75            -0.04 dB       -0.16 dB        -0.06 dB    0.988         0.969          0.980
100           -0.08 dB       -0.28 dB        -0.11 dB    0.977         0.946          0.962
125           -0.12 dB       -0.45 dB        -0.18 dB    0.970         0.923          0.948
150           -0.17 dB       -0.64 dB        -0.26 dB    0.954         0.889          0.921
200           -0.31 dB       -1.12 dB        -0.47 dB    0.921         0.814          0.863
250           -0.49 dB       -1.64 dB        -0.79 dB    0.876         0.716          0.791
300           -0.73 dB       -2.17 dB        -1.25 dB    0.829         0.632          0.711
============  =============  ==============  ==========  ============  =============  =========

The linear input range is given by the swing at which RLM falls to 0.95 and the swing at which the gain has fallen by 1 dB, whichever is smaller. Both are interpolated linearly between the points above.

========  ======================  ====================  ==================
corner    RLM falls to 0.95       gain down by 1 dB     linear input range
========  ======================  ====================  ==================
typical   156 mVppd               not within 300 mVppd  156 mVppd
fast_wcs  96 mVppd                188 mVppd             96 mVppd
slow      122 mVppd               273 mVppd             122 mVppd
========  ======================  ====================  ==================

At typical the gain never falls by 1 dB inside the sweep. It is 0.73 dB down at 300 mVppd, and we do not extrapolate beyond that. RLM sets the range at every corner, well before the gain has fallen by 1 dB. At fast_wcs and slow the range ends below the 150 mVppd of the operating conditions (96 and 122 mVppd), as the missed stretch row of RLM in the results table shows. At slow the PAM4 eye closes at 300 mVppd (157 mV at 250 mVppd, -99 mV at 300 mVppd), while its RLM is still 0.711.

.. image:: plots/gain_compression.png

Gain of the 1 GHz fundamental against the 1 GHz ac gain, at typical, fast_wcs and slow. The crosses mark the 1 dB points. From ``python3 -m flurx.large_signal``, the last step of ``make plots`` after its three ``signoff extract`` runs, at commit a9fa75b. The run's own summary (Large-signal sweep, beside the plots) gives the swing at the pins of every point.

.. image:: plots/rlm.png

RLM of the 5 GBaud PRBS7 record at typical, fast_wcs and slow, with the crosses at 0.95. From the same run of ``python3 -m flurx.large_signal`` at commit a9fa75b.

Modes
-----

flurx has two modes, set by pd. With pd low it amplifies as described above. With pd high it is powered down: a retimer sets pd on the lanes that it does not use.

pd is a static CMOS input with its inverter in the bias block, and it draws no current once settled. The chip's bias generator must switch the lane's reference branch off with the same pd, so that no current flows into iref while the lane is down. The fixture (benches/fixture.spice), which the ac, noise, op, thd and pam4 benches include, the pd bench and the trim circuit model that branch as a current that stops while pd is high and cannot lift iref above vdd.

In power-down the bias block collapses every line. The reference diode and the pmos master are cut, nb1, nb2, nbd and the DAC's switch level go to vss, pb1 goes to vdd, and the headroom servo's output is held at vss, so the p-well follower and the n-well sink are off and vpw sits at vss. The switches sit on the bias lines only. Nothing is added to the signal path, and every row in Results is met with them in place.

What is kept in power-down:

- The termination stays 100 ohm between inp and inn. It is passive, so the driver ahead sees the same load in both modes.
- Both outputs are pulled to vdd through stage2's loads, so outp and outn sit at the same level and the slicers see no differential signal.
- The code pins keep their levels, and the trim code needs no reload. The trimmed offset after wake-up is the one before power-down (see below).

Wake-up runs from pd falling through half its swing until every node of the powerup list, with vnw, vpw and pm, has settled into a band of 5 mV around its operating point. The current is what vdd delivers with pd high, the remainder of the reference branch included, read from the operating point before pd falls. Both come from the pd bench (benches/pd.sp), in ``make check`` of ``bash .ci/run`` at commit a9fa75b, with stage1, stage2 and the DAC extracted. Entering power-down is not timed. The lines collapse within a few nanoseconds, and nothing downstream depends on how fast they do.

==============================  =========  =========  =========  ==========  ==========  ========
figure                          typical    slow       fast       slow, bcs   fast, wcs   limit
==============================  =========  =========  =========  ==========  ==========  ========
wake-up at -20 C, ns            19.0       14.7       14.5       15.5        15.3        <= 20
wake-up at 105 C, ns            17.5       13.1       13.0       13.7        17.5        <= 20
current at -20 C, uA            0.03       0.003      0.21       0.003       0.21        <= 50
current at 105 C, uA            12.6       2.7        45.2       2.7         45.2        <= 50
==============================  =========  =========  =========  ==========  ==========  ========

The current in power-down is the leakage of stage1's and stage2's tails and pairs, whose gates sit at vss while the loads hold the drains near vdd. It rises steeply with temperature. At fast and 105 C it is 45.2 uA, inside the 50 uA limit and over the 10 uA target, which would need the tails' leakage cut by a device in the signal path.

Typical at -20 C is the slowest case, also off its corner's supply and with mismatch: 19.02 ns at 1.14 V and 18.74 ns at 1.26 V, and 18.92 to 19.41 ns over six mismatch samples (``signoff sim signoff/flurx.toml pd --corner typical --at temp=-20`` with ``--at vdd=1.14,1.26`` and with ``--samples 6``, at commit a9fa75b, three blocks extracted). At fast with wcs passives and 105 C the six samples give 16.74 to 17.72 ns. At typical the last node is vnw or vpw, because the headroom servo regulates there. While stage1's tails start, hr reads high and the servo first takes the wells' forward bias away, then restores it once hr is valid. As pd falls, a capacitor from a buffered copy of pd drops pm to where the supply ramp leaves it at power-up, and another lifts iref, so the lines start at once.

The trimmed offset survives a power-down cycle. The pd_cycle bench trims a mismatch sample, holds pd high for 100 ns from the trimmed operating point, and reads the input-referred offset again 20 ns after pd falls, at the wake-up limit. Over 20 samples the offset moved by -0.0028 to +0.0074 mV at slow and by -0.0018 to +0.0035 mV at typical, against the 0.1 mV that the row allows (``make pd-cycle CORNER=slow SAMPLES=20`` and ``CORNER=typical`` at commit a9fa75b, three blocks extracted). CI runs the row at slow on two samples.

Trim procedure
--------------

The offset is trimmed once at production test, at the corner where the part is tested. The code range is 0 to 63 and the DAC is monotonic by construction, because every step of a binary code equals one of six carry steps, which the procedure measures.

1. Tie both inputs to the 0.80 V common mode through the driver's 50 ohm, with no differential signal.
2. Read the differential output at code 32 with search low. This is the offset before trim.
3. Set search high and read the output at codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31 and 32. Reject the part if any of the six carry steps (0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32) is not positive.
4. With search still high, run six steps of successive approximation from d5 down to d0. Set the bit under test, read the output, and keep the bit if the output is still negative.
5. Set search low. The output moves up by half an LSB, so the residual lies within half an LSB (plus the DAC's nonlinearity) of zero. Read it.
6. Apply a small differential step of either sign (2 mV at the pins) and read the output twice. The difference gives the DC gain, and the residual divided by the gain is the input-referred offset after trim.
7. Store the code. It is applied on d5 to d0 with search low from then on.

Simulation also reads codes 0 and 63 for the span and code 32 once more at the end, which must agree with the first read within 10 uV, so that a run that lost its mismatch sample is caught. One trim is then 24 operating points (25 when the gain step needs a second try to land 2 mV at the pins), all in one ngspice process. A tester needs only steps 2 to 6, that is 21 reads.

The span and the LSB below are input-referred, from the DAC span row of the same run (the smaller of the two sides, divided by the 31.5 steps from code 32 to either end). The output LSB and the settling come from the code_step block bench, which steps the code from 31 to 32 and back with 100 ps edges at the tied inputs and times the output into a band of a tenth of the step (``signoff sim signoff/flurx.toml code_step --corner C`` at commit 111be12, with stage1 extracted and stage2 and the DAC on their schematics; not run again with the three blocks extracted).

=================================  ========  ========  ========  ==========  ==========
figure                             typical   slow      fast      slow, bcs   fast, wcs
=================================  ========  ========  ========  ==========  ==========
span, smaller side                 39.5 mV   33.4 mV   47.8 mV   31.9 mV     48.5 mV
LSB at the input                   1.25 mV   1.06 mV   1.52 mV   1.01 mV     1.54 mV
LSB at the output                  5.95 mV   5.72 mV   6.26 mV
settling of the 31 to 32 step      7.5 ns    11.5 ns   4.7 ns
offset after trim, 20 samples      -1.03 to  -0.82 to  -1.27 to
                                   0.63 mV   0.59 mV   0.73 mV
=================================  ========  ========  ========  ==========  ==========

The step from 31 to 32 moves every bit, so it is the slowest step of the code. On a tester each read therefore needs at least 12 ns of settling after the code or search changes, rounded up to 20 ns. The 21 reads of a trim then take 0.42 us of settling, and the test time is set by the tester's own DC measurement of each read. The residual after trim lies within half an LSB plus the DAC's nonlinearity. The worst of the 60 samples is -1.27 mV at fast, sample 4, against the 1.5 mV limit. Its MSB carry step is 1.4 times its other carry steps (8.72 mV against 6.0 to 6.3 mV at the output), so the search stops at code 31 with -1.27 mV, where code 32 would give +0.88 mV. The same sample is the worst at typical and slow.

Model
-----

model/preamp.va is a behavioural model of the whole amplifier for system simulation, such as long PAM4 records that the transistors would take hours to run. It has the pins of flurx except iref, and describes each stage as a tanh transconductor into its load: the active inductor as R, L and C for stage1, and R and C behind a fitted lead-lag for stage2, with the termination, an input offset and the DAC's current. doc/model.rst gives its equations and the fit.

``make model CORNER=slow`` fits the model at that corner from runs of stage1 and stage2 with both extracted, compiles it with OpenVAF, and runs it beside the transistors. The fitted ``.model`` card is left in model.sp in the run folder (build/signoff/flurx.sim.model/spec/model/slow/). To use the model, compile it with ``openvaf model/preamp.va``, load the result with an ``osdi`` line in .spiceinit, and place it as ``N1 inp inn outp outn d0 d1 d2 d3 d4 d5 search pd vdd vss preamp_fit`` with that card. The main parameters below are from the model bench of ``signoff run signoff/flurx.toml --release`` at commit 111be12, with stage1 extracted and stage2 at its earlier, wider sizes on its schematic, and were not run again for this table:

=====================================  ========  ========  ========
parameter                              typical   slow      fast
=====================================  ========  ========  ========
rterm, termination                     99.7 ohm  108 ohm   91.3 ohm
gm1, stage1 transconductance           18.3 mS   16.7 mS   20.4 mS
rs1 and l1, inductor branch            125 ohm,  126 ohm,  128 ohm,
                                       7.83 nH   8.28 nH   7.80 nH
rp1, inductor at high frequency        155 ohm   227 ohm   111 ohm
c1, midp to ground                     570 fF    583 fF    567 fF
unit, DAC unit current                 11.5 uA   8.81 uA   15.5 uA
gm2, stage2 transconductance           23.2 mS   21.2 mS   25.8 mS
r2 and c2, stage2 load                 161 ohm,  189 ohm,  132 ohm,
                                       251 fF    264 fF    243 fF
vmid and vocm, common modes            0.713,    0.631,    0.828,
                                       0.794 V   0.811 V   0.738 V
=====================================  ========  ========  ========

With the three blocks extracted the model's gain at 1 GHz agrees with the transistors within 0.06 dB at every corner, and its PRBS13 level separation mismatch ratio lies within 0.01 of the transistors' own PRBS7 figure at every corner (the results table above), so the PRBS13 figures are those of the amplifier and not flattered by the model. Within +-100 mV at the pins stage1 shows no compression of its own, so v1 stays on its bound at typical and slow, and the model does not describe the hard clip of stage1's load beyond about +-100 mV at the pins, which a 150 mVppd input does not reach.

Plots
-----

The plots are drawn by ``make plots`` (flurx/datasheet_plots.py) from fresh runs of the extracted blocks. doc/plots/README.rst lists the figures that each run read and the commit it ran at. The curves below were drawn at commit a9fa75b with the three blocks extracted. The large-signal curves come from flurx/large_signal.py in the same target and are shown under Large-signal.

.. image:: plots/frequency_response.png

Gain from the 50 ohm sources at typical, slow and fast. The termination halves the source voltage, so the curves lie about 6 dB below the gain from the pins.

.. image:: plots/eye.png

The PAM4 eye at fast with wcs passives (ff, 1.26 V, 105 C), the corner with the smallest eye, on the PRBS7 record of the pam4 bench.

.. image:: plots/offset_trim.png

Input-referred offset of the 20 mismatch samples before and after trim at typical, slow and fast, from the runs of the offset row.

.. image:: plots/noise_density.png

Input-referred noise density at typical, 27 C and 105 C.

.. image:: layout_stage1.png

The drawn core, stage1 (doc/layout.rst).

.. image:: layout_stage2.png

stage2, with its pair and replica in the isolated p-well at the top (doc/layout.rst).

.. image:: layout_trim_dac.png

The trim DAC, with the unit array at the top and the steering bands and drivers below (doc/layout.rst).

What is not met
---------------

Every row of the specification is met with the three blocks extracted, and saturation holds at slow over the whole temperature range.

The level separation mismatch ratio, a stretch row, is below 0.95 at slow, slow with bcs passives and fast with wcs passives on the model and on the transistors alike (0.927, 0.943 and 0.887 on the model). At slow stage2's larger gain swings the outputs further, and at fast with wcs passives its load drop is largest. Against the swing, RLM falls to 0.95 at 96 mVppd at fast with wcs passives and at 122 mVppd at slow (Large-signal).

The power-down current at fast and 105 C is 45.2 uA, inside the 50 uA limit and over the 10 uA target, a stretch row. It is the leakage of the two stages' tails (see Modes).

signoff/pending lists these, with the tool rows on signoff's netlist label and on the ring tie that LVS does not see.
