# flurx

flurx is a linear receive preamplifier for the 10 Gb/s PAM4 lanes (5 GBaud) of an optical-module retimer, built in IHP SG13G2 on sg13_lv devices. It takes a DC-coupled input at 0.75 to 0.85 V common mode, gives about 14 dB of gain and 3 GHz of bandwidth into a StrongARM slicer, and keeps its distortion low enough that the four PAM4 levels stay evenly spaced. A 6-bit trim DAC cancels the input offset, and its code is found once at production test. It runs from 1.14 to 1.26 V over -20 to 105 C.

The first stage is an NMOS pair with split tails and an rppd degeneration resistor. Its loads are PMOS active inductors, each with an rppd gate resistor that carries no DC current. A PMOS bleed beside each inductor carries most of the pair's current, so the inductor stays near threshold and midp/midn sit high enough for the second stage. The inductors and bleeds sit in an n-well on vnw, which the bias block holds about 0.45 V below vdd at slow and cold, so the forward bias lifts midp where headroom binds. The second stage is a resistively loaded NMOS pair that supplies most of the gain, with about 1 ohm of degeneration between its split tails. Its pair and replica sit in an isolated p-well on vpw, which the bias block forward-biases by about 0.48 V at slow and cold, so their gate-source voltage falls by about 60 mV and the tails stay in saturation. Both well lines follow stage2's headroom. stage2 brings out hr, its replica's tail node, and a comparator in the bias block sets the wells from hr against a PTAT target about 40 mV above the tails' vdss: full forward bias wherever stage2 lacks headroom (slow, at every temperature), none where it has plenty (fast, where the stage2 pair needs its threshold to keep its drain clear of the gate at the signal peak), and in between it regulates hr onto the target. Each stage's tails take their gate from a small replica of the stage, whose tail sits at the real tail's drain voltage, so the tail currents follow the reference over corners. In stage1 the current that lifts the replica's drain above the tail gate is sunk from the DAC's nbd line, so the tails do not follow the input common mode.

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
| bias | iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vdd vss | diode on the reference, PMOS master, one mirror per line, the well lines vnw and vpw with the headroom servo that reads hr, and the power-down switches with pd's inverter |
| stage1 | inp inn midp midn nb1 nbd pb1 vnw vdd vss | pair, split tails with their replica, degeneration, active inductors, bleeds; the drawn core |
| stage2 | midp midn outp outn nb2 vpw hr vdd vss | pair and replica in an isolated p-well, split tails, small degeneration, neutralising MIMs, rppd loads; hr is the replica's tail node |
| trim_dac | d0..d5 search midp midn nbd vsw vdd vss | binary-weighted unit sources, steering pairs, half-unit search cell, switch drivers |
| preamp | inp inn outp outn d0..d5 search pd iref vdd vss | top level with the estimated routes between blocks, and the isolbox that stands for stage2's well junctions |

The bench sinks the reference current from vdd into iref. It is proportional to absolute temperature, 50 uA at 27 C (42.2 uA at -20 C and 63.0 uA at 105 C), which every bench makes with a behavioural source on the simulator's temperature. Code pins are CMOS levels with d5 the MSB, and a higher code pushes outp above outn.

## Results

doc/datasheet.rst is the datasheet: pins, interface, operating conditions, every figure at every corner, the trim procedure with its test time, the model and the plots. The table below is the same as the datasheet's, from `bash .ci/run` at commit a9fa75b, whose `make check` ran `signoff run signoff/flurx.toml` on every row. The commits after it change documents only. The "blocks" column says what was simulated. "Three extracted" means that stage1, stage2 and the trim DAC came from their drawn layouts with their extracted wiring, and the termination and the bias block from their schematics, with the estimated routes between blocks in preamp.spice. The model rows come from the Verilog-A model. signoff's own table marks every figure "on the schematic", which is wrong for the three drawn blocks and for the model, and is listed in signoff/pending as a tool row. The corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, wcs passives), fast (ff, 1.26 V, 105 C, bcs passives), and two passive crossings that the project adds, slow with bcs passives and fast with wcs passives.

| row | limit | typical | slow | fast | slow, bcs | fast, wcs | blocks | status |
|---|---|---|---|---|---|---|---|---|
| gain from the input pins at 100 MHz | at least 12 dB | 13.43 | 14.41 | 12.15 | 13.19 | 12.54 | three extracted | met |
| -3 dB bandwidth | at least 3 GHz | 3.58 | 3.09 | 4.18 | 3.21 | 4.07 | three extracted | met |
| peaking | at most 1 dB | 0.34 | 0.24 | 0.44 | 0.06 | 0.81 | three extracted | met |
| THD, 1 GHz, 150 mVppd at the pins | at most -28 dB | -35.5 | -31.9 | -36.5 | -31.9 | -30.3 | three extracted | met |
| THD at the trimmed code, 20 samples (own row) | at most -28 dB | -35.0 worst | -31.4 worst | -35.7 worst | | | three extracted | met |
| offset after trim, 20 samples | within 1.5 mV | -1.03 to 0.63 | -0.82 to 0.59 | -1.27 to 0.73 | | | three extracted | met |
| offset before trim, one sigma of 20 samples | printed | 1.90 mV | 1.90 mV | 2.09 mV | | | three extracted | |
| DAC span, smaller side | at least 30 mV | 39.5 | 33.4 | 47.8 | 31.9 | 48.5 | three extracted | met |
| input-referred noise, 10 MHz to 5 GHz | at most 400 uVrms | 193 (27 C), 217 (105 C) | | | | | three extracted | met |
| supply power from vdd, reference branch included, worse of 0.75 and 0.85 V input | at most 11 mW | 10.96 (at 0.85 V) | | | | | three extracted | met |
| saturation margin, smaller of 0.75 and 0.85 V input, -20 and 105 C | at least 0 mV | | 13.1, 15.8 | 56.1, 46.7 (own row) | 3.0, 7.7 (own row) | | three extracted | met |
| settling after power-up, -20 and 105 C | at most 20 ns | 17.5, 18.1 | 15.3, 9.9 | 14.4, 13.4 | 13.8, 11.8 | 15.7, 18.0 | three extracted | met |
| smallest PAM4 eye, 5 GBaud PRBS7 | at least 100 mV | 212 | 236 | 178 | 197 | 177 | three extracted | met |
| model gain less the transistors' at 1 GHz | within 1 dB | -0.05 | -0.05 | -0.03 | -0.02 | -0.04 | model | met |
| level separation mismatch ratio, PRBS13 (stretch) | at least 0.95 | 0.956 | 0.927 | 0.958 | 0.943 | 0.887 | model | missed at three corners, printed |
| level separation mismatch ratio, PRBS7, transistors (stretch, own row) | at least 0.95 | 0.954 | 0.921 | 0.961 | 0.942 | 0.889 | three extracted | missed at three corners, printed |
| current with pd high, -20 and 105 C (own row) | at most 50 uA | 0.03, 12.6 | 0.003, 2.7 | 0.21, 45.2 | 0.003, 2.7 | 0.21, 45.2 | three extracted | met |
| current with pd high at fast and 105 C (stretch, own row) | at most 10 uA | | | 45.2 | | | three extracted | missed, printed |
| wake-up after pd falls, -20 and 105 C (own row) | at most 20 ns | 19.0, 17.5 | 14.7, 13.1 | 14.5, 13.0 | 15.5, 13.7 | 15.3, 17.5 | three extracted | met |
| trimmed offset shift over a pd cycle, 2 samples (own row) | within 0.1 mV | | +0.0007, -0.0001 | | | | three extracted | met |

Saturation at slow over temperature (own row saturation_slow_temperature, the smaller margin of 0.75 and 0.85 V input, same run): 13.1, 12.8, 12.9, 13.4, 14.1, 14.9 and 15.8 mV at -20, 0, 20, 40, 60, 80 and 105 C. Every margin at slow is set by a finger of stage2's tails.

The project's own rows add the slow corner at 0.75 and 0.85 V input common mode (gain 14.44 and 14.38 dB, bandwidth 3.08 and 3.10 GHz, peaking 0.24 and 0.24 dB), the power at typical at 0.75 and 0.85 V (10.95 and 10.96 mW), THD at ss, 1.14 V, 105 C (-35.3 dB) and at ff, 1.14 V, 105 C (-35.4 dB), and gain at ff, 1.26 V, -20 C (12.34 dB), all met. The stretch row for 3.5 GHz at typical is met at 3.58 GHz. The three planted faults of flurx.toml are caught in the same run (doc/faults.rst): the neutralisation slip, now drawn into stage2's layout, by the bandwidth row, the bias-line slip by the model row, and the servo's power-down switch on the wrong rail by the pd_current row. The layout faults are caught by LVS in the blocks' own configurations, and the open ring by layout/ring_tie.py.

Every row of the specification is met. The thinnest margins are the saturation at slow_bcs and -20 C (3.0 mV, a finger of stage2's tails), the wake-up at typical and -20 C (19.0 ns, vnw last), the power at typical (10.96 mW at 0.85 V input common mode), and the bandwidth at slow and 0.75 V (3.08 GHz). The plan's own targets missed inside the limits are the settling after power-up (18.1 ns against 17 ns), the power at typical (10.96 against 10.6 mW), the power-down current at fast (45.2 against 10 uA), the gain at fast (12.15 against 12.3 dB), the peaking at fast with wcs passives (0.81 against 0.8 dB), the bandwidth at slow and 0.75 V (3.08 against 3.1 GHz), and the DAC span at slow with bcs passives (31.9 against 33 mV). The level separation mismatch ratio, a stretch row that gates nothing, is below 0.95 at three corners on the model and on the transistors. doc/crossings.rst gives the crossings of the specification's ranges.

What is not met is listed in signoff/pending, which `make check` prints after the run. The same `make check` ends in SIGNOFF PASS for core, flurx, stage2 and trim_dac. The pending list holds the three unmet stretch rows and the two tool rows, none of which is a row of the locked limits.

## Layout

Three blocks are drawn, each by its own script in layout/ from the sizes in its netlist, and each signed off on its own configuration: stage1 (the core, signoff/core.toml), stage2 (signoff/stage2.toml) and the trim DAC (signoff/trim_dac.toml). Each has zero DRC errors in the kit's KLayout deck, an LVS match in Magic and netgen, its own row met, and a planted layout fault caught by LVS (`make check` at commit 56da814).

| block | size | wiring | own row |
|---|---|---|---|
| stage1 | 3720.9 um2 | 407.3 fF | saturation at slow over stage1's devices, 38.6 mV (at least 0) |
| stage2 | 3937.9 um2 | 466.6 fF | saturation at slow over stage2's devices, 11.2 mV (at least 0) |
| trim_dac | 3481.3 um2 | 305.2 fF | smallest carry step at slow over 20 samples, 0.72 units (at least 0.2) |

Every whole-amplifier bench simulates the three extracted blocks. Magic extracts no diode for stage2's isolated p-well, so the kit's isolbox model stands for its junctions in preamp.spice, and LVS cannot see the ring's tie to vdd, which layout/ring_tie.py checks on the drawing. doc/layout.rst gives the rows, the matching, the extracted capacitance against the estimates that left preamp.spice, and the commands and commit of each figure.

## Set-up

    make bench CORNER=slow TEMP=-20    # powerup, op, ac, noise and thd at one corner
    make layout                        # draw the three blocks, sign each off, ac with all three extracted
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
| make bench CORNER=... TEMP=... | draws the three blocks as make gds does, then runs the powerup, op, ac, noise and thd benches with `signoff sim` at one corner (default typical) and, if given, one temperature, then fails if any of them missed a row |
| make trim SEED=3 CORNER=fast | draws one mismatch sample, runs the trim procedure on it and prints the code with the offset before and after; it runs outside signoff, on every block's schematic, while the trim rows of `signoff run` use the extracted blocks |
| make thd-trim SEED=3 CORNER=fast | trims one mismatch sample as make trim does, then prints THD for a 1 GHz, 150 mVppd input at the trimmed code with search low; it is the command that the trim bench of `signoff run` runs |
| make pd-cycle CORNER=slow SAMPLES=20 | draws the three blocks as make gds does, then runs the power-down cycle bench with `signoff sim` on SAMPLES mismatch samples (default 20) at one corner, JOBS of them at a time (default 2), and prints each sample's offset shift; CI runs its row at slow on two samples |
| make model CORNER=slow | draws the three blocks as make gds does, then fits the Verilog-A model from stage1 and stage2 at that corner, with the three blocks extracted, and prints its gain error at 1 GHz against the transistors and its PRBS13 level separation mismatch ratio |
| make test | pytest on the measurements, the trim procedure and the PAM4 stimulus |
| make stimulus | regenerates benches/pam4_stimulus.spice and compares it with the committed file |
| make gds | draws build/gds/stage1.gds, stage2.gds and trim_dac.gds with layout/stage1.py, stage2.py and trim_dac.py from the sizes in cells/ |
| make ring-tie | gds, then checks on the drawing that stage2's n-well ring is closed and tied to vdd (layout/ring_tie.py), which LVS cannot see |
| make layout | ring-tie, then `signoff run` of signoff/core.toml, stage2.toml and trim_dac.toml (DRC, LVS, extraction and each block's own row), then the ac bench at every corner with the three blocks extracted |
| make kit-pwell | draws a small cell with an sg13_lv_nmos in the kit's isolated p-well and runs `signoff run layout/kit/isolated_pwell.toml` on it (DRC, LVS and its forward-bias shift); CI does not run it |
| make plot | redraws doc/layout_stage1.png, layout_stage2.png and layout_trim_dac.png from the GDS; CI does not run it |
| make plots | redraws the layout plots and the datasheet's plots in doc/plots/ from fresh runs with the three blocks extracted, the large-signal sweep (flurx/large_signal.py, which writes doc/plots/large_signal.rst) last; CI does not run it |
| make check | stimulus, test, ring-tie, then `signoff run` on every configuration, then the pending list |

## Benches

The whole-amplifier benches are plain ngspice decks in benches/. They drive the inputs from 50 ohm a side at 0.80 V common mode and load the outputs with the slicer's input pair (benches/slicer_load.spice). Where `.meas` is not enough, a post script in flurx/ reads the data that the deck wrote. The trim bench is a command (`python3 -m flurx.thd_trim_bench`) that runs one trim in one ngspice process and then THD at the trimmed code with search low in the same process, so that the trim rows and the thd_trimmed row read one trim of each sample; `make trim` runs the trim alone (`python3 -m flurx.trim_bench`). The model bench (`python3 -m flurx.model_bench`) runs stage1 and stage2 alone, fits model/preamp.va to them, compiles it with OpenVAF, and runs it beside the whole amplifier (doc/model.rst).

CPU time of one run at typical with the three blocks extracted, from `signoff sim ... -j 1` with the circuits of commit 56da814 (user and system time of the command, signoff's own overhead and the extraction included, divided by the runs that the command made; `--samples 0` for trim). The model's figure is the bench's own count. The commands ran two at a time, while a third job of two `signoff sim` runs used two more of the eight cores; thd and trim were measured again at commit bb01ad1, after their benches changed, two at a time on an otherwise idle machine. The budgets are the plan's, set when only stage1 was extracted. Drawing stage2 and the DAC roughly tripled the extracted devices (330 in stage1, 315 in stage2, 354 in the DAC, each finger its own device), and op, pam4 and model now exceed them.

| bench | prints | CPU a run | budget |
|---|---|---|---|
| op | sat_margin_mv at 0.75 and 0.85 V, the junction currents of vnw and vpw | 7.3 s (8 runs) | 5 s |
| ac | gain_db, bw_ghz, peaking_db | 3.2 s (4 runs) | 5 s |
| noise | vn_in_uvrms | 6.1 s (2 runs) | 10 s |
| thd | thd_db, pin_ratio, pin_mvpp, pair_vds_mv (stage2 pair's smallest drain-source voltage over the cycle, from its nodes) | 36.3 s (3 runs) | 60 s |
| powerup | settle_ns, power_mw | 28.7 s (3 runs) | 30 s |
| pam4 | eye_mv, rlm | 98.6 s | 90 s |
| trim | offset_mv, untrimmed_mv, span_mv, code, thd_db | 51.5 s (26 operating points, one ac point and one transient) | 80 s (10 s for the trim and 70 s for THD at the trimmed code) |
| pd | pd_current_ua, wake_ns | 25.0 s (2 runs, commit 56a4535, alone) | none set |
| model | gain_err_db, rlm, and the fitted parameters as notes | 142.1 s at typical (commit e90f4f9; 123.0 s before the power-down fit) | 120 s |
| pd_cycle | pd_offset_shift_mv, with the offsets before and after as notes | 59.1 s at slow (20 runs, commit eed52af) | 120 s for the row's two samples |

pam4 steps by 5 ps and powerup by 20 ps, and powerup saves only the nodes that its figures read. The eye and its level ratio moved by at most 0.13 mV and 1.1e-4, and the settling times by at most 1.5 ps, against a 1 ps and a 5 ps step (commit d5a4431). The THD transients step by 4 ps, which moved THD at fast_wcs and 1.14 V by 0.005 dB against 2 ps at about half the CPU, and the transient decks and the trim circuit solve with KLU, which took a fifth off a thd run with identical figures. KLU is not used for the noise bench, where it fails. They settle 5 ns and read the last 4 periods of a 9 ns run, where they read 8 periods of a 13 ns run before: at fast_wcs and 1.14 V THD moved by 0.003 dB, to the worse side, and by at most 0.006 dB for other windows. The trim bench trims each sample once and reads THD at its code in the same process, with the pins' swing taken from the THD transient, where the trim and thd_trim rows had trimmed each sample twice and run a second transient for the pins.

The whole CI run has an aim of 20 minutes on 8 cores. Three attempts brought it there, each recorded with its run. At commit 56da814, after the pam4 and powerup steps (commit d5a4431) and the 4 ps THD step with KLU, `make check` took 30 min 20 s of wall time and 197 min of CPU, alone on the machine, over the aim, with the thd_trim row alone at about 76 min of CPU for its 60 samples and the trim row at about 18 min. With the trim bench above, `bash .ci/run` in a fresh clone at commit bb01ad1, with ../shared beside it and alone on the machine, took 18 min 51 s of wall time and 115 min of CPU (6849 s user, 69 s system), the installs and the tests included, and passed; its `signoff run signoff/flurx.toml` took 824 s for its rows and 238 s for its faults. The power-down mode took it over the aim again. `bash .ci/run` in a fresh clone at commit d3dcd21, with ../shared beside it and alone on the machine, took 22 min 59 s of wall time and 132 min of CPU (7882 s user, 69 s system) and passed. Its `signoff run signoff/flurx.toml` took 878 s for its rows and 417 s for its faults. The rows grew by the pd bench at ten conditions and the pd_cycle bench. The faults grew more. In that run signoff ran each fault's benches two at a time, the pd fault's ten runs in 135 s and the model fault's five model benches of about 130 s each in three rounds, 413 s, where the faults took 238 s at bb01ad1. A model bench alone, with the three blocks extracted, took 126.9 s of CPU at typical at commit d3dcd21 and 117.5 s at commit a97682f, run side by side, the difference being the power-down figures of the fit and the pd pins of the block runs. No new attempt was made, and the aim stays on the pending list as ci_time. At commit a9fa75b, with the power row held at both ends of the input common-mode range, `bash .ci/run` in a fresh clone with ../shared beside it took 35 min 59 s of wall time, with nothing else running on the machine but short drawings and extractions. Its rows took 1388 s and its faults 645 s. The rows had gained two powerup runs, which do not explain the difference, and no cause was looked for.

The power-down cycle bench (`python3 -m flurx.pd_cycle_bench`) trims each sample as the trim bench does, in one ngspice process, and then runs one transient from the trimmed operating point. pd rises at 1 ns, stays high for 100 ns and falls in 100 ps. The bench fails unless nb1, nb2, nbd and vsw are within 20 mV of vss and pb1 within 20 mV of vdd when pd starts to fall, so that every line has collapsed. The offset is read again 20 ns after pd's fall through half its swing, which is the wake-up limit and the first moment at which the slicers may rely on the trim again. A wake-up that is still moving then shows in the shift, which is printed as pd_offset_shift_mv (after less before, input-referred through the DC gain of the trim). A second read 40 ns after the fall is printed as a note, so that a lasting shift can be told from an unfinished wake-up. The reference in benches/trim_circuit.spice stops while pd is high, as in the fixture, and the bench gives pd its waveform by alter. With pd low, and iref more than 100 mV below vdd, it is exactly the former reference, so the trim figures are unchanged.

`make pd-cycle CORNER=slow SAMPLES=20` at commit eed52af, two runs at a time, took 19 min 42 s of CPU (59.1 s a run, extraction included). That was the first cut of the power-down mode, whose wake-up took 22.3 ns at slow, and one sample of 20 missed the limit (+0.147 mV at 20 ns, within 0.04 uV at 40 ns). With the wake-up of commit 19a3681, `make pd-cycle CORNER=slow SAMPLES=20 JOBS=4` and `make pd-cycle CORNER=typical SAMPLES=20 JOBS=4` at commit a9fa75b give shifts from -0.0028 to +0.0074 mV at slow and from -0.0018 to +0.0035 mV at typical, with the three blocks extracted, all 40 samples inside the limit by a factor of 13. The row stays at slow on two samples.

The block benches in benches/blocks/ (stage1_ac, stage1_thd, stage2_ac, stage2_thd, bias_op, dac_dc, midp_caps, noise_terms, code_step) are for design work. No row uses them, so `signoff run` skips them, and they run with `signoff sim signoff/flurx.toml BENCH --corner CORNER`. midp_caps, stage2_ac and dac_dc probe devices by name, which the extracted blocks do not keep, and need `--schematic`. bias_op loads every line with the real stage1, stage2 and DAC, and stage2_ac and stage2_thd take nb2 and vpw from the bias block. Their figures are in doc/blocks.rst, and those of code_step, the output's settling after the trim code crosses the MSB, in the datasheet's trim section.

## Trim

The code is found once at production test with the inputs tied to the 0.80 V common mode. With search high, the six carry steps (codes 0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32) are measured, and the DAC is rejected if any is not positive. Six steps of successive approximation from the MSB keep a bit while the output is still negative. Search then returns low, which moves the output up by half an LSB, so the residual lies within half an LSB of zero. The offset is the residual divided by the DC gain from the input pins, measured in the same run with a small differential step of either sign. One trim takes 24 or 25 operating points. The code range is 0 to 63, and one LSB is about 1.2 mV at the input at typical (the span of 38.9 mV over 31.5 steps), 1.0 mV at slow and 1.5 mV at fast.

## Repository

| place | holds |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| benches/ | whole-amplifier decks, the blocks' own decks (stage1_op, stage2_op, dac_carry), the slicer load, the shared fixture and the generated PAM4 stimulus |
| benches/blocks/ | block benches |
| flurx/ | measurements, the PAM4 stimulus generator, the trim procedure and its bench, the power-down cycle bench, the model fit and its bench, the DAC's carry steps, the datasheet plots, and the wiring totals of an extracted netlist |
| model/ | the Verilog-A model, preamp.va |
| signoff/ | flurx.toml, and core.toml, stage2.toml and trim_dac.toml for the drawn blocks, the copied limits files and the pending list |
| tests/ | pytest, with cases/ for inputs written here and faults/ for the planted faults |
| layout/ | the klayout.db scripts of the three drawn blocks and their shared steps (shapes.py), the ring-tie check, the script that draws their pictures, and in layout/kit/ the isolated p-well cell with its own configuration |
| doc/ | datasheet and its plots, design review table, block figures, layout of the drawn blocks, model, planted faults, corner crossings, kit notes and design failure notes |
