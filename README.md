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

doc/datasheet.rst is the datasheet: pins, interface, operating conditions, every figure at every corner, the trim procedure with its test time, the model and the plots. The table below is the same as the datasheet's, from `signoff run signoff/flurx.toml` at commit 90ec096, whose circuits and benches the later commits keep. stage1 is simulated from its drawn and extracted layout, and the other blocks from their schematics with the estimated route loads. The model rows come from the Verilog-A model. signoff's own table marks every figure "on the schematic", which is wrong for stage1 and for the model, and is listed in signoff/pending as a tool row. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, wcs passives), fast (ff, 1.26 V, 105 C, bcs passives), and two passive crossings that the project adds, slow with bcs passives and fast with wcs passives.

| row | limit | typical | slow | fast | slow, bcs | fast, wcs | status |
|---|---|---|---|---|---|---|---|
| gain from the input pins at 100 MHz | at least 12 dB | 13.86 | 14.70 | 12.30 | 13.61 | 12.73 | met |
| -3 dB bandwidth, core extracted | at least 3 GHz | 3.60 | 3.20 | 4.14 | 3.26 | 4.05 | met |
| peaking | at most 1 dB | 0.35 | 0.36 | 0.37 | 0.05 | 0.79 | met |
| THD, 1 GHz, 150 mVppd at the pins | at most -28 dB | -34.5 | -30.8 | -35.0 | -30.8 | -29.4 | met |
| THD at the trimmed code, 20 samples (own row) | at most -28 dB | -33.6 worst | -29.0 worst | -34.6 worst | | | met |
| offset after trim, 20 samples | within 1.5 mV | -0.73 to 0.48 | -0.56 to 0.52 | -0.73 to 0.68 | | | met |
| offset before trim, one sigma of 20 samples | printed | 2.28 mV | 2.31 mV | 2.14 mV | | | |
| DAC span, smaller side | at least 30 mV | 38.9 | 32.7 | 46.8 | 31.4 | 47.4 | met |
| input-referred noise, 10 MHz to 5 GHz | at most 400 uVrms | 191 (27 C), 217 (105 C) | | | | | met |
| supply power | at most 11 mW | 10.43 | | | | | met |
| saturation margin, 0.75 and 0.85 V input | at least 0 mV | | 22.3 | 27.6 (own row) | 14.7 (own row) | | met |
| settling after power-up, -20 and 105 C | at most 20 ns | 13.6, 12.2 | 15.5, 14.1 | 11.7, 11.6 | 17.0, 16.6 | 12.9, 12.2 | met |
| smallest PAM4 eye, 5 GBaud PRBS7 | at least 100 mV | 222 | 243 | 180 | 204 | 183 | met |
| model gain less the transistors' at 1 GHz, model | within 1 dB | -0.02 | -0.02 | -0.01 | -0.01 | -0.03 | met |
| level separation mismatch ratio, PRBS13, model (stretch) | at least 0.95 | 0.956 | 0.918 | 0.947 | 0.938 | 0.874 | missed at four corners, printed |
| level separation mismatch ratio, PRBS7, transistors (stretch, own row) | at least 0.95 | 0.948 | 0.914 | 0.950 | 0.936 | 0.880 | missed at four corners, printed |

The project's own rows add the slow corner at 0.75 and 0.85 V input common mode (gain 14.78 and 14.63 dB, bandwidth 3.16 and 3.24 GHz, peaking 0.35 and 0.38 dB), THD at ss, 1.14 V, 105 C (-36.9 dB) and at ff, 1.14 V, 105 C (-35.3 dB), and gain at ff, 1.26 V, -20 C (13.15 dB), all met. The stretch row for 3.5 GHz at typical is met at 3.60 GHz. The two planted faults of flurx.toml are caught in the same run (doc/faults.rst): the neutralisation slip by the bandwidth row and the bias-line slip by the model row. The dummy-gate slip is caught by LVS in `signoff run signoff/core.toml`.

Every row of the specification is met. The saturation row at slow, pending after the first round, is met at +22.3 mV since stage2's pair and its replica moved into an isolated p-well, which the bias block forward-biases by about 0.48 V at slow and cold (doc/failures, the note "Saturation at slow, second round", which gives the stack at both ends and every lever's measured yield). At ss, 1.14 V and 105 C, a crossing where the specification holds no saturation row, stage2's tails sit 56.6 mV below their vdss, because the p-well bias is dropped when hot, where the fast corner needs it gone. That crossing is listed in signoff/pending. The plan's own targets missed inside the limits are the gain at fast (12.298 against 12.3 dB, and 12.17 dB at ff, 1.14 V, 105 C), THD at fast with wcs passives (-29.4 dB) and at the trimmed code of the worst slow sample (-29.0 dB) against -30 dB, the DAC span at slow with bcs passives (31.4 against 33 mV), and stage2's tail gate and vnw at slow and -20 C (11.5 and 10.1 ns against the 10 ns rule for every line). The level separation mismatch ratio, a stretch row that gates nothing, is below 0.95 at four corners on the model and on the transistors alike. doc/crossings.rst gives the five crossings of the specification's ranges.

What is not met is listed in signoff/pending, which `make check` prints after the run. `signoff run signoff/flurx.toml --release` and `signoff run signoff/core.toml --release` at commit 3569902 end in SIGNOFF PASS flurx and SIGNOFF PASS core. The pending list still holds the saturation crossing at slow and hot, the two unmet stretch rows and the tool row, none of which is a row of the locked limits.

## Core layout

stage1 is drawn by layout/stage1.py from the sizes in cells/stage1.spice, and signoff/core.toml signs it off on its own: zero DRC errors in the kit's KLayout deck, an LVS match in Magic and netgen, and its saturation row at slow (39.6 mV over stage1's own devices, signoff run signoff/core.toml at commit 90ec096). It is 3720.9 um2 and carries 407.5 fF of wiring, 68 fF of it on each of midp and midn. Every whole-amplifier bench simulates the extracted core, and stage1 and stage2 are tuned on it. doc/layout.rst gives the rows, the matching and the extracted capacitance, with the commands and commit of each figure.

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

CPU time of one run at typical with the core extracted, from `signoff sim` at commit b90c232, whose benches and circuits equal those of 90ec096 (user and system time of the command, signoff's own overhead and the core's extraction included, divided by the runs that the command made; `--samples 0` for trim and thd_trim). Two ngspice runs of `make plots` shared the machine during these measurements.

| bench | prints | CPU a run | budget |
|---|---|---|---|
| op | sat_margin_mv at 0.75 and 0.85 V, the tail currents scaled to the reference, the well current | 4.8 s | 5 s |
| ac | gain_db, bw_ghz, peaking_db | 2.5 s (4 runs) | 5 s |
| noise | vn_in_uvrms | 3.4 s (2 runs) | 10 s |
| thd | thd_db, pin_ratio, pin_mvpp, pair_margin_mv (stage2 pair's smallest vds - vdss over the cycle) | 51.6 s (3 runs) | 60 s |
| powerup | settle_ns, power_mw | 16.3 s (3 runs) | 30 s |
| pam4 | eye_mv, rlm | 48.5 s | 90 s |
| trim | offset_mv, untrimmed_mv, span_mv, code | 9.5 s (25 operating points) | 10 s |
| thd_trim | thd_db, code, offset_mv | 70.0 s (26 operating points and two transients) | 70 s |
| model | gain_err_db, rlm, and the fitted parameters as notes | 82.7 s at typical, 99.8 s at slow, 87.4 s at fast (the bench's own count) | 120 s |

pam4 steps by 5 ps and powerup by 20 ps, and powerup saves only the nodes that its figures read. Both were over their budgets with a 1 ps and a 5 ps step, because the extracted core holds every finger as its own device. The eye and its level ratio moved by at most 0.13 mV and 1.1e-4, and the settling times by at most 1.5 ps, when the steps were changed (commit d5a4431). The whole signoff run at commit 90ec096, with the model bench and the faults check, took 99.5 min of CPU and 14 min 57 s of wall time on 8 cores, which is about 50 minutes on 2 cores, over the aim of 30.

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
