Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan. A second reading of the plan added cases S1 to S3, and the first transistor runs added N1. The revised operating point was reviewed in the same way, which added V1 to V5, the second round's plan for the stack at both ends added W1 to W5, and the review of the release, which ran the operating point over temperature, added H1 to H5. Each row gives the failing case, its severity, what the design does about it, and the bench or run that covers it. "Open" means that the row is on the pending list, and the bench that shows it exists. Figures in rows R1 to S3 are from the signoff run and the block runs at commit 47f2fdc, on the schematic (README and doc/blocks.rst), except N1's 1.2 GHz, which is from stage2_ac on the uncommitted wide first cut. Figures in rows V1 to V5, and the updates marked "revised" in R2 and S1, are from the signoff run at commit 67c2d3c, with stage1 extracted and the other blocks on the schematic, except where a row names a schematic run. Figures in rows H1 to H3 are from ``signoff run signoff/flurx.toml --release`` at commit 111be12, with stage1 extracted and the other blocks on the schematic, except those of the designs that were tried and not kept, which come from the runs of the note "Saturation at slow and hot" and are named there. The updates of H4 and H5 name their runs. The updates of W3, W5 and H3 come from the pd bench in ``make check`` of ``bash .ci/run`` at commit 18c6cdb and from the runs of the note "Wake-up after power-down", all with stage1, stage2 and the DAC extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - blocker
     - Stage1 at +3 dB swings its inductor current by about 0.8 of its bias at 150 mVppd, which alone gives THD near -25 dB. The stage THDs were also added in dB, not in amplitude.
     - Stage2 carries most of the gain. Stage1 came out at +0.6 to +1.5 dB over the corners, above the plan's -1 to 0 dB, because the load's expansion cancels most of the pair's compression (stage1_thd gives -38.0 dB at typical and -33.7 dB at slow). Harmonics are added in amplitude.
     - stage1_thd and stage2_thd at typical, thd at every corner (exists). Revised: THD at the trimmed code of each of 20 samples is the row thd_trimmed, worst -30.6 dB at slow (signoff run at commit e7be0fd).
   * - R2
     - blocker
     - At slow the inductor sits well above threshold, so midp is lower than budgeted and stage2 is left with little overdrive.
     - midp is 0.57 V at slow. Stage2's pair is short and dense to keep its capacitance down, which leaves its tails 85 mV out of saturation at slow. Open. Revised: the well bias lifts midp to 0.63 V and the margin is -42.9 mV, pending after three recorded attempts (the note "Saturation at slow, three attempts"). Second round: stage2's pair sits in an isolated p-well forward-biased by 0.48 V at slow, and the row is met at +22.3 mV (signoff run at commit 90ec096, the note "Saturation at slow, second round").
     - op at slow (saturation row, met).
   * - R3
     - blocker
     - A wide stage2 loads midp with about 1 pF and the cascade lands under 2 GHz.
     - Confirmed on transistors with a 500 um stage2 pair (1.2 GHz, see N1). The pair is now 170 um at L 0.15 um with 54 fF neutralising capacitors, and stage1's peaking covers the rest of the roll-off.
     - ac at every corner and stage2_ac (exist). Revised: the bandwidth row is judged on the extracted core and met, 3.28 GHz at slow (signoff run at commit e7be0fd).
   * - R4
     - major
     - The stage1 load noise was left out of the budget, and the total could reach 320 to 380 uVrms at 105 C.
     - Every device is counted. The stage1 gate resistors, inductors, bleeds and pair are the largest terms (doc/blocks.rst gives the breakdown).
     - noise at typical, 27 C and 105 C (exists), noise_terms for the device breakdown (exists). Revised: the datasheet gives the breakdown of the final design at 27 C and 105 C (noise_terms at commit 4184c98).
   * - R5
     - major
     - At fast a bleed sized for 0.35 V of vdss sits in triode, and saturation was only held at slow.
     - Bleeds at L 0.13 um and 5 uA/um. Saturation at fast is a row of the project's own configuration.
     - op at fast, row saturation_fast (exists).
   * - R6
     - major
     - 73 operating points a trim sample put the signoff run over its time budget.
     - The monotonicity check reads the six carry steps only. A trim is 24 or 25 operating points in one ngspice process.
     - The CPU time table in the README (exists).
   * - R7
     - major
     - With the half-LSB cell pushing the wrong way, the residual lands between -0.5 and -1.5 LSB.
     - search high sinks the half unit from midp, which pushes the output down, and the search keeps a bit while the output is negative.
     - tests/test_trim.py covers the sign both ways (exists).
   * - R8
     - major
     - Width-scaled DAC bits at L 0.13 um draw one length error each, and large trim codes starve the light inductor.
     - Bits are width-scaled at L 1.2 um with 2.4 um2 a unit. The inductor carries about 0.84 mA at typical, and the bleeds carry most of the DAC's common-mode current.
     - trim at every corner on 20 samples (exists). THD at the trimmed code of the worst sample is listed.
   * - R9
     - minor
     - A bias line charged from a 50 uA mirror takes about 9 ns, which eats the 20 ns settling limit.
     - The line sources are raised and the pmos master gate is decoupled to vss. Every line settles in under 9.4 ns in bias_op, with the DAC's doubled unit on nbd.
     - powerup at -20 C and 105 C at every corner (exists).
   * - X1
     - refuted
     - A reset was said to redraw the mismatch.
     - The trim moves pins with alter and no reset. A test moves a source and moves it back, and requires the same threshold.
     - tests/test_trim_bench.py, and the first and last code 32 readings of every trim (exist).
   * - X2
     - refuted
     - An inductor at L 0.3 um was proposed for more headroom.
     - Its fT is far below the band, so the inductor stays at L 0.13 um.
     - ac (exists).
   * - N1
     - blocker
     - The kit's PSP model leaves the overlap capacitances (about 0.5 fF/um on each side) out of cgg, so the plan's fT table is about three times too high. A stage2 sized from it (500 um at L 0.3 um) gave 1.2 GHz alone.
     - Stage2 was redrawn short and dense, see R3. The slow-corner stack and the fast-corner gain stay open, and the plan needs a second look for them.
     - stage2_ac and ac at every corner (exist).
   * - S1
     - major
     - With a fixed reference current, stage2's gain falls at fast and hot, so the whole amplifier misses 12 dB there.
     - Held. The ac bench gives 11.48 dB at fast. Open. Revised: 12.17 dB at fast with the PTAT reference and the gain moved partly to stage1, met, and 12.13 dB at fast and 1.14 V.
     - ac at fast (gain row, open).
   * - S2
     - major
     - A settling band taken around the run's own last value passes a node that is still drifting far from its operating point.
     - Held for the plan's definition. Each node's target is its value from a .op at the same supply, temperature and inputs, and a node that ends outside its band fails the run.
     - tests/test_settling.py and tests/test_post.py, and powerup (exist).
   * - S3
     - major
     - Removing every wire estimate at extraction also removes the routes from the core to stage2 and the DAC.
     - Held. preamp.spice kept two groups: wires inside the core, which have left now that the core is extracted, and routes outside it (35 fF on midp and midn), which stay.
     - ac with the extracted core (exists, the bandwidth row is open).
   * - V1
     - blocker
     - A stage2 wide enough for the slow headroom puts about 0.8 pF on midp and loses the slow bandwidth, already 3.02 GHz at 0.75 V input common mode.
     - Held. Stage2 at 200 um and L 0.2 um put 234 fF of gate capacitance on midp and gave 2.46 GHz at slow on the schematic. Stage2 is 170 um at L 0.15 um, and its neutralising capacitors, larger than its gate-drain overlap, take the Miller term off midp. The bandwidth at slow is 3.28 GHz with the core extracted, and 3.25 and 3.31 GHz at 0.75 and 0.85 V input common mode.
     - midp_caps at slow (schematic), ac at slow at 0.75 and 0.85 V input common mode (rows of the project's own configuration), bandwidth on the extracted core.
   * - V2
     - major
     - With accurate tails the inductor carries 0.64 mA at slow and the stack closes with 0 to 20 mV only with 0.45 V of well bias.
     - Held. The tails are set by replicas at their own drain voltage. Scaled to the reference, they stay within 9 percent of typical at fast, and stage1's within 8 percent at slow, while stage2's tails, out of saturation at slow, carry 15 percent less (op at typical run alone with signoff sim at the same commit). The well bias is 0.45 V at slow. The stack missed by 42.9 mV in the first round and is met at +22.3 mV in the second, with stage2's p-well (signoff run at commit 90ec096).
     - op at every corner, which prints the tail currents scaled to the reference and the well current (exists).
   * - V3
     - major
     - A fixed well bias and a shorter stage2 push the pair into triode at the signal peak at fast, where THD was already -30.3 dB.
     - Held. The well bias falls to 0.24 V at fast, the inductors are narrower and stage1 carries about 2.5 dB. THD at fast is -34.5 dB and at ff with wcs passives -28.7 dB, with exactly 150 mVppd at the pins. The thd bench prints the stage2 pair's smallest vds minus vdss over the cycle: 200 mV at typical, 383 mV at slow, -17 mV at fast and -95 mV at ff with wcs passives, so the pair still touches triode at the peak at fast, and THD there holds its limit with 0.65 dB to spare (thd at 0d2324a, which adds the printout to the circuit of 67c2d3c).
     - thd and ac at fast and at ff with wcs passives (exist).
   * - V4
     - major
     - Long weak-inversion tails put several picofarads on their lines, which a 127 uA line cannot charge inside 20 ns at -20 C.
     - Held. The tails stay at L 0.3 um, each line carries 200 to 240 uA into its replica, and a start device bypasses stage2's shift resistor at power-up. Settling was 18.0 ns at slow and -20 C. In the second round both shift resistors were halved with twice the diode current, and settling is 15.5 ns at slow and -20 C and at most 16.95 ns anywhere, with 10.43 mW at typical (signoff run at commit 90ec096).
     - powerup at -20 C and 105 C at every corner (settling row).
   * - V5
     - major
     - Stage2's load drop at slow and hot, and at fast and 1.14 V, is larger than at the corners, and the pair's gate-to-drain voltage at the peak reaches its threshold.
     - Held. THD is -36.6 dB at ss, 1.14 V, 105 C and -34.7 dB at ff, 1.14 V, 105 C, both rows of the project's own configuration. The largest drop turned out to be at ff with wcs passives, which is now a corner of the configuration.
     - thd at ss, 1.14 V, 105 C and at ff, 1.14 V, 105 C (rows of the project's own configuration), thd at fast_wcs.
   * - W1
     - blocker
     - Halving the inductor's current to lower its source-gate voltage cuts it off at the 150 mVppd peak, where each side carries about 0.73 mA of signal against 0.62 mA of bias at slow, and the DAC takes up to 0.3 mA more at the code ends.
     - Held. The inductor keeps its current (0.61 mA at slow). Doubling its width at the same current (lever 2) raised midp by 33 mV but cost 1.8 dB of gain, so it was not kept, and the stack is closed by stage2's p-well instead (the note "Saturation at slow, second round").
     - thd at every corner, thd_trimmed on 20 samples at typical, slow and fast, and the trim's carry steps on 20 samples (signoff run at commit 90ec096).
   * - W2
     - major
     - Tails in deeper weak inversion need three to six times the width, and a tail gate three times larger slews for 15 to 20 ns at -20 C.
     - Held. Doubling stage2's tails (lever 4) gave 9.6 mV at slow and was not kept. The shift resistors of both stages were halved with twice the diode current instead, so stage1's tail gate settles in 9.6 ns and stage2's in 11.5 ns at slow and -20 C (stage2's misses the plan's 10 ns by 1.5 ns), and the whole amplifier in 16.95 ns or less at every corner and temperature end (signoff run at commit 90ec096).
     - powerup at -20 C and 105 C at every corner (settling row), and the per-node times in the note above.
   * - W3
     - major
     - In power-down vnw rises to vdd, and on wake-up the well line's small sink pulls the wells back too slowly.
     - Held in part. In power-down vnw does rise to vdd, because holding it below vdd costs the well line's current. Its line is now the servo's n-well sink, about 210 uA at slow, which pulls the wells down in about 2 ns once ctrl rises, but ctrl waits for hr to become valid, so vnw settles 13.4 ns after pd falls at slow and -20 C and 19.0 ns at typical and -20 C, over the 10 ns that the fix names. Every node, vnw included, settles within the 20 ns wake limit at every corner at -20 and 105 C (the note "Wake-up after power-down").
     - the pd bench's wake_ns at -20 and 105 C at every corner (row wake).
   * - W4
     - major
     - The well bias lever was overstated: about 0.09 mV of margin per mV of forward bias at slow.
     - Held. Every lever was run and its yield is given from the runs (lever 3 moved the slow margin by -1.1 mV and acts at fast, where it gives 1.1 dB of THD). The stack tables at slow and at ff with wcs passives are in the note "Saturation at slow, second round".
     - the stack tables of that note, from op and thd at commit 90ec096.
   * - W5
     - major
     - A forced reference current in power-down either keeps flowing or has no DC path.
     - Held. The benches model the lane's branch of the chip's bias generator as a current that stops while pd is high and falls to zero over the last 100 mV below vdd, so it cannot lift iref above vdd (benches/fixture.spice and benches/pd.sp). The bias block also cuts the reference diode with a switch to vss. The power-down current counts everything that vdd delivers, the reference's remainder included, and is at most 45.2 uA, at fast and 105 C.
     - the pd bench's pd_current_ua at every corner at -20 and 105 C (row pd_current), and the planted fault pd_ctrl_to_vdd, which the row catches.
   * - H1
     - major
     - A servo on vpw alone cannot give +10 mV at slow and 105 C. The tail node must rise by 67 mV, and the clamp's cold level leaves about 0.44 V of forward bias, which lifts it by about 61 mV.
     - Held. vnw follows the servo as well as vpw: the n-well sink hangs off the comparator's output, and a PMOS clamp limits the forward bias to 0.45 to 0.5 V. The p-well clamp holds vpw's forward bias near 0.49 V at slow and 105 C. Saturation at slow is +19.1 mV (105 C) over -20 to 105 C and THD at slow and 105 C is -34.3 dB (signoff run at commit 111be12, the note "Saturation at slow and hot").
     - op at slow at seven temperatures (row saturation_slow_temperature), op at slow with bcs passives and at fast at -20 and 105 C, thd at slow and 105 C (row thd_slow_hot).
   * - H2
     - major
     - At power-up hr sits high until stage2's replica tail conducts, so a servo that reads it pulls vpw to vss and lets it rise only after the tails, about 5 ns later.
     - Held in another way. The pull-down does not take its current from stage2's tail gate line: nb2 passes 0.7 V at 6 ns at slow, well before hr is valid at about 11 ns, and a pull-down fed from a copy of the line settled later than the kept design (21.9 ns at typical and -20 C). vpw does fall to vss while hr is not valid, but a follower drives it from the comparator's output, which carries 160 uA, so vpw is back within about 2 ns once hr is valid. Settling is at most 19.5 ns over every corner at -20 and 105 C (signoff run at commit 111be12), inside the limit and over the plan's 17 ns.
     - powerup at -20 and 105 C at every corner (settling row), with vpw and vnw among its nodes.
   * - H3
     - major
     - In power-down pm rises to vdd, and on wake-up the reference node must recharge about 0.4 pF from 42 uA before pm, nb2 and vpw settle, about 21 to 22 ns at slow_bcs and -20 C.
     - Held. pm is pulled to vdd in power-down and pulled down as pd falls: XCpm's bottom plate sits on a buffered copy of pd, so pd's fall drops pm by the same capacitive ratio that the supply ramp sets at power-up, and a 0.34 pF MIM from pd's inverter lifts iref towards its level. pm settles 5.8 to 10.7 ns after pd falls, and wake-up is at most 19.0 ns, at typical and -20 C, where the servo regulates; at slow_bcs and -20 C it is 15.4 ns. Without the two capacitors wake-up took 25.7 ns at typical and 23.3 ns at slow_bcs, both at -20 C (the note "Wake-up after power-down").
     - the pd bench's wake_ns at -20 and 105 C at every corner (row wake).
   * - H4
     - major
     - Magic extracts no isolbox diode, so an extracted stage2 would lose most of vpw's capacitance, and LVS does not check the ring's tie to vdd.
     - Held. stage2 is drawn and extracted, and the isolbox instance moved out of its schematic into preamp.spice beside the block, sized to the drawn ring (36.9 by 14.8 um), and into the benches that run stage2 alone. layout/ring_tie.py checks on the drawing that the ring is closed and that its contacted n-tap is on vdd alone, and catches a planted open ring. It stands in for that part of LVS, and the item stays in signoff/pending under a tool row. With the three blocks extracted the amplifier settles within 19.9 ns after power-up at every corner (make check at commit 56da814). The follower's own well in the bias block is still on its schematic.
     - powerup with stage2 extracted (row settling); ``make ring-tie``, and tests/test_ring_tie.py with tests/faults/stage2_ring_open.patch.
   * - H5
     - major
     - The bandwidth at slow and 0.75 V carried no estimate of stage2's own wiring, and drawing stage2 would take it near 3 GHz.
     - Held. Drawn at its old sizes and extracted, stage2 took the bandwidth at slow and 0.75 V from 3.06 to 2.77 GHz, from its wiring and from the per-finger devices of the extraction (the note "Drawn stage2: bandwidth below 3 GHz at slow"). The pair went from 170 to 130 um, the neutralising capacitors from 8 to 6.5 um and the degeneration from about 5 to about 1 ohm. With stage1, stage2 and the DAC extracted the row gives 3.06 GHz at slow and 0.75 V, the gain at fast 12.14 dB and the peaking at fast with wcs passives 0.82 dB (make check at commit 56da814). doc/layout.rst compares stage2's extracted capacitance with the estimates that left preamp.spice.
     - ac at slow at 0.75 and 0.85 V input common mode (rows bandwidth_input_cm and peaking), with the three blocks extracted.
   * - P1
     - minor
     - Power reached 11.0012 mW at 0.85 V input common mode, because stage1's tail-gate diode fed its lost current to the tails.
     - A sink on nbd carries that current (note "Power at high input common mode").
     - row power_input_cm.
