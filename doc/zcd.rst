=====================================
zcd, the Zero-Crossing Detector
=====================================

1. Design
=========

The zcd ends the feedback pulse when Z, the sensed node of rc_core, falls back through VREF2. Both inputs reach an NMOS preamplifier through MiM capacitors, XCP from Z and XCR from the reference plate RP, whose gate side is reset to VB during the storage. VB is the IBIAS pin itself, 10 uA through two res_xhigh_po units over an NMOS diode, whose gate NB also biases every tail. During the storage Z is held at VSS by S4 of rc_core and RP by its own switch, so the gates sit at VB with the pair's tail in saturation. After the storage RP is switched to VREF2, which leaves the detector 0.2 V below its threshold when S3 closes.

The preamplifier has three resistor-loaded stages (12.5 uA, 7.5 uA and 7.5 uA a side) with the first pair drawn common-centroid. Its output offset is held on the coupling capacitors XCCA and XCCB by two auto-zeroed inverter slicers. Slicer A watches o3p and rises as Z goes above VREF2, slicer B watches o3n and rises as Z falls below it, so both pulse edges are rising edges of identical slicers. A NAND latch, reset while CLK1 is high and with its reset dominant, is set by A and reset by B once ARM has risen. ARM is NOR(d1, d3), CLK2 and CLK2 behind two slow inverters, so it rises late and falls early. In a scratch copy of the zcd_delay deck that also writes ARM, run on the extracted cell of the sign-off run below, it rises 1.9 ns after CLK2 at tt, 2.8 ns at ss and 1.3 ns at ff, against T_d of 3.5, 4.7 and 2.5 ns, and falls 0.24 ns, 0.34 ns and 0.18 ns after CLK2 falls. Before, ARM was CLK2 through four slow inverters, and on the drawn cell it fell about 3 ns late, so it was still high at the next step (design review, Z1). The end path holds one NAND3 more than the start path, the one inversion that a falling VC needs. XCT, a small MiM unit from GP to VSS, lowers the division from Z against that from RP, which lifts the trip point of a falling Z by a fixed share of VREF2 and so removes the common part of the ramp delay at every corner by the same share of T_d.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - Z
     - input
     - sensed node of rc_core, held at VSS in phase I
   * - VREF2
     - input
     - 0.2 V threshold reference
   * - CLK1, CLK2
     - input
     - phase clocks of section 4 of the plan
   * - STORE
     - input
     - offset storage, high in phase I and low at least 0.5 ns before CLK1 falls
   * - IBIAS
     - input
     - 10 uA sunk by the cell, the pin sits at VB (about 1.19 V at tt)
   * - VC
     - output
     - pulse, high from the rise of Z through VREF2 to its fall
   * - VDD, VSS
     - supply
     - 1.8 V

2. Storage Sequence
===================

STORE runs through four inverters and a NOR gate. The first edge after STORE falls opens the gate resets and the equaliser of GP and GN, the third and fourth open the auto-zero switches of the slicers, and the NOR then moves RP from VSS to VREF2. The preamplifier thus stores the charge of the gate switches along with its own offset, and the step of RP comes after the slicers are released. The testbenches end the storage 0.5 ns before CLK1 falls (``benches/zcd_stimulus.tcl``).

3. Results
==========

The zcd rows were run in ``signoff run signoff/rcdd_dac.toml`` of 2026-12-23 on the extracted zcd with ARM as NOR(d1, d3), behind the extracted rc_core. The drawn zcd does not yet hold its timing (section 5 and the design review table, Z1, Z2 and Z7), so most rows are open and listed in ``signoff/pending``. The following table gives the figures of that run beside those of the schematic from ``signoff sim signoff/rcdd_dac.toml zcd_delay --schematic --corner C`` of the same cell, which takes rc_core from its schematic too. The offset, noise and trnoise figures of the schematic were taken before the storage gates were resized and before the arming change.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic tt / ss / ff
     - Drawn tt / ss / ff
   * - zcd_delay (ramp less step delay)
     - +-1.0 % of T_d
     - +0.80 / +2.67 / -0.54 %
     - 112.1 / 113.2 / 87.9 %
   * - zcd_pulses
     - 1
     - 1 / 1 / 1
     - 1 / 2 / 1
   * - zcd_current
     - at most 150 uA
     - 113.1 / 92.0 / 145.0 uA
     - 157.2 / 127.6 / 210.8 uA
   * - zcd_tail_margin
     - at least 50 mV
     - 421 / 386 / 433 mV
     - 424 / 393 / 444 mV
   * - zcd_ibias_headroom
     - at least 0.3 V
     - 0.49 / 0.34 / 0.67 V
     - 0.48 / 0.32 / 0.65 V
   * - rc_loaded
     - +-1.5 %
     - not compared, rc_core from its schematic
     - -2.49 / -1.58 / -4.12 %
   * - zcd_offset (sigma of 40)
     - at most 0.75 mV
     - 2.28 / 3.87 / 3.44 mV
     - no sample ends its pulse
   * - zcd_noise
     - at most 300 uV
     - 762 / 856 / 654 uV
     - 373 / 424 / 416 uV
   * - zcd_trnoise (ratio)
     - 0.8 to 1.2
     - 1.02 / 0.97 / 0.95
     - samples correlated, refused

Before the arming change the schematic zcd_delay figure read +1.42 % at ss. The old ARM was still high at the step, which held the start back until slicer B had turned. In the zcd_delay deck with the schematic zcd behind the extracted rc_core, run on scratch copies, the ss step delay was 798 ps with the old arming and 742 ps with the new, with the end unchanged. With ARM low at the step the ss figure is +2.67 %, and the spread from -0.54 % to +2.67 % is more than one trim of XCT can centre within +-1.0 %. Before the storage gates were resized, in ``signoff run signoff/rcdd_dac.toml`` of the same day with the schematic zcd behind the extracted rc_core, the figures were +0.61 %, +0.59 % and -0.61 %, and 110 uA, 90 uA and 142 uA, and rc_loaded read -0.71 %, -0.23 % and -1.15 %. Note that the schematic carries no junction areas, so it runs faster than any layout can (Z1). The drawn noise figure is low because the drawn preamplifier is slower, not because it is quieter.

The zcd is 12 262 um2 and carries 471 fF of wiring capacitance in the extraction of that run. The drawn cell is clean in drc and lvs, the guard-ring check passes on it, and the faults zcd_guard_ring_open and zcd_guard_ring_missing are caught.

4. Second Calculations
======================

Three figures that signoff does not re-simulate by another route are compared with a second calculation.

.. list-table::
   :header-rows: 1

   * - Figure
     - First
     - Second
     - Test
   * - preamplifier ramp lag at tt
     - 212 ps, transient on a 34 mV/ns ramp
     - 221 ps, group delay from Z at 10 MHz to 20 MHz, the sum of the stage time constants
     - ``tests/zcd_lag.test`` lag-tt, within 25 %
   * - first pair offset without storage, tt
     - 4.70 mV sigma over 40 copies
     - 5.60 mV from A_VT of 7.92 mV um (kit mismatch run) over sqrt(W L)
     - ``tests/zcd_offset.test`` pelgrom-pair, ratio 0.73 to 1.50
   * - input-referred noise density
     - 23.0 nV/rtHz at 200 MHz, tt
     - 4kT (2/3) / g_m of the first pair and its loads
     - zcd_noise_hand row, ratio 1.8 to 4.0

The noise ratio sits at 2.5 to 3.1 because the kit's channel noise at L 0.25 um corresponds to gamma near 1.3, and the later stages add to it. ngspice gives the body of res_xhigh_po no thermal noise, so the noise testbench adds 4kT/R across each load, which raises the tt density at 200 MHz from 20.7 nV/rtHz to 23.0 nV/rtHz.

5. Unmet Rows and Attempts
==========================

The offset and noise rows miss on the schematic as well, and the attempts below were run on scratch copies of the schematic on 2026-12-23. The offset attempts 2 to 4 take the figure as the end delay times the slope of Z at its crossing, over 16 samples at tt from the zcd_delay deck, which gives 2.0 mV for attempt 1.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - offset 1
     - the committed design
     - 2.28 / 3.87 / 3.44 mV at tt / ss / ff (offset bench, 40 samples)
   * - offset 2
     - stages 2 and 3 behind their own coupling capacitors, reset to VB with the gates
     - 3.2 mV at tt
   * - offset 3
     - as 2, with two auto-zeroed inverters and a third in each slicer, doubled loads and 2 um auto-zero switches
     - 1.79 mV at tt, 3.52 mV at ss, with zcd_delay at 16.8 % and 20.9 % and two pulses at ss
   * - offset 4
     - the committed design with 3 um coupling capacitors and 2 um auto-zero switches
     - a sample without a crossing
   * - noise 1
     - the committed design
     - 762 uV at tt
   * - noise 2
     - first stage at 40 uA with a pair of 4 x 4 um
     - 715 uV at tt
   * - noise 3
     - attempt offset 3, with doubled loads
     - 551 uV at tt

The residual offset comes from the slicers. Their auto-zero does not settle within the 1.1 ns storage (up to 9.5 mV remains on SAI), the charge of the auto-zero switches is referred to Z through a single-ended preamplifier gain of about 4, and stages 2 and 3 are stored off balance by up to 133 mV in a sample, where their gain is low. The noise is set by the first pair. At 23 nV/rtHz over a band to 1.67 GHz, 300 uV needs about six times its g_m, some 150 uA in the first stage alone, or a band six times narrower, which the ramp lag cannot take. Both rows therefore need a change of the block or of the budgets of sections 5.1, 5.2 and 5.4 of the plan, and stay in ``signoff/pending`` until then.

The zcd_delay row misses on the drawn cell. The attempts below were run on 2026-12-23 on scratch copies of the cell and its layout script, each drawn, checked in drc and lvs with ``signoff run signoff/rcdd_dac.toml --only drawn`` and extracted, then run in the zcd_delay deck behind the extracted rc_core at tt, ss and ff with the post script of the testbench. Attempts D5 to D9 edit the extracted netlist of D4 and D11 that of D10 instead of the layout, so they were not drawn, D10 was drawn, and S1 and S2 are schematics. The figures are the zcd_delay figure, the pulses in the measured cycle and the current at tt / ss / ff. Only the arming change of the last line is in the committed cell.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - D1
     - stage 3 at 25 uA with half its load, stage 2 at 20 uA, coupling capacitors of 3 um, the lanes of o3p and o3n under the NMOS row removed
     - 93.8 / 113.4 / 11.7 %, pulses 1 / 2 / 1, 180 / 136 / 233 uA
   * - D2
     - as D1, with less gain (first load 2.25 um, stage 2 load 2.6 um, stage 3 at 20 uA) and both inverters of each slicer at L 0.3 um, so that their trip points match
     - 185.0 / -4.3 / 105.8 %, pulses 2 / 1 / 1, 162 / 130 / 189 uA
   * - D3
     - as D2, with the slicers and their coupling capacitors beside stage 3 (wiring on o3p 35.6 fF down to 17.9 fF, o3p to o3n 10.8 fF down to 2.4 fF)
     - 23.0 / -15.6 / -24.7 %, pulses 1 / 1 / 1, 160 / 135 / 193 uA, but 19 505 um2
   * - D4
     - as D3, with the bias capacitors placed first, 14 638 um2
     - -20.7 / -22.5 / -24.9 %, pulses 2 / 1 / 1
   * - D5
     - D4 with the equaliser of GP and GN three times as wide
     - 26.7 / -20.9 / -24.6 %, pulses 1 / 1 / 1, 160 / 136 / 192 uA
   * - D6
     - D5 with the arming of the committed cell
     - 112.0 / 53.0 / -38.6 %, pulses 1 / 1 / 1, step delay 327 / 516 / 213 ps
   * - D7
     - D6 with the slicer inverters at L 0.15 um
     - 73.5 / 112.8 / -41.7 %, pulses 2 / 2 / 1
   * - D8
     - D7 with 4 um coupling capacitors
     - 86.1 / 112.9 / 47.2 %, pulses 1 / 2 / 2
   * - D9
     - D6 with 4 um coupling capacitors
     - 172.1 / 52.9 / 146.8 %, pulses 2 / 1 / 2
   * - D10
     - D4 drawn again with the arming change, the first stage as committed, stage 3 at 25 uA, the slicer inverters at L 0.15 um, the equaliser three times as wide, and the three stage outputs shorted by PMOS switches while STORE is high and s3 is still high (a NAND of the two)
     - 59.7 / 113.4 / 26.1 %, pulses 1 / 2 / 1, 207 / 160 / 260 uA, 15 069 um2. The shorts let the storage settle (o3p less o3n within about 1 mV when the slicers are released at tt), but the preamplifier still lags the ramp by about 0.9 ns against 0.5 ns after the step, and each slicer turns about 1 ns after o3p and o3n cross, because its input moves only about 45 mV
   * - D11
     - D10 with the auto-zero switches three times as wide, and again with the auto-zero also closed by STORE itself (netlist edits)
     - 185.4 / 113.4 / 40.7 %, pulses 2 / 2 / 1; with STORE as well 185.1 / 113.5 / -100 %, pulses 2 / 2 / 0
   * - S1
     - schematic with an estimated 8 fF to 30 fF of wiring a node: D5 with the arming change, the slicers replaced by a stage 4 of 20 uA with diode and cross-coupled PMOS loads whose inputs are reset to VB in the storage, each slicer a PMOS mirror of one side against half the tail
     - 15.3 % at ff and 23.1 % at tt with a step delay of 2.8 ns, two pulses at ss, 158 uA at tt: at 20 uA the core takes about 1 ns to turn
   * - S2
     - schematic with the wiring of the D10 extraction added as capacitors to ground: D10 with the slicers of S1 at L 0.15 um, diode 1 um, cross-coupled 1.2 um to 2 um, mirror 2 um, the stage 4 inputs reset and equalised until s3 rises
     - -2.1 / 112.9 / -21.8 % with the cross-coupled 1.5 um, pulses 1 / 2 / 1, 203 / 169 / 230 uA. The core turns in about 0.5 ns, but SB falls at the 13 uA of its sink through 26 fF, so ARM finds SB still high and the start waits about 2 ns for it
   * - committed
     - ARM as NOR(d1, d3), rising late and falling early
     - 112.1 / 113.2 / 87.9 %, pulses 1 / 2 / 1, 157 / 128 / 211 uA (section 3)

These runs show where the drawn cell loses its timing. Before the arming change, ARM fell about 3 ns after CLK2 and was still high at the step, so B held A off until slicer B had turned. After it, the start follows the step at every corner. The end does not, because the storage does not settle within the 1.15 ns of STORE. From the step response of D1 at tt the three stages settle with time constants of about 0.15 ns, 0.2 ns and 0.35 ns, because o3p and o3n carried 36 fF and 32 fF of wiring and 10.8 fF to each other. The gates do not settle either. Z still falls through S4 of rc_core during the storage, and its current through XCP across the gate switches leaves GP up to 24 mV from GN with the 2 um equaliser, and about 5 mV 0.5 ns after the storage starts with a 6 um one (D5). While o3p still moves, the current through the coupling capacitor holds the auto-zeroed inverter off its trip point, about 30 mV at 0.1 V/ns through 20 fF against a g_m of about 60 uS (hand estimate), and the second inverter of the slicer then rests at a rail. Slicer B then leaves the storage far from its trip point and turns late or not at all on the ramp. A scratch run of the cell before this change, with STORE from 8.5 ns of the previous cycle, with the latch held reset during it, gave one pulse at every corner but 26.5 %, -22.9 % and 15.9 %, so a longer storage alone does not mend the slicers. A hand estimate of the committed preamplifier's gain, g_m of I / (1.4 U_T) times loads of about 2 kOhm a square, gives 3.4, 3.1 and 3.1, about 33 in all. Times 3 sigma of the pair offset (14 mV) that is more than the 225 mV that stage 3 can swing (15 uA through 15 kOhm), so a sample with a large offset stores a saturated preamplifier, which fits the offset bench, where no sample of the drawn cell ends its pulse. Attempts S1 and S2 show that a bistable stage 4 behind coupling capacitors whose far plates are reset to VB holds its state through the storage without any auto-zero loop and turns in about 0.5 ns, but its outputs need a pull-down as strong as the pull-up and the latch beside them, and the block then draws 169 uA to 230 uA. The mends are a preamplifier of lower gain and shorter time constants beside its slicers, a slicer whose storage does not rest on the g_m of a minimum inverter, and a storage that starts before CLK1. They change the block and its current, and are left to the next revision of the zcd.

6. Crossings
============

The zcd_delay testbench was run once at the four crossings of the plan with ``tclsh benches/studies/zcd_crossings.tcl`` on 2026-12-23, on the extracted rc_core and zcd of the sign-off run with the arming change. The drawn zcd misses at every crossing, as it does at the locked corners, so the table records the misses and shows nothing about the crossings themselves.

.. list-table::
   :header-rows: 1

   * - Crossing
     - zcd_delay
     - Pulses
     - Start before step
     - rc_loaded
   * - ss_cold
     - 113.7 %
     - 2
     - yes
     - -1.89 %
   * - ff_hot
     - 134.6 %
     - 1
     - no
     - -2.03 %
   * - ss_fastpass
     - 283.2 %
     - 2
     - yes
     - -0.73 %
   * - ff_slowpass
     - 66.2 %
     - 1
     - no
     - -4.08 %
