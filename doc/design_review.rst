======================================
Design Review of the RCDD Feedback DAC
======================================

1. Findings
===========

The plan of the DAC was read against its requirements in two reviews, and the project keeps each finding here with the work that covers it. A finding that is not covered yet says so, and its item stands in ``signoff/pending``. Findings R1 to R12 come from the first review of the plan, N1 and N2 from the second, and R13 to R18 from the review that followed the first sign-off runs of rc_core. P1 to P3 were found while the project built rc_core and the sizing script, P4 while it built rc_core again for revision 3, and P5 to P7 while it built the primitives of the library. Q1 to Q9 are defects of the first work on main, found in the review of that work, and Q10 was found by running ``make`` on a clean clone while they were mended. R19 to R28 come from the review of revision 4 of the plan, and Z1 to Z6 were found while the zcd was built. S1 to S7 come from the review of main at 46d031b, which reran the rc_core figures with a second simulation, drew random faults against the guard-ring check and read the primitives as a designer would. Each of S1 to S7 has a test, a row or a recorded run that fails on 46d031b. Each is covered by a test, and Q4 says where the test passes on the code as it first landed. T1 comes from the review of main at 82aee2e.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A PMOS pair at VREF2 of 0.6 V has no headroom at ss, 1.62 V, 85 C, and an NMOS pair needs 0.75 V or more.
     - high
     - VREF1 and VREF2 of 0.4 V and 0.2 V, PMOS pair of short L with its well on the common source, inequality checked with the kit threshold at every corner and crossing by the sizing script.
     - Superseded by R19. The PMOS inequality gave way to the tail headroom of the NMOS input, ``tests/sizing.test`` 3.1 to 3.11. The zcd_tail_margin row holds 424 mV at tt, 393 mV at ss and 444 mV at ff on the drawn zcd in ``signoff run signoff/rcdd_dac.toml`` of 2026-12-23.
   * - R2
     - Transmission gates at 0.9 V sit in their dead band at 1.62 V, so a usable R_on costs large devices and mismatch.
     - high
     - References of 0.8, 0.5 and 0.2 V, and every switch an NMOS with 0.4 V or more of overdrive.
     - rc_core uses NMOS switches only. The fbswitch R_on row is not built yet, and the charge_error and polarity_mismatch rows stand in ``signoff/pending`` with their reasons.
   * - R3
     - S2 in series with the discharging node puts 0.25 to 0.3 pF on it and moves the charge by 14 to 17 %.
     - high
     - S2 at the grounded end of R_d, sense switch S3 and reset switch S4, a budget term for capacitance on node x.
     - rc_core is drawn with S2 at the grounded end, and the rc row of ``signoff/rcdd_dac.toml`` measures the width of Z on the extracted cell. It is met at revision 3 (R14). The charge_error row stands in ``signoff/pending`` with its reason.
   * - R4
     - One ZCD stage integrates the slow ramp, so its end delay exceeds its step delay by 0.57 to 0.70 ns at ss.
     - high
     - A cascade of low-gain stages, with zcd rows for ramp delay, skew and current.
     - The zcd_delay row (ramp delay less step delay within +-1.0 % of T_d). On the schematic it read +0.61 %, +0.59 % and -0.61 % at tt, ss and ff before the storage gates were resized, behind the extracted rc_core, and +0.80 %, +1.42 % and -0.55 % after (``signoff sim signoff/rcdd_dac.toml zcd_delay --schematic`` of 2026-12-23, rc_core from its schematic). The drawn zcd misses it (Z1, Z2), listed in ``signoff/pending``. ``tests/zcd_lag.test`` lag-tt compares the preamplifier ramp lag (212 ps at tt) with its group delay, the sum of the stage time constants (221 ps).
   * - R5
     - The plan's corner factors left out the MiM dw term and the sheet-dependent tc1, so beta at ss had no margin.
     - high
     - Corner factors from the model expressions, an RC alpha delay from the R_d and C_d units, the budget printed at every corner.
     - Superseded by R13: the factors are now simulated. ``tests/sizing.test`` 2.4 still checks the model-text column with tc1 and tc2 against a hand calculation. The beta and alpha rows are not built yet.
   * - R6
     - The enable complement NAND(vc_b, D_b) is vc OR D, so current leaks outside the pulse.
     - high
     - g = vc AND clk2, en_pos = NOR(g_b, D_b), en_neg = NOR(g_b, D), dump from g_b.
     - Not covered yet, fbswitch and its truth-table bench are not built.
   * - R7
     - S1 and S2 can overlap at the master edge and start a pulse with the old D.
     - medium
     - Break-before-make at both edges with 100 ps at ff, enables gated by clk2.
     - Not covered yet, clkgen and the pulse bench are not built.
   * - R8
     - A 55 dB, 300 MHz testbench integrator hides up to 1.9 % of charge error.
     - medium
     - A behavioural integrator of 100 dB and 100 GHz in every row, sampled after each jittered edge.
     - Not covered yet, the integrator driver test is not built.
   * - R9
     - Planted faults that crash a measure or pass, and figures that depend on inner nets.
     - medium
     - Window end reported when no crossing is found, units found by model name and W and L, figures from bench-side nodes.
     - rc part: ``tests/rc.test`` rc-no-crossing, rc-start-no-crossing and rc-crossing-past-window return the window end when z does not cross; ``tests/units.test`` finds the units by model name and W and L and fails on a missing device, a garbled line, an include or library card and an unknown element or dot card, each with its line number (units-garbled, units-include, units-lib, units-unknown-element, units-unknown-dot). The rc driver now measures the width of Z, and ``tests/rc.test`` rc-no-rise, rc-no-fall, rc-no-reset and rc-fall-past-window cover a Z that never rises, never falls, was never reset or falls after the window. The faults cd_half, rd_open and rd_open_lvs of ``signoff/rcdd_dac.toml`` are caught by the rc row (-51.4 % and +278 % at ff at attempt 6) and by LVS in the sign-off run of 2026-12-22. The pulse and jitter parts are not built.
   * - R10
     - CI steps scaled to 2 cores take about 127 minutes.
     - medium
     - CI within 60 minutes on 8 cores and within 110 on 2, both measured.
     - README section 5 records both times of ``.ci/run`` on a clean clone with an empty HOME, with date and commit; ``tests/docs.test`` docs-readme-ci-time fails when either row is missing.
   * - R11
     - Switch drive and a fast ZCD put the supply current at 394 to 449 uA.
     - medium
     - Revision 2 budget of 330 uA.
     - Not covered yet, the timing_current row needs the whole DAC.
   * - R12
     - R_d C_d is 1.575 of nominal at ss or ff, -40 C with high passives, so the pulse runs into the next edge.
     - low
     - None in this release, because 7.9 ns cannot fit between alpha and beta. The R_d trim of the next release is the mend.
     - ``make sizing`` prints alpha and beta at the crossings from the simulated factors (beta 0.888 at ss_cold, where the delay cell is 1.66 of tt). The rc testbench has run at the two crossings of transistors against passives (R16). The rest of the crossing study is not built yet.
   * - R13
     - Simulated R_d C_d at ss is 1.324 of tt, not the 1.132 that the sizing script took from the model text, because ngspice applies no tc1 or tc2 to the res_xhigh_po body. With alpha 0.2 and T_d 5 ns, beta at ss is 0.947.
     - high
     - Corner factors from ngspice runs of one R_d unit and one C_d unit at every condition, with the kit loaded as the sign-off loads it. The model-text factor with tc1 and tc2 is printed beside them as not simulated. T_d is derived from the alpha and beta rows and is 3.595 ns at tt.
     - ``tests/sizing.test`` 2.1 and 2.2 (ss and ff factors within 0.1 % of units that the test simulates itself), 2.3, 2.5 (simulated R_d flat over temperature, tc column not) and 1.3 (T_d against a hand calculation from the printed factors). ``make sizing`` of 2026-12-22 gives 1.3232 at ss and 0.7310 at ff. The pulse_end_beta row stands in ``signoff/pending`` with its reason.
   * - R14
     - Node x of the extracted rc_core carries 66 fF besides C_d, and the discharge runs 6 to 7 % long.
     - high
     - The S1 dummy is cut to two fingers of 1.6 um. C_z, two MiM units of 3.8 um reset to VSS by S4 in phase I, cancels the rest by charge sharing. The rc row is tightened to +-1.5 %.
     - The rc row of ``signoff/rcdd_dac.toml``: +0.38 % at tt, +0.64 % at ss and +0.07 % at ff in the sign-off run of 2026-12-22 at attempt 6, and -0.20 %, +0.04 % and -0.47 % with the S1D double count removed by ``make tied`` (S1, rc_core report, section 3). ``tclsh benches/studies/x_load.tcl`` gives 56.7 fF on x besides C_d by element on the corrected netlist (section 2). ``tests/rc.test`` rc-driver-hand-width checks the driver within 0.5 % of a hand calculation on a netlist with ideal switches. On the corrected netlist of attempt 6 the hand time constant is within 0.14 % of a fit of the simulated x (section 5).
   * - R15
     - An RC-loaded delay cell spreads by 2.05 from ff to ss, more than R_d C_d, so T_d of 4.0 ns gives beta near 0.88 at ss.
     - high
     - The sizing script simulates a delay cell (inverter, one R_d unit, one C_d unit, detecting inverter) at every condition and derives T_d from its spread and from the lengthening at ss.
     - ``tests/sizing.test`` 6.7 (spread 2.05 and T_d 4.0 ns give beta 0.8935 at ss, reported as a miss), 2.6, 6.1 to 6.3. ``make sizing`` of 2026-12-22 gives a spread of 2.059 and 2.20 % of lengthening at ss. The drawn delay cell prim_dly_rd spreads by 2.0123 from ff to ss in ``signoff run signoff/primitives.toml`` of 2026-12-22, under the goal dly_rd_spread of 2.0593 that holds it to the sizing script's spread (primitives report, section 2.3, and P5). The pulse_end_beta row is not built yet.
   * - R16
     - C_z was tuned on the time from the S2 release to the fall of z, while the ZCD sees the width of z above VREF2, which is shorter by the lag of z behind S3 at its rise.
     - high
     - The rc figure is the width of z above VREF2 from its rising to its falling crossing. S3 stays at 1 um, so the lags at both crossings nearly cancel.
     - The rc row (R14). ``tests/rc.test`` rc-width, rc-width-slow-rise and rc-rise-at-gate-edge. The rc testbench at the two crossings of transistors against passives gives +1.445 % at ss_fastpass and -1.374 % at ff_slowpass on the corrected netlist of attempt 6 (rc_core report, section 4), inside the row. The rest of the crossing study stands in ``signoff/pending`` under ``unbuilt:study:crossings``.
   * - R17
     - Offset storage in phase I conflicts with z held at VSS by S4.
     - high
     - The offset is stored at the reset level, with the reference input held at VSS in phase I and switched to VREF2 on the clk2 edge.
     - The zcd stores its offset with Z and the reference plate at VSS and moves the plate to VREF2 after the storage (zcd report, section 2). The zcd_early_start row of the offset bench passes in 40 samples at tt on the drawn zcd, but the zcd_delay bench shows the drawn zcd starting before the Z step (Z1), so the case is not covered.
   * - R18
     - The charge budget did not add up at the new operating point. A ZCD skew of 100 ps is 3.8 % of T_d at ff, and the offset term was taken at the wrong start level.
     - medium
     - Every term is a share of the T_d of its corner, and the sizing script sums the design rules per corner. The offset term uses V0 = 0.366 V and the crossing slope counts C_z (33.80 mV/ns).
     - The zcd rows of ``signoff/rcdd_dac.toml`` (zcd_delay, zcd_offset, zcd_noise, zcd_current) hold each term as a share of its corner's T_d. They are open on the drawn zcd (``signoff/pending``), and the offset and noise terms miss on the schematic too (Z3, Z4).
   * - R19
     - A PMOS input at 0.2 V has no tail headroom at slow-cold; ``make sizing`` printed the ss_cold margin as -0.168 V.
     - high
     - NMOS input pair behind MiM input capacitors with its gates reset to VB, the IBIAS pin. The sizing script takes VB, the pair source and every tail's drain-source and saturation voltages from ngspice operating points of the zcd schematic at every corner and crossing and asks for 50 mV above saturation. ``make sizing`` of 2026-12-23 gives VB of 1.066 V to 1.314 V and a least margin of 0.192 V (ss_fastpass, storage).
     - ``tests/sizing.test`` 3.1 to 3.11 and 7.7 to 7.11. The zcd_tail_margin row on the drawn zcd (R1).
   * - R20
     - A stored threshold shift cannot cancel the spread of the ramp lag, because the start is a rising output edge and the end a falling one.
     - high
     - Two identical auto-zeroed slicers, A on o3p and B on o3n, set and reset the latch with rising edges. A MiM trim XCT on GP removes the common part as a fixed share of T_d (1.85 um, chosen from schematic runs at 1.0, 1.7, 1.8, 1.9 and 2.0 um).
     - The zcd_delay row, open on the drawn zcd. On the schematic its spread over tt, ss and ff is 1.2 to 2.0 points of T_d (R4).
   * - R24
     - The latch can be set during the storage and fire at the clk2 edge.
     - high
     - The latch is reset while CLK1 is high, with the reset dominant, and the storage ends 0.5 ns before CLK1 falls.
     - The zcd_early_start row (R17) and the start_before_step figure of zcd_delay, which is 1 on the drawn zcd (Z1).
   * - R25
     - Storing the offset after the first stage leaves the second stage's offset.
     - high
     - The offset of the whole preamplifier is held on XCCA and XCCB.
     - The zcd_offset row, which misses (Z3).
   * - R26
     - zcd_inputs_swapped gives no pulse or two pulses instead of one that runs on.
     - high
     - Two fault entries, zcd_inputs_swapped on the zcd_delay row and zcd_inputs_swapped_pulses on zcd_pulses, planted in schematic and layout. The zcd_delay figures take a missing start or end at the window end and count every rise of VC.
     - On the schematic both were caught (zcd_delay 109 % to 283 %, three pulses a cycle). On the drawn zcd both rows fail without the fault, so both entries are listed in ``signoff/pending``. ``tests/zcd_delay.test`` cycle-no-start, cycle-no-end, cycle-two-pulses, cycle-early-start and cycle-carried-over.
   * - R27
     - A cross-coupled latch adds one gate to one pulse edge.
     - medium
     - The end path holds one NAND3 more than the start path, which a falling VC needs. The common part is trimmed by XCT with the rest of the lag.
     - The zcd_delay row at tt, ss and ff (R4), open on the drawn zcd.
   * - R28
     - A VB set for the crossing leaves the tail out of saturation during the storage.
     - medium
     - Single-device tails mirrored from NB, with VB 10 uA through two res_xhigh_po units above the diode.
     - The sizing table in the storage and at the crossing (R19), and zcd_tail_margin, taken in the storage and at the end crossing on the drawn zcd (R1).
   * - Z1
     - The zcd schematic carries no junction areas, and the drawn cell adds 465 fF of wiring. The drawn zcd started its pulse before the Z step and ended it late, 184.8 % at tt, 113.2 % at ss and 94.0 % at ff. Extracted with ground capacitance only it read -0.66 %, +48.8 % and -10.9 %, and without any wiring +2.85 %, +5.91 % and +0.43 %. ARM, CLK2 through four slow inverters, fell about 3 ns after CLK2 on the drawn cell, so it was still high at the next step and held the start back, and the storage sequence ran about 1 ns late before its gates were resized.
     - high
     - Partly mended. The storage gates are three times minimum. ARM is now NOR(d1, d3), which rises behind two slow inverters and falls 0.18 ns to 0.34 ns after CLK2, and the drawn zcd now starts after the step at tt and ff, with one pulse there. It still ends late, 112.1 % at tt, 113.2 % at ss (two pulses) and 87.9 % at ff, for the reasons of Z7. At ss the storage sequence ends 0.1 ns before the step (s7 at 22.02 ns against CLK2 at 22.13 ns), so RP moves to VREF2 while Z rises.
     - The zcd_delay, zcd_pulses and zcd_current rows on the drawn zcd, listed in ``signoff/pending`` with these figures. ARM and s7 were read from a scratch copy of the zcd_delay deck that also writes them, run on the extracted cell outside CI.
   * - Z2
     - Wiring inside each slicer couples its own nodes. SAM to SAI 3.1 fF, SAM to SA 0.9 fF and SAM to the auto-zero gates up to 1.25 fF, across minimum inverters, and SAI to SA 0.6 fF, which closes a loop of positive feedback through o3p in the first layout.
     - high
     - The analog tracks were moved off the switching wiring (o1, o2 and o3 now see at most 0.03 fF of any switching net), Z and RP see the same switching nets within 0.28 fF, and GP and GN within 0.18 fF. The auto-zero switch columns still carry SAM beside SAI across the channel. A strap of SAM inside the row is the planned mend. Not done.
     - As Z1.
   * - Z3
     - The offset storage leaves 2.28 mV of sigma at tt, 3.87 mV at ss and 3.44 mV at ff on the schematic against 0.75 mV. The slicer auto-zero does not settle in the 1.1 ns storage (up to 9.5 mV left on SAI), its switch charge is referred through a single-ended preamplifier gain of about 4, and stages 2 and 3 are stored up to 133 mV off balance.
     - high
     - Four attempts on the schematic are recorded in the zcd report, section 5. The best, with per-stage storage, two auto-zeroed inverters a slicer and doubled loads, reached 1.79 mV at tt but 3.52 mV at ss, with the zcd_delay row broken. The row needs a differential slicer whose own offset is stored, or a longer storage. This is a change of the block, left to a decision on the plan.
     - The zcd_offset row, listed in ``signoff/pending``. ``tests/zcd_offset.test`` pelgrom-pair (first pair without storage 4.70 mV against the Pelgrom estimate 5.60 mV).
   * - Z4
     - The input-referred noise at the crossing is 762 uV at tt, 856 uV at ss and 654 uV at ff on the schematic against 300 uV. The first pair's g_m of 238 uS and the kit's excess channel noise (gamma about 1.3 at L 0.25 um) set 23 nV/rtHz at Z over a band to 1.67 GHz.
     - high
     - Two further attempts reached 715 uV (first stage at 40 uA, pair of 4 x 4 um) and 551 uV (doubled loads). Reaching 300 uV needs about six times the g_m, some 150 uA in the first stage alone, or a band six times narrower, which the ramp lag cannot take. Left to a decision on the budgets of sections 5.2 and 5.4 of the plan.
     - The zcd_noise row, listed in ``signoff/pending``, and zcd_noise_hand (2.66, 2.82 and 2.52 on the schematic, 2.89, 3.06 and 2.73 on the drawn zcd).
   * - Z5
     - ngspice gives the body of res_xhigh_po no thermal noise, because it is a resistor whose value is an expression of its node voltages. One load unit gave 1.7 nV/rtHz against 13.4 nV/rtHz for 4kTR.
     - medium
     - The zcd_noise bench adds the missing noise as a current source across each load. Any later noise or jitter bench with R_d must do the same.
     - ``tests/zcd_noise.test``. Without the injection the tt density at 200 MHz reads 20.7 nV/rtHz instead of 23.0.
   * - Z6
     - The drawn zcd is 12 262 um2, about ten times the 1 200 um2 of section 5.5 of the plan, because every MiM array carries a full ring of dummy units and every device sits in its own tap ring beside a routing channel.
     - medium
     - None yet. MiM arrays without full dummy rings, or a floorplan that places the small capacitors beside their stages, are the mends. The area row of the DAC (20 000 um2) is not built yet.
     - The zcd.area_um2 figure of ``signoff run signoff/rcdd_dac.toml`` of 2026-12-23.
   * - Z7
     - The storage of the drawn zcd does not settle within the 1.15 ns of STORE. The three stages settle with time constants of about 0.15 ns, 0.2 ns and 0.35 ns on the drawn cell. Z still falls through S4 of rc_core during the storage, and its current through XCP across the gate switches leaves GP up to 24 mV from GN. While o3p and o3n still move, the current through the coupling capacitors holds each auto-zeroed inverter off its trip point, so slicer B leaves the storage far from its trip and turns late on the ramp. The preamplifier gain of about 33 (hand estimate) times 3 sigma of the pair offset is more than stage 3 can swing.
     - high
     - Eleven attempts on the drawn cell and two on the schematic are recorded in the zcd report, section 5: less gain with shorter loads, slicers beside stage 3, a wider equaliser, stronger or longer slicer inverters, larger coupling capacitors, stage outputs shorted at the start of the storage, a storage from the end of the previous cycle, and a stage 4 with diode and cross-coupled loads. The shorts let the storage settle, but the preamplifier still lags the ramp by about 0.9 ns against 0.5 ns after the step, and the slicers turn about 1 ns late, at 207 uA. None holds the row at all three corners. The best drawn figure with one pulse at every corner was 23.0 %, -15.6 % and -24.7 % (attempt D3, 19 505 um2). The mends change the block and its current: a preamplifier of lower gain and shorter time constants beside its slicers, a slicer whose storage does not rest on the g_m of a minimum inverter, and a storage sequence that ends well before the step at ss. Left to the next revision of the zcd.
     - The zcd_delay row on the drawn zcd, listed in ``signoff/pending``. The attempts were run in the zcd_delay deck on scratch copies, outside CI.
   * - N1
     - The ZCD input offset is missing from the charge budget. The PMOS pair of the sizing file, 4 um by 0.18 um (0.72 um2 of gate, near the most that the 10 fF limit on node z leaves), has an offset sigma of 10.53 mV at tt over 40 mismatch samples, so at the crossing slope of 27.73 mV/ns 3 sigma moved the pulse end by 1139 ps, 22.8 % of the 5 ns T_d of revision 2. Both signs share the ZCD pulse, so polarity_mismatch cannot see it.
     - high
     - The offset is a budget term. The ZCD must cancel its offset in phase I, because a pair large enough to meet 5 % alone breaks the C_z limit. A project row for charge error over 40 mismatch samples at each corner, mean and 3 sigma within 5 %, comes with zcd.
     - ``tclsh benches/studies/run_studies.tcl`` of 2026-12-22 at revision 3: mean 0.06 mV, sigma 10.53 mV, 3 sigma shift 934 ps at the 33.80 mV/ns that the sizing script now gives with C_z, 26.0 % of the 3.595 ns T_d. A hand figure from the kit's Pelgrom coefficient, sqrt(2) times 5.856 mV um over sqrt(W L), gives 9.76 mV (run over hand 1.08). The drawn pair prim_cc_zcd gives 9.34 mV over 300 samples of its extracted netlist at tt (``signoff sim signoff/primitives.toml prim_pair --corner tt --samples 300``), 0.96 of the hand figure. The row stands in ``signoff/pending`` as ``unbuilt:row:zcd_offset_charge`` with its reason. The drawn zcd does not use prim_cc_zcd.
   * - N2
     - The quantizer input common mode has no value in volts. An NMOS StrongARM pair at the integrator common mode of 0.5 V carries 70 nA at tt and 131 nA at ss, 85 C for 2 um of width with its source at 0 V, far below threshold.
     - high
     - The quantizer input common mode is VCM = 0.5 V with each input between 0.3 V and 0.7 V, so the input pair is PMOS, and the offset, decision, tau and kickback benches run at both ends of the range.
     - ``tclsh benches/studies/run_studies.tcl`` of 2026-12-22 (NMOS threshold 0.740 V at tt, 0.719 V at ss, 85 C and 0.820 V at ss, -40 C; currents at 0.5 V as in the failing case). Pair part: the quantizer pair prim_cc_quant is PMOS with its n-well on the source, and its rows in ``signoff run signoff/primitives.toml`` of 2026-12-22 hold the offset within +-10 mV as mean and 3 sigma of 40 samples with input A at 0.3 V, 0.5 V and 0.7 V at tt, ss and ff (7.37 mV at worst, primitives report, section 2.1). The quantizer benches are listed as ``unbuilt:row:quantizer_input_cm``.
   * - P1
     - S1 must settle 1 pF to 10 time constants in about 1.7 ns, so it is about 16 um wide, and its channel and overlap charge on C_d alone would shift T_d by several percent against a 1 % budget.
     - high
     - A dummy switch on node x driven by CLK1B takes up part of the injected charge. At revision 3 S1 has six fingers of 3 um and the dummy two fingers of 1.6 um, 18 % of the width of S1 rather than half, because the load of the dummy on x does not follow the MiM corners. C_z cancels the rest of the injection together with that load (R14). clkgen must provide CLK1B.
     - The rc row at tt, ss and ff (R14). The rc_core_injection study of ``tclsh benches/studies/run_studies.tcl`` (2026-12-22, revision 3 sizes, tt, x at 0.4 V) gives a step on x of -8.777 mV (-3.17 % of T_d) with the dummy and -13.735 mV (-4.95 %) with the dummy gate held at 0 V. With the dummy the width moved by 0.6 % from ss to ff in the scratch runs that chose the sizes, and by 1.4 % without it (rc_core report, section 3). CLK1B is listed with ``unbuilt:clkgen``.
   * - P2
     - The kit gives a pfet_01v8 threshold of 0.87 V at ss, 85 C for L of 0.35 um, so the headroom inequality misses by 52 mV.
     - high
     - The ZCD pair is sized at L of 0.18 um, which passes at every locked corner with 68 mV at ss in ``make sizing`` of 2026-12-22, whose threshold decks now read the kit as the sign-off does. The ss_cold crossing still misses by 168 mV and is left to the crossing study.
     - ``tests/sizing.test`` 3.1 and 3.4, ``make sizing`` headroom table.
   * - P3
     - The extracted rc_core has 29 fF of wiring from node x to VSS, 23 fF of which the MiM array alone shows at the narrowest top contact (prim_mim_cd in the primitives run), and 3 fF to VREF1; with the junction and overlap capacitance of the switches, 29.19 fF in the rc_core_load study (S1 11.44 fF, its dummy 14.09 fF, S3 2.83 fF, S4 through S3 0.83 fF; tt, 27 C, phase II, x at 0.3 V, 1 MHz), node x carries about 61 fF besides C_d. The charge budget allows 10 fF, so the discharge runs 6 to 7 % long.
     - high
     - Fixed at revision 3 by cancellation (R14). The 23.4 fF inside the C_d array is the fringe of its units and stays. The S1 dummy was cut, and C_z cancels what remains on x.
     - The rc row, met in the sign-off run of 2026-12-22 (R14). The attempts are recorded in the rc_core report, section 3.
   * - P4
     - In the extracted rc_core the two S1D fingers carry 5.54 um2 of junction, 4.78 um2 of it on one finger, while the same two fingers extracted alone with source and drain joined carry 1.52 um2. About 8 fF of the load on x may therefore be an effect of this layout or of its extraction that silicon would not show.
     - medium
     - The cause is Magic's extraction of a device whose source and drain are on one net (S1). The S1D fingers are drawn with 1.52 um2 of junction, and C_z is trimmed on that load.
     - As for S1.
   * - P5
     - The drawn delay cell prim_dly_rd is 10.8 % slower than the sizing script's schematic cell at tt, 9.7 % at ss and 12.2 % at ff, from about 5.5 fF of wiring on OUT and 5.3 fF of wiring and drain junction on the inverter output. Six drawn stages give about 1.64 ns at ff, so alpha at ff is about 0.174 and beta at ss about 0.862, past the beta row.
     - high
     - The clock generator is trimmed on the drawn delay, not on the sizing script's figure. The drawn spread is lower (2.0123 against 2.0593), so a chain trimmed to 1.5 ns at ff keeps beta at ss near 0.833.
     - The rows dly_rd_slow and dly_rd_fast and the goal dly_rd_spread of ``signoff/primitives.toml``, and ``tests/delay_cell.test`` (drawn against sizing at every corner). The clkgen trim is not covered yet, clkgen is not built.
   * - P6
     - The extracted ZCD pair prim_cc_zcd keeps a systematic offset of -0.18 mV at every corner without mismatch, although its drawing is mirror-symmetric. Magic's resistance extraction gives the source stripe of the first A finger 237 ohm against 147 ohm for its mirror image.
     - low
     - None yet, the cause has not been found. A plain ABBA row without inner dummies gave -1.02 mV and was redrawn with a dummy between every unit. The ZCD stores its offset in phase I, so the residue is cancelled with the random part.
     - The row pair_zcd_offset_mean of ``signoff/primitives.toml`` (within +-5 mV over 40 samples). The -0.18 mV itself comes from ``signoff sim signoff/primitives.toml prim_pair --samples 0`` and is not covered by a test.
   * - P7
     - No fixed cascode bias keeps the tail mirror in saturation at both ss and ff, because the cascode threshold rises by about 0.15 V from 85 C to -40 C. VDD - 1.2 V saturates the tail at ss and leaves the ff mirror device at 25 mV across.
     - medium
     - The mirror bench holds the cascode gate 0.25 V from the input node, which stands in for a bias that tracks the threshold. A cell that uses the tail must supply such a bias.
     - The cm_tail rows of ``signoff/primitives.toml`` with that bias. The bias generator is not built, because the drawn zcd has no cascode mirror.
   * - Q1
     - README section 5 was the literal text CI_TIME_TABLE while R10 said that both CI times were recorded.
     - medium
     - Both times measured on a clean clone beside the shared folder with an empty HOME, on all cores and under ``taskset -c 0,1``, recorded with date and commit.
     - ``tests/docs.test`` docs-readme-ci-time; README section 5.
   * - Q2
     - A layout script that fails in Magic left the build green: Magic exits 0 after a script error, and the GDS of the previous build passed ``test -s`` (``-units 0`` in a primitive script).
     - high
     - The layout rule removes its target before Magic runs, feeds Magic no terminal input, and fails on any line of the Magic log that holds the word error.
     - ``tests/layout_build.test`` layout-build-clean and layout-build-error (the second fails on the rule as it first landed).
   * - Q3
     - The unit parser returned nothing for a line that does not start with x and passed over unknown dot cards, so a garbled line and an include parsed as a netlist of one unit.
     - high
     - A closed list of element letters and dot cards; any other non-blank, non-comment line, and every include or library card, fails with its line number.
     - ``tests/units.test`` units-garbled, units-include, units-include-short, units-lib, units-unknown-element, units-unknown-dot, units-end-inside, units-continued-garbled.
   * - Q4
     - The rc tests checked the arithmetic of the expected value but not the whole driver, so its use of the sizing counts and of the ngspice status was untested.
     - medium
     - None needed in the driver: it already took the counts from the sizing file and failed on the ngspice status and error lines. The tests of the whole driver were added.
     - ``tests/rc.test`` rc-driver-sized-counts (8 units drawn, 16 sized), rc-driver-ngspice-status, rc-driver-ngspice-error-line, rc-driver-unknown-subckt, rc-driver-unknown-model. These pass on the driver as it first landed; they guard it from now on.
   * - Q5
     - The headroom flag was tested in one order only, so a flag that read only the ss condition passed every test while ss_cold failed.
     - medium
     - Test both orders: a miss at ss with a pass at the fast condition, and a pass at ss with a miss at ss_cold.
     - ``tests/sizing.test`` 3.4 and 3.6; a flag that reads only ss fails 3.6.
   * - Q6
     - The test of the reference order matched the symmetry error too, so deleting the order check kept it green, and swapped references sized a negative feedback current and exited 0.
     - high
     - The test matches the exact message and includes swapped references (VREFP 0.2 V, VREFN 0.8 V).
     - ``tests/sizing.test`` 4.8; deleting the order check fails it.
   * - Q7
     - The CI count accepted a log with zero tests, added the OPEN verdict to the passed count, and its status guard could be removed with the tests still green; the test runner exited 0 when no test file matched.
     - high
     - Own tests and sign-off verdicts are counted apart, each configuration's verdict is printed on its own line, zero tests and a missing, repeated or failing verdict fail, and the runner fails when no file matches.
     - ``tests/ci_count.test`` (17 tests, among them count-zero-tests, count-status-guard, count-script-status and count-all-no-match).
   * - Q8
     - ``.ci/run`` named the shared folder to copy the lock, which hides a stale lock copy from sign-off; its install probes did not match what CI uses.
     - medium
     - The lock copy is a developer step when the lock changes (README section 3); ``.ci/run`` probes make, patch and python3-docutils and leaves tcltest to Tcl.
     - ``tests/ci_run.test`` ci-run-no-shared, ci-run-probes, ci-run-closing.
   * - Q9
     - The study decks drew a pair size and a kit path of their own and a crossing slope typed into the driver, so the N1 figure did not follow the sizing file, and an ngspice error line in a run that exited 0 went unseen.
     - medium
     - The study driver reads the pair, slope and references from the sizing file, writes every deck with the kit under PDK_ROOT, and fails on a missing key, a missing kit or an ngspice error line.
     - ``tests/studies.test`` (19 tests). The driver shares the ngspice settings, the log check and the port mapping of the rc bench, so studies-3.6 and 3.7 fail a net for a port the cell lacks and an undriven port.
   * - Q10
     - ``make`` with no PDK_ROOT in the environment and an empty HOME stopped at the first layout: the Makefile's default of PDK_ROOT did not reach Magic, and the kit's magicrc then looks for the kit in HOME.
     - medium
     - The Makefile exports PDK_ROOT.
     - ``tests/layout_build.test`` layout-build-pdk-root-default, which fails on the Makefile without the export.
   * - S1
     - In the extracted rc_core one S1D finger carries as=4.78 um2 and ps=34.06 um, the diffusion totals of X in the ``.ext`` file, on top of the per-terminal areas that S1, S1D and S3 already carry. The double count is 4.02 um2, or 5.7 fF on X, and C_z was trimmed against it. With it removed, the rc figure of 46d031b is -0.60 % at tt, -0.35 % at ss and -0.88 % at ff, and -1.76 % at ff_slowpass, outside the row.
     - high
     - The cause was confirmed from the ``.ext`` file and the layout. Each S1D finger has source and drain on X, Magic gives one terminal zero length and area, and ext2spice writes the node totals onto it (Magic issue "Unexpected extraction"). The shorted dummy is kept, because without it the spread from ss to ff grows from 0.51 % to 1.65 % and C_z shrinks to about 1.2 um units, which leaves nothing to trim when the ZCD input capacitors load Z. A dummy with a floating source was run and moved the figure by -0.7 % through its forward-biased junction. The extraction fault is the ``tool:`` row ``rcdd_dac:pex:rc_core``, ``make tied`` holds the rc row on a corrected copy, and C_z was trimmed to two units of 3.8 um on the corrected load (attempts 5 and 6). The sizing script takes 56.7 fF on X and 70.4 fF on Z.
     - ``make tied`` in ``make test``: -0.20 % at tt, +0.04 % at ss and -0.47 % at ff corrected, +0.38 %, +0.64 % and +0.07 % as extracted, in the run of 2026-12-22 (rc_core report, sections 2 and 3). ``tests/tied.test`` (17 tests, among them the net total on either terminal and either finger, a value just below and at the rest of the net, and garbled inputs). The crossing study on the corrected netlist of 46d031b gives -1.761 % at ff_slowpass, and on attempt 6 +1.445 % and -1.374 % (section 4). The survey of the primitives found the same double count on the dummies of the pairs and the mirrors, whose bodies share the net, so no figure moves (primitives report, section 2.4).
   * - S2
     - The extraction is made once, so about 41 fF of wiring on X and Z keeps its typical value at ss and ff while the MiM units move by +15 % and -14 %.
     - medium
     - A study row at ss and ff scales every extracted wiring capacitor by the MiM factor of the corner (1.1534 and 0.8599). No case is outside the row.
     - ``tclsh benches/studies/rc_crossings.tcl`` of 2026-12-22 on the corrected netlist of attempt 6: +0.473 % at ss and -1.017 % at ff (rc_core report, section 4); on the corrected netlist of 46d031b the same rows give +0.08 % and -1.43 %. ``tests/crossings.test`` 3.1 to 3.5 check the scaling. The study runs outside CI.
   * - S3
     - The quantizer pair rows were taken at a bias no tail can supply. With the ideal 100 uA tail the common source of prim_cc_quant with A at 0.7 V sits 0.013 V above VDD at tt and 0.123 V above it at ss, and with A at 0.5 V at ss only 0.075 V below VDD. The offset rows passed at these points.
     - medium
     - The offset bench prints the drop from VDD to the common source at every input level, and rows ask for the 0.5 V at which the tail mirror prim_cm_tail is signed off. The pair prim_cc_zcd of the revision 3 ZCD meets it (0.524 V at ss). The quantizer pair misses at every level and corner, and its input range or pair is revisited with the quantizer.
     - The rows pair_zcd_tail_drop, pair_quant_tail_drop, pair_quant_tail_drop_low and pair_quant_tail_drop_high of ``signoff/primitives.toml``, with the three quantizer rows listed in ``signoff/pending`` (primitives report, section 2.1), and ``tests/pair.test`` pair-4.2 and 4.3.
   * - S4
     - ``cc_pair_draw`` put DA on the outer metal3 track and DB on the inner one, so every DA riser was 0.63 um longer and crossed the DB track. Extracted, DA carried 3.23 fF against 2.91 fF for DB in prim_cc_zcd and 10.66 fF against 10.12 fF in prim_cc_quant, and DA to GA coupling was 0.51 fF against 0.245 fF for DB to GB.
     - medium
     - DA runs on a metal3 track above the row and DB on one below, each inside a source track that every source stripe reaches, so the wiring below the row mirrors the wiring above with A and B exchanged. Extracted, the drains differ by at most 0.18 % and the couplings by at most 0.29 %.
     - The rows pair_zcd_drain_cap_balance, pair_zcd_gate_coupling_balance, pair_quant_drain_cap_balance and pair_quant_gate_coupling_balance of ``signoff/primitives.toml`` (+-3 %). On the layout of 46d031b the ZCD rows and the quantizer coupling row fail at every corner, and the quantizer drain row fails at ff only (3.002 %). ``tests/pair.test`` pair-1.8 to 1.11, 6.1 to 6.4 and 7.1.
   * - S5
     - The sink's output resistance had no second calculation, so 0.02 in place of 0.01 in the sink_rout line of the mirror bench doubled the figure to 10.17 Mohm while all 13 tests of ``tests/mirror.test`` passed.
     - medium
     - The mirror test compares the sink's output resistance at tt with ((g_mc + g_mbc) r_oc r_om + r_oc + r_om) / 4 from the ngspice operating point, 4.921 Mohm by hand against 5.085 Mohm (1.033), accepted within 0.8 to 1.25 as for the tail.
     - ``tests/mirror.test`` mirror-rout-hand-sink, which fails on a copy of the bench with 0.02 in the sink line, and mirror-rout-hand-sink-step, mirror-rout-hand-tail-step, mirror-rout-band, mirror-rout-band-garbled, mirror-rout-hand-missing and mirror-bench-edit-missing (primitives report, sections 2.2 and 3).
   * - S6
     - The guard-ring check merged shapes that touch at one corner point, so a ring whose arms meet at one point passed on tap, li1 or met1, and it passed a side without licon or mcon. A fixed-seed draw of 116 ring faults on the four ringed cells left 19 uncaught. Around a device's own tap ring (prim_gr_p, prim_gr_n) a tap or li1 gap was reported as open on met1.
     - high
     - Merges keep shapes that touch at a corner apart. Every side of the tap ring must carry licon and mcon, with no stretch without a cut longer than licon.space (0.17 um) or mcon.space (0.19 um), and guardring.corner_gap (0.31 um) more at the ends of a side, taken from the rule table of the library. Closed rings that overlap form stacks, and when none is whole the stack with the most layers, and of two such the outer one, gives the message. A ring cut on all three layers beside a device's own ring is still reported with the layers that have no closed ring anywhere, which can name met1 alone.
     - ``tests/guardring.test`` guardring-corner-tap, -corner-li1, -corner-met1, -kiss, -no-licon-side, -no-mcon-side, -licon-space-past, -mcon-space-past, -licon-end-past, -mcon-end-past, -device-tap-gap, -device-li1-gap, -device-tap-corner, -device-no-licon and -inner-no-mcon, which fail on the check at 46d031b, with -licon-end-limit, -mcon-end-limit, -device-ring and the rule table tests. ``make rings`` passes on the four drawn cells, whose cut gaps sit exactly at the spacing.
   * - S7
     - The sizing script printed the ZCD headroom at ss_cold as FAIL (margin -0.168 V) and the targets charge_error of cd_half and pulse_end_beta of rd_open were missing from ``signoff/pending``.
     - medium
     - The three items are listed as ``unbuilt:check:zcd_headroom_ss_cold``, ``unbuilt:fault:cd_half_charge_error`` and ``unbuilt:fault:rd_open_pulse_end_beta``, and the row of zcd_inputs_swapped names all three of its targets.
     - ``tests/pending.test`` pending-1.5 (every FAIL line of the sizing script stands in the list with its table and condition) and pending-2.5 (every target of the fault table of the plan has a fault entry or a row), which both fail on the list of 46d031b, with eight tests of the two checks.
   * - T1
     - Documents called rows that built cells fail unbuilt, gave revision 3 primitives as the zcd's and omitted the rc testbench's ideal VREF1 and CLK1B.
     - low
     - Wording mended.
     - No test. zcd_delay and zcd_pulses hold the cause, other figures are uncommitted review runs.
