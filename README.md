# flurx

flurx is a linear receive preamplifier for the 10 Gb/s PAM4 lanes (5 GBaud) of an optical-module retimer, built in IHP SG13G2 on sg13_lv devices. It takes a DC-coupled input at 0.75 to 0.85 V common mode, gives about 14 dB of gain and 3 GHz of bandwidth into a StrongARM slicer, and keeps its distortion low enough that the four PAM4 levels stay evenly spaced. A 6-bit trim DAC cancels the input offset, and its code is found once at production test. It runs from 1.14 to 1.26 V over -20 to 105 C.

The first stage is an NMOS pair with split tails and an rppd degeneration resistor. Its loads are PMOS active inductors, each with an rppd gate resistor that carries no DC current. A PMOS bleed beside each inductor carries most of the pair's current, so the inductor stays near threshold and midp/midn sit high enough for the second stage. The inductors and bleeds sit in an n-well on vnw, which the bias block holds about 0.45 V below vdd at slow and cold, so the forward bias lifts midp where headroom binds. The second stage is a resistively loaded NMOS pair that supplies most of the gain. Its pair and replica sit in an isolated p-well on vpw, which the bias block forward-biases by about 0.48 V at slow and cold, so their gate-source voltage falls by about 60 mV and the tails stay in saturation. Both well lines follow stage2's headroom. stage2 brings out hr, its replica's tail node, and a comparator in the bias block sets the wells from hr against a PTAT target about 40 mV above the tails' vdss: full forward bias wherever stage2 lacks headroom (slow, at every temperature), none where it has plenty (fast, where the stage2 pair needs its threshold to keep its drain clear of the gate at the signal peak), and in between it regulates hr onto the target. Each stage's tails take their gate from a small replica of the stage, whose tail sits at the real tail's drain voltage, so the tail currents follow the reference over corners.

```
                         d5..d0, search
                               |
 inp --+--[50]--+--[50]--+-- inn     trim_dac (current into midp/midn)
       |       MIM       |              |
       +----> stage1 ----+---> midp/midn +---> stage2 ---> outp/outn ---> slicer input pair
                ^  ^                              ^
                |  +------------ bias (iref) -----+
```

| cell | ports | contents |
|---|---|---|
| termination | inp inn vss | two 50 ohm rppd legs, centre tap held by a 1 pF MIM |
| bias | iref nb1 pb1 nb2 nbd vsw vnw vpw hr vdd vss | diode on the reference, PMOS master, one mirror per line, the well lines vnw and vpw with the headroom servo that reads hr |
| stage1 | inp inn midp midn nb1 pb1 vnw vdd vss | pair, split tails with their replica, degeneration, active inductors, bleeds; the drawn core |
| stage2 | midp midn outp outn nb2 vpw hr vdd vss | pair and replica in an isolated p-well, split tails, small degeneration, neutralising MIMs, rppd loads; hr is the replica's tail node |
| trim_dac | d0..d5 search midp midn nbd vsw vdd vss | binary-weighted unit sources, steering pairs, half-unit search cell, switch drivers |
| preamp | inp inn outp outn d0..d5 search iref vdd vss | top level with the estimated wire loads, stage2's own wiring among them until it is drawn |

The bench sinks the reference current from vdd into iref. It is proportional to absolute temperature, 50 uA at 27 C (42.2 uA at -20 C and 63.0 uA at 105 C), which every bench makes with a behavioural source on the simulator's temperature. Code pins are CMOS levels with d5 the MSB, and a higher code pushes outp above outn.

## Results

doc/datasheet.rst is the datasheet: pins, interface, operating conditions, every figure at every corner, the trim procedure with its test time, the model and the plots. The table below is the same as the datasheet's, from `signoff run signoff/flurx.toml --release` at commit 111be12, whose circuits and benches the later commits keep. stage1 is simulated from its drawn and extracted layout, and the other blocks from their schematics with the estimated route loads, stage2's own wiring among them. The model rows come from the Verilog-A model. signoff's own table marks every figure "on the schematic", which is wrong for stage1 and for the model, and is listed in signoff/pending as a tool row. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, wcs passives), fast (ff, 1.26 V, 105 C, bcs passives), and two passive crossings that the project adds, slow with bcs passives and fast with wcs passives.

| row | limit | typical | slow | fast | slow, bcs | fast, wcs | status |
|---|---|---|---|---|---|---|---|
| gain from the input pins at 100 MHz | at least 12 dB | 13.53 | 14.69 | 12.29 | 13.51 | 12.63 | met |
| -3 dB bandwidth, core extracted | at least 3 GHz | 3.55 | 3.09 | 4.06 | 3.19 | 3.95 | met |
| peaking | at most 1 dB | 0.46 | 0.43 | 0.48 | 0.10 | 0.90 | met |
| THD, 1 GHz, 150 mVppd at the pins | at most -28 dB | -35.4 | -31.3 | -35.6 | -31.3 | -29.1 | met |
| THD at the trimmed code, 20 samples (own row) | at most -28 dB | -34.7 worst | -30.0 worst | -35.3 worst | | | met |
| offset after trim, 20 samples | within 1.5 mV | -0.56 to 0.65 | -1.28 to 0.45 | -0.66 to 0.72 | | | met |
| offset before trim, one sigma of 20 samples | printed | 2.37 mV | 2.34 mV | 2.35 mV | | | |
| DAC span, smaller side | at least 30 mV | 39.5 | 33.3 | 47.6 | 31.9 | 48.0 | met |
| input-referred noise, 10 MHz to 5 GHz | at most 400 uVrms | 193 (27 C), 217 (105 C) | | | | | met |
| supply power | at most 11 mW | 10.90 | | | | | met |
| saturation margin, 0.75 and 0.85 V input, -20 and 105 C | at least 0 mV | | 27.2, 19.1 | 56.1, 37.7 (own row) | 12.3, 16.8 (own row) | | met |
| settling after power-up, -20 and 105 C | at most 20 ns | 19.5, 15.2 | 16.7, 18.0 | 11.6, 11.7 | 19.1, 16.2 | 10.8, 15.0 | met |
| smallest PAM4 eye, 5 GBaud PRBS7 | at least 100 mV | 212 | 238 | 178 | 200 | 173 | met |
| model gain less the transistors' at 1 GHz, model | within 1 dB | -0.02 | -0.02 | -0.01 | -0.01 | -0.03 | met |
| level separation mismatch ratio, PRBS13, model (stretch) | at least 0.95 | 0.957 | 0.914 | 0.947 | 0.929 | 0.864 | missed at four corners, printed |
| level separation mismatch ratio, PRBS7, transistors (stretch, own row) | at least 0.95 | 0.953 | 0.915 | 0.952 | 0.938 | 0.870 | missed at three corners, printed |

Saturation at slow over temperature (own row saturation_slow_temperature, the smaller margin of 0.75 and 0.85 V input, same run): 27.2, 27.8, 28.7, 29.0, 25.9, 22.9 and 19.1 mV at -20, 0, 20, 40, 60, 80 and 105 C.

The project's own rows add the slow corner at 0.75 and 0.85 V input common mode (gain 14.77 and 14.63 dB, bandwidth 3.06 and 3.13 GHz, peaking 0.42 and 0.44 dB), THD at ss, 1.14 V, 105 C (-34.3 dB) and at ff, 1.14 V, 105 C (-35.4 dB), and gain at ff, 1.26 V, -20 C (12.59 dB), all met. The stretch row for 3.5 GHz at typical is met at 3.55 GHz. The two planted faults of flurx.toml are caught in the same run (doc/faults.rst): the neutralisation slip by the bandwidth row and the bias-line slip by the model row. The dummy-gate slip is caught by LVS in `signoff run signoff/core.toml`.

Every row of the specification is met. The well lines follow stage2's headroom, so saturation holds at slow from -20 to 105 C, where the release before had -56.6 mV at 105 C (doc/failures, the note "Saturation at slow and hot", which records the attempts). The plan's own targets missed inside the limits are the settling after power-up (19.5 ns against 17 ns), the power at typical (10.90 against 10.6 mW), the gain at fast (12.29 against 12.3 dB), THD at fast with wcs passives (-29.1 dB) and at the trimmed code of the worst slow sample (-30.0 dB) against -30 dB, the peaking at fast with wcs passives (0.90 against 0.8 dB), the bandwidth at slow and 0.75 V (3.06 against 3.1 GHz), and the DAC span at slow with bcs passives (31.9 against 33 mV). The level separation mismatch ratio, a stretch row that gates nothing, is below 0.95 at four corners on the model and three on the transistors. doc/crossings.rst gives the crossings of the specification's ranges, and its fifth round runs the amplifier over temperature. There THD at ff with wcs passives, 1.14 V and 105 C is -27.69 dB, over the -28 dB limit, at a crossing that no row runs, and it is listed in signoff/pending.

What is not met is listed in signoff/pending, which `make check` prints after the run. `signoff run signoff/flurx.toml --release` and `signoff run signoff/core.toml --release` at commit 111be12 end in SIGNOFF PASS flurx and SIGNOFF PASS core. The pending list holds the THD crossing above, the two unmet stretch rows and the tool row, none of which is a row of the locked limits.

## Core layout

stage1 is drawn by layout/stage1.py from the sizes in cells/stage1.spice, and signoff/core.toml signs it off on its own: zero DRC errors in the kit's KLayout deck, an LVS match in Magic and netgen, and its saturation row at slow (38.6 mV over stage1's own devices, signoff run signoff/core.toml --release at commit 111be12). It is 3720.9 um2 and carries 407.3 fF of wiring, 68 fF of it on each of midp and midn. Every whole-amplifier bench simulates the extracted core, and stage1 and stage2 are tuned on it. doc/layout.rst gives the rows, the matching and the extracted capacitance, with the commands and commit of each figure.

## Set-up

    make bench CORNER=slow TEMP=-20    # powerup, op, ac, noise and thd at one corner
    make layout                        # draw the core, sign it off, ac on the extracted core
    make check                         # what CI runs

The project needs these tools, which come with the machine rather than from a package registry:

- `signoff`, the sign-off command. `make check` runs `signoff run` on each configuration in signoff/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 PDK under $PDK_ROOT/ihp-sg13g2.
- OpenVAF (`openvaf`), which compiles the Verilog-A model in every run of the model bench.
- KLayout, Magic and netgen, which signoff runs for DRC, LVS and extraction.
- python3 with numpy, scipy and pytest, which .ci/run installs with pip, and make, which it installs with apt.
- matplotlib, for `make plots` only, which CI does not run (`python3 -m pip install matplotlib`).
- A Python with the klayout module for the layout script. The machine's EDA Python ($PYTHON_EXE, /opt/eda/bin/python3) has it, and .ci/run installs klayout and psutil into python3 with pip where they are missing. The Makefile takes the first of $PYTHON_EXE, /opt/eda/bin/python3 and python3 that imports klayout.db, and points KLAYOUT_PATH at the kit's klayout folder under $PDK_ROOT.

| target | what it does |
|---|---|
| make bench CORNER=... TEMP=... | draws the core as make gds does, then runs the powerup, op, ac, noise and thd benches with `signoff sim` at one corner (default typical) and, if given, one temperature, then fails if any of them missed a row |
| make trim SEED=3 CORNER=fast | draws one mismatch sample, runs the trim procedure on it and prints the code with the offset before and after |
| make thd-trim SEED=3 CORNER=fast | trims one mismatch sample as make trim does, then prints THD for a 1 GHz, 150 mVppd input at the trimmed code with search low |
| make model CORNER=slow | draws the core as make gds does, then fits the Verilog-A model from stage1 and stage2 at that corner, with the core extracted, and prints its gain error at 1 GHz against the transistors and its PRBS13 level separation mismatch ratio |
| make test | pytest on the measurements, the trim procedure and the PAM4 stimulus |
| make stimulus | regenerates benches/pam4_stimulus.spice and compares it with the committed file |
| make gds | draws build/gds/stage1.gds with layout/stage1.py from the sizes in cells/stage1.spice |
| make layout | gds, then `signoff run signoff/core.toml` (DRC, LVS, extraction and the core's saturation row), then the ac bench at every corner on the extracted core |
| make kit-pwell | draws a small cell with an sg13_lv_nmos in the kit's isolated p-well and runs `signoff run layout/kit/isolated_pwell.toml` on it (DRC, LVS and its forward-bias shift); CI does not run it |
| make plot | redraws doc/layout.png from the GDS; CI does not run it |
| make plots | redraws doc/layout.png and the datasheet's plots in doc/plots/ from fresh runs on the extracted core; CI does not run it |
| make check | stimulus, test, gds, then `signoff run` on every configuration, then the pending list |

## Benches

The whole-amplifier benches are plain ngspice decks in benches/. They drive the inputs from 50 ohm a side at 0.80 V common mode and load the outputs with the slicer's input pair (benches/slicer_load.spice). Where `.meas` is not enough, a post script in flurx/ reads the data that the deck wrote. The trim bench is a command (`python3 -m flurx.trim_bench`) that runs one trim in one ngspice process. The model bench (`python3 -m flurx.model_bench`) runs stage1 and stage2 alone, fits model/preamp.va to them, compiles it with OpenVAF, and runs it beside the whole amplifier (doc/model.rst).

CPU time of one run at typical with the core extracted, from `signoff sim` at commit 05429e0, whose circuits and benches are those of 111be12 (user and system time of the command, signoff's own overhead and the core's extraction included, divided by the runs that the command made; `--samples 0` for trim and thd_trim). The model's figure is the bench's own count. Each command ran alone on an idle machine. The same commands on a machine loaded with two other signoff runs, at commit 111be12, took two to three times as long (op 7.4 s, powerup 25.0 s, trim 18.0 s, model 129.7 s), so a figure taken under load does not compare with a budget.

| bench | prints | CPU a run | budget |
|---|---|---|---|
| op | sat_margin_mv at 0.75 and 0.85 V, the tail currents scaled to the reference, the junction currents of vnw and vpw | 2.5 s (8 runs) | 5 s |
| ac | gain_db, bw_ghz, peaking_db | 1.5 s (4 runs) | 5 s |
| noise | vn_in_uvrms | 2.4 s (2 runs) | 10 s |
| thd | thd_db, pin_ratio, pin_mvpp, pair_margin_mv (stage2 pair's smallest vds - vdss over the cycle) | 28.9 s (3 runs) | 60 s |
| powerup | settle_ns, power_mw | 9.1 s (3 runs) | 30 s |
| pam4 | eye_mv, rlm | 28.8 s | 90 s |
| trim | offset_mv, untrimmed_mv, span_mv, code | 5.9 s (25 operating points) | 10 s |
| thd_trim | thd_db, code, offset_mv | 41.6 s (26 operating points and two transients) | 70 s |
| model | gain_err_db, rlm, and the fitted parameters as notes | 38.8 s at typical, 51.2 s at slow, 44.1 s at fast | 120 s |

pam4 steps by 5 ps and powerup by 20 ps, and powerup saves only the nodes that its figures read. Both were over their budgets with a 1 ps and a 5 ps step, because the extracted core holds every finger as its own device. The eye and its level ratio moved by at most 0.13 mV and 1.1e-4, and the settling times by at most 1.5 ps, when the steps were changed (commit d5a4431). The whole signoff run at commit 90ec096, with the model bench and the faults check, took 99.5 min of CPU and 14 min 57 s of wall time on 8 cores, which is about 50 minutes on 2 cores, over the aim of 30. With the servo and the rows over temperature, `signoff run signoff/flurx.toml --release` at commit 111be12 took 35 min 26 s of wall time (1905 s for the rows and 226 s for the faults) while a second job used two of the eight cores. `bash .ci/run` at commit 05429e0, with two such runs in fresh clones at once on the eight cores, took 29 min 16 s and 28 min 54 s of wall time.

The block benches in benches/blocks/ (stage1_ac, stage1_thd, stage2_ac, stage2_thd, bias_op, dac_dc, midp_caps, noise_terms, code_step) are for design work. No row uses them, so `signoff run` skips them, and they run with `signoff sim signoff/flurx.toml BENCH --corner CORNER`. midp_caps probes stage1 by device name and needs `--schematic`. bias_op loads every line with the real stage1, stage2 and DAC, and stage2_ac and stage2_thd take nb2 and vpw from the bias block. Their figures are in doc/blocks.rst, and those of code_step, the output's settling after the trim code crosses the MSB, in the datasheet's trim section.

## Trim

The code is found once at production test with the inputs tied to the 0.80 V common mode. With search high, the six carry steps (codes 0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32) are measured, and the DAC is rejected if any is not positive. Six steps of successive approximation from the MSB keep a bit while the output is still negative. Search then returns low, which moves the output up by half an LSB, so the residual lies within half an LSB of zero. The offset is the residual divided by the DC gain from the input pins, measured in the same run with a small differential step of either sign. One trim takes 24 or 25 operating points. The code range is 0 to 63, and one LSB is about 1.2 mV at the input at typical (the span of 38.9 mV over 31.5 steps), 1.0 mV at slow and 1.5 mV at fast.

## Repository

| place | holds |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| benches/ | whole-amplifier decks, the core's stage1_op deck, the slicer load, the shared fixture and the generated PAM4 stimulus |
| benches/blocks/ | block benches |
| flurx/ | measurements, the PAM4 stimulus generator, the trim procedure and its bench, the model fit and its bench, the datasheet plots, and the wiring totals of an extracted netlist |
| model/ | the Verilog-A model, preamp.va |
| signoff/ | flurx.toml and core.toml, the copied limits files and the pending list |
| tests/ | pytest, with cases/ for inputs written here and faults/ for the planted faults |
| layout/ | the core's klayout.db script, the script that draws its picture, and in layout/kit/ the isolated p-well cell with its own configuration |
| doc/ | datasheet and its plots, design review table, block figures, core layout, model, planted faults, corner crossings, kit notes and design failure notes |
