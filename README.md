# flurx

flurx is a linear receive preamplifier for the 10 Gb/s PAM4 lanes (5 GBaud) of an optical-module retimer, built in IHP SG13G2 on sg13_lv devices. It takes a DC-coupled input at 0.75 to 0.85 V common mode, gives about 13.5 dB of gain and 3 GHz of bandwidth into a StrongARM slicer, and keeps its distortion low enough that the four PAM4 levels stay evenly spaced. A 6-bit trim DAC cancels the input offset, and its code is found once at production test. It runs from 1.14 to 1.26 V over -20 to 105 C.

The first stage is an NMOS pair with split tails and an rppd degeneration resistor. Its loads are PMOS active inductors, each with an rppd gate resistor that carries no DC current. A PMOS bleed beside each inductor carries most of the pair's current, so the inductor stays near threshold and midp/midn sit high enough for the second stage. The inductors and bleeds sit in an n-well on vnw, which the bias block holds about 0.45 V below vdd at slow and cold and about 0.24 V below it at fast and hot, so the forward bias lifts midp where headroom binds. The second stage is a resistively loaded NMOS pair that supplies most of the gain. Each stage's tails take their gate from a small replica of the stage, whose tail sits at the real tail's drain voltage, so the tail currents follow the reference over corners.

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
| bias | iref nb1 pb1 nb2 nbd vsw vnw vdd vss | diode on the reference, PMOS master, one mirror per line, the well bias vnw |
| stage1 | inp inn midp midn nb1 pb1 vnw vdd vss | pair, split tails with their replica, degeneration, active inductors, bleeds; the drawn core |
| stage2 | midp midn outp outn nb2 vdd vss | pair, split tails with their replica, small degeneration, neutralising MIMs, rppd loads |
| trim_dac | d0..d5 search midp midn nbd vsw vdd vss | binary-weighted unit sources, steering pairs, half-unit search cell, switch drivers |
| preamp | inp inn outp outn d0..d5 search iref vdd vss | top level with the estimated wire loads |

The bench sinks the reference current from vdd into iref. It is proportional to absolute temperature, 50 uA at 27 C (42.2 uA at -20 C and 63.0 uA at 105 C), which every bench makes with a behavioural source on the simulator's temperature. Code pins are CMOS levels with d5 the MSB, and a higher code pushes outp above outn.

## Results

Every figure below comes from `signoff run signoff/flurx.toml` at commit 47f2fdc, on the schematic netlists with estimated wire loads (no part is drawn yet). Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -20 C, wcs passives) and fast (ff, 1.26 V, 105 C, bcs passives).

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| gain from the input pins at 100 MHz | at least 12 dB | 13.64 | 13.03 | 11.48 | missed at fast, pending |
| -3 dB bandwidth (schematic, the row holds the extracted core) | at least 3 GHz | 3.49 | 3.16 | 3.87 | met on the schematic, extracted core pending |
| peaking | at most 1 dB | 0.63 | 0.55 | 0.68 | met |
| THD, 1 GHz, 150 mVppd | at most -28 dB | -36.9 | -34.4 | -30.3 | met |
| offset after trim, 20 samples | within 1.5 mV | -0.51 to 0.48 | -0.42 to 0.41 | -0.57 to 0.59 | met |
| offset before trim, one sigma of 20 samples | printed | 5.42 mV | 3.86 mV | 6.99 mV | |
| DAC span, smaller side | at least 30 mV | 33.9 | 32.6 | 34.8 | met |
| input-referred noise, 10 MHz to 5 GHz | at most 400 uVrms | 203 (27 C), 229 (105 C) | | | met |
| supply power | at most 11 mW | 9.55 | | | met |
| saturation margin, 0.75 and 0.85 V input | at least 0 mV | | -88 | 52 (own row) | missed at slow, pending |
| settling after power-up, -20 and 105 C | at most 20 ns | 8.8, 9.4 | 10.2, 10.5 | 7.4, 8.2 | met |
| smallest PAM4 eye, 5 GBaud PRBS7 | at least 100 mV | 216.9 | 214.8 | 144.7 | met |
| level separation mismatch ratio, on transistors | printed | 0.964 | 0.960 | 0.897 | |
| model gain against transistors | within 1 dB | | | | model not built, pending |

The slow corner is where the design review expected headroom and bandwidth to bind, and neither is closed. At slow the ac bench gives 13.03 dB and 3.16 GHz, and the op bench finds stage2's tails 88 mV out of saturation, because the short, dense stage2 pair needs 0.53 V of gate-source voltage from a 0.57 V midp. At fast the gain is 0.52 dB short. Both are on the pending list, with the plan's stack and budgets, which need a second look (doc/design_review.rst, cases R2, N1 and S1).

What is not met or not built yet is listed in signoff/pending, which `make check` prints after the run. That list also names the parts still to come: the Verilog-A model and its bench, the planted faults, THD at the trimmed code of the worst sample, the corner crossings and the datasheet.

## Core layout

stage1 is drawn by layout/stage1.py from the sizes in cells/stage1.spice, and signoff/core.toml signs it off on its own: zero DRC errors in the kit's KLayout deck, an LVS match in Magic and netgen, and its saturation row at slow (38.7 mV). It is 3720.9 um2. Every whole-amplifier bench now simulates the extracted core, which carries about 76 fF of wiring on midp and midn, and the bandwidth row on it is open at slow (2.78 GHz). doc/layout.rst gives the rows, the matching and the extracted capacitance, with the commands and commit of each figure.

## Set-up

    make bench CORNER=slow TEMP=-20    # powerup, op, ac, noise and thd at one corner
    make layout                        # draw the core, sign it off, ac on the extracted core
    make check                         # what CI runs

The project needs these tools, which come with the machine rather than from a package registry:

- `signoff`, the sign-off command. `make check` runs `signoff run` on each configuration in signoff/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with OSDI, and the IHP SG13G2 PDK under $PDK_ROOT/ihp-sg13g2.
- KLayout, Magic and netgen, which signoff runs for DRC, LVS and extraction.
- python3 with numpy, scipy and pytest, which .ci/run installs with pip, and make, which it installs with apt.
- A Python with the klayout module for the layout script. The machine's EDA Python ($PYTHON_EXE, /opt/eda/bin/python3) has it, and .ci/run installs klayout and psutil into python3 with pip where they are missing. The Makefile takes the first of $PYTHON_EXE, /opt/eda/bin/python3 and python3 that imports klayout.db, and points KLAYOUT_PATH at the kit's klayout folder under $PDK_ROOT.

| target | what it does |
|---|---|
| make bench CORNER=... TEMP=... | runs the powerup, op, ac, noise and thd benches with `signoff sim` at one corner (default typical) and, if given, one temperature, then fails if any of them missed a row |
| make trim SEED=3 CORNER=fast | draws one mismatch sample, runs the trim procedure on it and prints the code with the offset before and after |
| make thd-trim SEED=3 CORNER=fast | trims one mismatch sample as make trim does, then prints THD for a 1 GHz, 150 mVppd input at the trimmed code with search low |
| make test | pytest on the measurements, the trim procedure and the PAM4 stimulus |
| make stimulus | regenerates benches/pam4_stimulus.spice and compares it with the committed file |
| make gds | draws build/gds/stage1.gds with layout/stage1.py from the sizes in cells/stage1.spice |
| make layout | gds, then `signoff run signoff/core.toml` (DRC, LVS, extraction and the core's saturation row), then the ac bench at every corner on the extracted core |
| make plot | redraws doc/layout.png from the GDS; CI does not run it |
| make check | stimulus, test, gds, then `signoff run` on every configuration, then the pending list |

## Benches

The whole-amplifier benches are plain ngspice decks in benches/. They drive the inputs from 50 ohm a side at 0.80 V common mode and load the outputs with the slicer's input pair (benches/slicer_load.spice). Where `.meas` is not enough, a post script in flurx/ reads the data that the deck wrote. The trim bench is a command (`python3 -m flurx.trim_bench`) that runs one trim in one ngspice process.

CPU time of one run at typical, from `signoff sim` at commit 47f2fdc (signoff's own overhead included):

| bench | prints | CPU a run | budget |
|---|---|---|---|
| op | sat_margin_mv at 0.75 and 0.85 V | 1.9 s | 5 s |
| ac | gain_db, bw_ghz, peaking_db | 1.7 s | 5 s |
| noise | vn_in_uvrms | 1.0 s | 10 s |
| thd | thd_db | 7.8 s | 60 s |
| powerup | settle_ns, power_mw | 7.2 s | 30 s |
| pam4 | eye_mv, rlm | 25 s | 90 s |
| trim | offset_mv, untrimmed_mv, span_mv, code | 0.7 to 1.9 s (25 operating points) | 10 s |
| thd_trim | thd_db, code, offset_mv | 11.8 s (26 operating points and two transients) | 70 s |

The whole signoff run took 3 min 33 s of CPU and 45 s of wall time on 8 cores.

The block benches in benches/blocks/ (stage1_ac, stage1_thd, stage2_ac, stage2_thd, bias_op, dac_dc, noise_terms) are for design work. No row uses them, so `signoff run` skips them, and they run with `signoff sim signoff/flurx.toml BENCH --corner CORNER`. Their figures are in doc/blocks.rst.

## Trim

The code is found once at production test with the inputs tied to the 0.80 V common mode. With search high, the six carry steps (codes 0 to 1, 1 to 2, 3 to 4, 7 to 8, 15 to 16 and 31 to 32) are measured, and the DAC is rejected if any is not positive. Six steps of successive approximation from the MSB keep a bit while the output is still negative. Search then returns low, which moves the output up by half an LSB, so the residual lies within half an LSB of zero. The offset is the residual divided by the DC gain from the input pins, measured in the same run with a small differential step of either sign. One trim takes 24 or 25 operating points. The code range is 0 to 63, and one LSB is about 1.1 mV at the input.

## Repository

| place | holds |
|---|---|
| cells/ | one subcircuit a block, and the top level |
| benches/ | whole-amplifier decks, the core's stage1_op deck, the slicer load, the shared fixture and the generated PAM4 stimulus |
| benches/blocks/ | block benches |
| flurx/ | measurements, the PAM4 stimulus generator, the trim procedure and its bench, and the wiring totals of an extracted netlist |
| signoff/ | flurx.toml and core.toml, the copied limits files and the pending list |
| tests/ | pytest, with cases/ for inputs written here |
| layout/ | the core's klayout.db script and the script that draws its picture |
| doc/ | design review table, block figures, core layout, kit notes and design failure notes |
