=====================================
zcd, the Zero-Crossing Detector
=====================================

1. Design
=========

The zcd ends the feedback pulse when Z, the sensed node of rc_core, falls back through VREF2. Both inputs reach an NMOS preamplifier through MiM capacitors, XCP from Z and XCR from the reference plate RP, whose gate side is reset to VB during the storage. VB is the IBIAS pin itself, 10 uA through two res_xhigh_po units over an NMOS diode, whose gate NB also biases every tail. During the storage Z is held at VSS by S4 of rc_core and RP by its own switch, so the gates sit at VB with the pair's tail in saturation. After the storage RP is switched to VREF2, which leaves the detector 0.2 V below its threshold when S3 closes.

The preamplifier has three resistor-loaded stages (12.5 uA, 7.5 uA and 7.5 uA a side) with the first pair drawn common-centroid. Its output offset is held on the coupling capacitors XCCA and XCCB by two auto-zeroed inverter slicers. Slicer A watches o3p and rises as Z goes above VREF2, slicer B watches o3n and rises as Z falls below it, so both pulse edges are rising edges of identical slicers. A NAND latch, reset while CLK1 is high and with its reset dominant, is set by A and reset by B once ARM, CLK2 through four slow inverters, has risen. The end path holds one NAND3 more than the start path, the one inversion that a falling VC needs. XCT, a small MiM unit from GP to VSS, lowers the division from Z against that from RP, which lifts the trip point of a falling Z by a fixed share of VREF2 and so removes the common part of the ramp delay at every corner by the same share of T_d.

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

The zcd rows were run in ``signoff run signoff/rcdd_dac.toml`` of 2026-12-23 on the extracted zcd, behind the extracted rc_core. The drawn zcd does not yet hold its timing (section 5 and the design review table, Z1 and Z2), so most rows are open and listed in ``signoff/pending``. The following table gives the figures of that run beside those of the schematic from ``signoff sim signoff/rcdd_dac.toml BENCH --schematic --corner C`` of the same day, which takes rc_core from its schematic too.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic tt / ss / ff
     - Drawn tt / ss / ff
   * - zcd_delay (ramp less step delay)
     - +-1.0 % of T_d
     - +0.80 / +1.42 / -0.55 %
     - 184.8 / 113.2 / 94.0 %
   * - zcd_pulses
     - 1
     - 1 / 1 / 1
     - 2 / 2 / 1
   * - zcd_current
     - at most 150 uA
     - 113.9 / 93.6 / 145.9 uA
     - 151.5 / 126.5 / 210.6 uA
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
     - 373 / 426 / 417 uV
   * - zcd_trnoise (ratio)
     - 0.8 to 1.2
     - 1.02 / 0.97 / 0.95
     - samples correlated, refused

The schematic zcd_delay and zcd_current figures are those after the storage gates were resized. Before, in ``signoff run signoff/rcdd_dac.toml`` of the same day with the schematic zcd behind the extracted rc_core, they were +0.61 %, +0.59 % and -0.61 %, and 110 uA, 90 uA and 142 uA, and rc_loaded read -0.71 %, -0.23 % and -1.15 %. The schematic offset, noise and trnoise figures were taken before that resize. Note that the schematic carries no junction areas, so it runs faster than any layout can (Z1). The drawn noise figure is low because the drawn preamplifier is slower, not because it is quieter.

The zcd is 12 228 um2 and carries 465 fF of wiring capacitance in the extraction of that run. The drawn cell is clean in drc and lvs, the guard-ring check passes on it, and the faults zcd_guard_ring_open and zcd_guard_ring_missing are caught.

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

6. Crossings
============

The zcd_delay testbench was run once at the four crossings of the plan with ``tclsh benches/studies/zcd_crossings.tcl`` on 2026-12-23, on the extracted rc_core and zcd of the sign-off run of that day. The drawn zcd misses at every crossing, as it does at the locked corners, so the table records the misses and shows nothing about the crossings themselves.

.. list-table::
   :header-rows: 1

   * - Crossing
     - zcd_delay
     - Pulses
     - Start before step
     - rc_loaded
   * - ss_cold
     - 113.6 %
     - 2
     - yes
     - -1.89 %
   * - ff_hot
     - 146.5 %
     - 1
     - no
     - -2.04 %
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
