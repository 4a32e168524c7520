Behavioural model
=================

model/preamp.va describes flurx as two tanh transconductors, each into its own load, with the input termination and the trim DAC. It has the ports of the top level except iref, since the model holds its bias in its parameters. Every load is written per side, so that a stage's differential gain is its transconductance times the impedance of one side. The model is continuous-time only, because OpenVAF gives wrong results for events, delays and idtmod, and a test fails if the file names any of them.

========================  ====================================================================
port                      use
========================  ====================================================================
inp, inn                  inputs, each through half of rterm to a centre tap held by ctap
outp, outn                outputs, each r2 and c2 about vocm
d0 to d5, search          code pins, read as CMOS levels through a tanh threshold at vdd/2
pd                        power-down, high to power down, read as the code pins are
vdd, vss                  supply, which draws idd (iddpd in power-down) and sets the pins' threshold
========================  ====================================================================

Equations
---------

With vin the voltage from inp to inn, and vmid the differential voltage from midp to midn::

    i1    = gm1 v1 tanh((vin + vos) / v1)
    idac  = unit (2 code - 63 + 1/2 - search)
    midp  takes (i1 + idac) / 2 and midn the opposite, and cgd1 joins inp to midn and inn to midp
    side  = rp1 and c1 to vmid, beside rs1 in series with l1 to vmid,
            where the current in rs1 is is1 tanh(v / (is1 rs1))
    vlead = vmid (1 + s / 2 pi fz2) / (1 + s / 2 pi fp2)
    i2    = gm2 v2 tanh(vlead / v2)
    outp  takes i2 / 2 and outn the opposite, each into r2 and c2 about vocm

With pd high the same equations hold with gm1, gm2 and unit set to zero, the outputs' level vocm replaced by vopd, and the supply current idd by iddpd. The termination, cin and cgd1 stay as they are.

In small signal, stage1 is (gm1 - s cgd1) Z1 with Z1 = 1 / (1 / (rs1 + s l1) + 1 / rp1 + s (c1 + cgd1)), and stage2 is gm2 r2 times the lead-lag, over (1 + s r2 c2). The half unit of the DAC always sinks from one side, from midn while search is low and from midp while it is high, so code 32 leaves 1.5 units and search takes one unit off, half an LSB. The saturating rs1 is the inductor device's 1/gm, whose current is limited by its bias, and it gives stage1's load the expansion that cancels part of the pair's compression. rp1 is the high-frequency level of the inductor, set by its gate resistor. cgd1 is needed because the pair's gate-drain capacitance puts a right-half-plane zero near 30 GHz into stage1, which shows as a rising gain and a falling phase above a few GHz. stage2's input draws no current, because its capacitance is already in c1.

The fit
-------

flurx/model_fit.py runs the blocks at the bench's corner in one ngspice process, from the leaf cells and not through cells/preamp.spice, so that the comparison with the whole amplifier also checks the top level's wiring. The route capacitors of preamp.spice are read from that file and put on every net of the runs that they name. The deck holds four circuits, each with its own bias block and reference current.

=====================  ===========================================================================
circuit                contents and what it gives
=====================  ===========================================================================
stage1 run             50 ohm a side at 0.80 V, termination, bias, stage1, the DAC at code 32 through
                       zero-volt sources, stage2 and the slicer. .op, .dc of the pins to +-170 mV,
                       .ac of stage1 and of the pins over the sources, op at code 31 for the unit
stage1 load            the same with its inputs at 0.80 V and 1 A differential into midp/midn
stage2 run             bias, stage2 and the slicer, gates from sources at stage1's common mode.
                       .dc of the gates to +-200 mV, .ac of stage2
stage2 load            the same with its gates held, and 1 A differential into its outputs
=====================  ===========================================================================

The ac runs span 10 MHz to 15 GHz at 20 points a decade, and every ac fit uses scipy's least_squares on the log of the ratio of model and run, so magnitude is weighed in nepers and phase in radians. The steps are as follows.

1. The DAC unit is half the change of the sensed differential current from code 31 to code 32.
2. gm1, cgd1, rs1, l1, rp1 and c1 are fitted to stage1's response and to its load together, from a start found by Levy's linear fit of the load's admittance.
3. v1, is1 and vos are fitted to the dc sweep within +-100 mV at the pins, with the DAC's current at code 32 included. Beyond that one side's inductor runs out of current and its bleed leaves saturation, a hard clip that the model does not describe and the PAM4 record at +-75 mV does not reach.
4. r2 and c2 come from stage2's load, so that the output pole is told apart from the lead-lag's pole whichever is lower, and gm2, fz2 and fp2 from stage2's response. v2 is fitted to the whole dc sweep of the gates.
5. rterm is the pins' share of the source in the dc sweep, and cin is fitted to the pins' ac response, with cgd1 and its Miller swing included.
6. vmid and vocm are the common modes of the two runs at their operating points.
7. idd, iddpd and vopd come from two operating points of the whole amplifier, described under Power-down below.

ctap keeps its default of 1 pF, because no differential run sees it. A fit that does not converge, or whose rms error is above 3 percent, stops the bench, and a parameter that its fit leaves on a bound is named in a note. At typical, slow and slow_bcs v1 ends on its bound of 5 V, because within +-100 mV stage1's pair shows no compression beside its load's expansion. fz2 and fp2 end within 10 percent of each other, or on a bound at slow and fast, because the neutralised stage2 has almost no zero of its own (at typical its response over its load stays within 1 degree up to 10 GHz).

Power-down
----------

In power-down the bias block collapses every line, so the tails and the DAC carry no current and both outputs are pulled up to vdd through their loads, while the termination and the code on the pins stay. The model describes that steady state. A smooth level of pd, the same tanh threshold at vdd/2 as the code pins, scales gm1, gm2 and the DAC's current to zero, moves both outputs from vocm to one fitted level vopd, and switches the supply current from idd to iddpd. The model therefore wakes the moment pd falls. The wake-up time is a property of the transistors alone, and only the pd bench gives it.

The three values are fitted from the whole amplifier of benches/fixture.spice, not from the block runs, because the supply current belongs to every block together. After its ac run the bench's transistor ac process takes an operating point with pd low and another with pd high (alter of Vpd), and then sets pd low again. idd and iddpd are the currents that Vdd delivers, so they include the reference branch while it runs, as the pd bench counts them, and the slicer stays on its own supply. vopd is the mean of outp and outn with pd high. The fit stops the bench if the supply does not deliver current with pd low, or if the current with pd high is negative or not below the current with pd low. The model's own figures come from two extra copies in the model's deck, one with pd low and one with pd high, each on its own supply, and are printed in notes beside the transistors' figures.

``signoff sim signoff/flurx.toml model --corner typical --out build/model_typical`` at commit e90f4f9, with the three blocks extracted, gave the following.

==========================  ==============  ==============
figure at typical           transistors     model
==========================  ==============  ==============
supply current, pd low      9.1105 mA       9.1105 mA
supply current, pd high     0.4734 uA       0.4734 uA
outp and outn, pd high      1.19997 V       1.19997 V
==========================  ==============  ==============

The model's outputs with pd high are vopd from the fitted card. No transient fallback was noted. A replay of the run's transistor ac deck in ngspice shows outp and outn 0.6 uV apart with pd high, and shows that the two operating points add about 1 s of CPU to that deck. The same run gave gain_err_db = -0.046 and rlm = 0.956 and took 142.1 s of CPU on a shared machine. That is over the bench's 120 s budget, which the model bench already exceeded before power-down (123.0 s in the table of the README's Benches section).

The bench
---------

``make model CORNER=slow`` runs ``signoff sim signoff/flurx.toml model --corner slow``, which hands the bench the corner's header and the cells with stage1 extracted. ``python3 -m flurx.model_bench --corner slow`` runs it without signoff, on the schematic of stage1. The bench compiles the model with OpenVAF into its run folder, loads it from that folder's .spiceinit, runs the blocks and the fit, and then runs the transistors and the model. The transistors are the whole amplifier of benches/fixture.spice at code 32 with the slicer, once in .ac and once on the PRBS7 record of the pam4 bench. The model sees the same 50 ohm sources without the slicer, in .ac and on a 5 GBaud PRBS13 record (x^13 + x^12 + x^2 + x + 1, Gray-coded, 150 mVppd at the pins, 30 ps edges), which the bench writes into its run folder with flurx.pam4.

gain_err_db is the model's gain at 1 GHz less the transistors', both from the sources, because the model carries the termination. rlm is the level separation mismatch ratio of IEEE 802.3 clause 120D.3.1.2 over one PRBS13 period, at the delay of the widest smallest eye. A note gives the PRBS7 rlm of the model and of the transistors side by side. Both transients step by at most 5 ps instead of the pam4 bench's 1 ps, which keeps the bench inside its 120 s budget. At typical the pam4 bench gives an rlm of 0.95442 at 1 ps (``signoff sim signoff/flurx.toml pam4 --corner typical``) and this bench's transistor record gives 0.9544 at 5 ps.

The figures below come from ``signoff sim signoff/flurx.toml model --corner CORNER`` at commit 38f3070, with stage1 extracted. CPU is the bench's own count of its Python, ngspice and OpenVAF time, and signoff adds about 2 s to it.

========  ===========  ===========  =============================  ================================  ======
corner    gain_err_db  rlm, PRBS13  rlm, PRBS7, model/transistors  gain at 1 GHz, model/transistors  CPU
========  ===========  ===========  =============================  ================================  ======
typical   -0.023       0.964        0.962 / 0.954                  7.649 / 7.672 dB                  52.8 s
slow      -0.031       0.936        0.936 / 0.931                  8.699 / 8.730 dB                  50.1 s
fast      -0.014       0.945        0.944 / 0.947                  6.032 / 6.046 dB                  46.9 s
slow_bcs  -0.013       0.951        0.952 / 0.947                  6.683 / 6.696 dB                  53.2 s
fast_wcs  -0.038       0.865        0.862 / 0.869                  7.373 / 7.411 dB                  47.2 s
========  ===========  ===========  =============================  ================================  ======

The gain agrees within 0.04 dB at every corner, and the model's PRBS7 rlm lies within 0.008 of the transistors'. The stretch row for rlm is missed at slow, fast and fast_wcs by the amplifier itself, whose own PRBS7 rlm is 0.931, 0.947 and 0.869 there. At fast with wcs passives stage2's load drop is largest, which is also where THD has its smallest margin.
