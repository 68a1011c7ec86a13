===========================
Layout Primitives of sky130
===========================

1. Library
==========

The library holds seven primitives, each a Tcl procedure in ``lib/`` that draws into the edit cell of Magic. Every primitive is signed off by ``signoff run signoff/primitives.toml`` at two parameter points for DRC, LVS and extraction. The pair and mirror points are those of the revision 3 ZCD. The drawn zcd uses an NMOS pair of 4 fingers of 2 um by 0.25 um a device and no cascode mirror, and neither is a signed-off point of the library. The cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Primitive
     - First point
     - Second point
   * - resistor array
     - prim_res_rd (R_d, one unit)
     - prim_res_rf (four units in series)
   * - MiM array
     - prim_mim_cd (C_d), prim_mim_cz (C_z)
     - prim_mim_alt (two plates of three units)
   * - switch
     - prim_sw_s2, prim_sw_s1, prim_sw_s1d (NMOS)
     - prim_sw_tg (NMOS and PMOS)
   * - common-centroid pair
     - prim_cc_zcd (revision 3 ZCD input pair, PMOS, 4 fingers of 1 um by 0.18 um a device)
     - prim_cc_quant (quantizer pair, PMOS, 8 fingers of 3 um by 0.5 um a device)
   * - cascode mirror
     - prim_cm_tail (revision 3 ZCD tail, PMOS, 10 uA in, 50 uA out)
     - prim_cm_sink (revision 3 ZCD IBIAS sink, NMOS, 10 uA in, 20 uA out)
   * - inverter delay cell
     - prim_dly_rd (the sizing script's cell, one R_d and one C_d unit)
     - prim_dly_alt (two R_d units in series, two C_d units)
   * - guard ring
     - prim_gr_p (p+ ring to VSS around an NMOS switch)
     - prim_gr_n (n+ ring to VDD in a filled n-well around a PMOS switch)

Both pairs and both guard ring cells carry a ring list in ``layout/rings/``, and ``make rings`` checks each with ``tools/guardring_check``.

2. Characterisation
===================

Every figure of this section comes from ``signoff run signoff/primitives.toml`` of 2026-12-22 on the extracted cells, at the three corners of the locked limits file (tt at 1.80 V and 27 C, ss at 1.62 V and 85 C with high passives, ff at 1.98 V and -40 C with low passives). That run ended in SIGNOFF OPEN, because the three tail drop rows of the quantizer pair (section 2.1) are not met and stand in ``signoff/pending``.

2.1 Input pairs
---------------

The figures of this section come from ``signoff run signoff/primitives.toml`` of 2026-12-22 on the pairs with mirrored drain tracks (DA above the row, DB below it). That run ended in SIGNOFF OPEN, with the three quantizer tail drop rows listed in ``signoff/pending``.

The offset bench ``benches/prim_pair.sp`` feeds each pair from an ideal tail, holds both drains at 0.4 V and moves input B with a high-gain loop until the drain currents are equal, so the offset is V(B) - V(A). The ZCD pair runs at 25 uA a side with A at VREF2 (0.2 V), and the quantizer pair at 50 uA a side with A at 0.5 V, 0.3 V and 0.7 V. The rows take 40 mismatch samples at each corner, and the 3 sigma row bounds the mean plus and minus 3 sigma. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - ZCD pair, mean offset (mV)
     - 0.887
     - 0.902
     - 0.873
     - +-5
   * - ZCD pair, mean - 3 sigma to mean + 3 sigma (mV)
     - -22.01 to 23.79
     - -22.34 to 24.15
     - -21.69 to 23.43
     - +-35
   * - quantizer pair at 0.5 V, mean offset (mV)
     - 0.215
     - 0.216
     - 0.214
     - +-1.5
   * - quantizer pair at 0.5 V, mean - 3 sigma to mean + 3 sigma (mV)
     - -6.90 to 7.33
     - -6.94 to 7.37
     - -6.85 to 7.28
     - +-10

The quantizer rows at 0.3 V and 0.7 V agree with the row at 0.5 V within 0.01 mV, because the pair's n-well is tied to its source. The sign-off tool draws the same 40 samples at every corner, so the corners differ only by the device models. The 40 samples give a sigma of 7.6 mV for the ZCD pair, while 300 samples at tt (``signoff sim signoff/primitives.toml prim_pair --corner tt --samples 300`` of 2026-12-22) give 9.34 mV, which is why the ZCD bound is wider than three times the 40-sample figure. Without mismatch the extracted ZCD pair has a systematic offset of -0.18 mV and the quantizer pair -0.02 mV at every corner.

The same bench prints the drop from VDD to the common source at every input level. A drawn tail must work in that drop. The revision 3 ZCD tail was the cascode mirror prim_cm_tail, whose rows are taken with its output 0.5 V below VDD (section 2.2), so every drop row asks for 0.5 V. No quantizer tail is drawn yet, and the quantizer rows take the same 0.5 V. The drops are given in the following table.

.. list-table::
   :header-rows: 1

   * - Drop from VDD to the common source (V)
     - tt
     - ss
     - ff
     - Limit
   * - ZCD pair, A at 0.2 V
     - 0.660
     - 0.524
     - 0.791
     - at least 0.5
   * - quantizer pair, A at 0.3 V
     - 0.383
     - 0.274
     - 0.481
     - at least 0.5
   * - quantizer pair, A at 0.5 V
     - 0.185
     - 0.075
     - 0.282
     - at least 0.5
   * - quantizer pair, A at 0.7 V
     - -0.013
     - -0.123
     - 0.084
     - at least 0.5

The pair prim_cc_zcd meets its row with 24 mV to spare at ss. The quantizer pair misses at every input level and corner, and with A at 0.7 V its common source sits above VDD at tt and ss, so no tail can supply it there. Its input range or its pair must be revisited with the quantizer. The offset rows can be met at these points because the tail of the bench is ideal.

The drain balance bench ``benches/prim_pair_cap.sp`` places each pair twice, with 1 V of ac at 1 MHz on DA in one copy and on DB in the other. The gates are held at the input level of the offset bench, the drains at 0.4 V, and the common source at the level that the same ideal tail gives it. A drain's capacitance is the imaginary part of its source current over 2 pi f, and its coupling to the gate of the same device is that of the gate source's current. Each row bounds the difference of A and B in percent of their mean. The results are given in the following table, beside those of the layout as first drawn (DA on the outer metal3 track above the row, DB on the inner one, ``signoff run signoff/primitives.toml --only spec`` of 2026-12-22 on the layout of commit 46d031b).

.. list-table::
   :header-rows: 1

   * - A less B in percent of the mean
     - tt
     - ss
     - ff
     - First drawn, tt to ff
     - Limit
   * - ZCD pair, drain capacitance
     - -0.18
     - -0.17
     - -0.18
     - +7.09 to +7.59
     - +-3
   * - ZCD pair, drain to gate coupling
     - -0.19
     - -0.15
     - -0.29
     - +44.58 to +57.61
     - +-3
   * - quantizer pair, drain capacitance
     - -0.07
     - -0.06
     - -0.07
     - +2.86 to +3.00
     - +-3
   * - quantizer pair, drain to gate coupling
     - -0.01
     - -0.01
     - -0.01
     - +18.83 to +19.13
     - +-3

At tt the ZCD drains carry 4.549 fF (DA) and 4.557 fF (DB) with 0.424 fF and 0.425 fF to their gates, and the quantizer drains 17.450 fF and 17.461 fF with 3.197 fF to their gates. About 1.3 fF of the ZCD figure and 7 fF of the quantizer figure are junction and overlap of the devices, which are equal for A and B. The wiring difference of the first drawing was 0.53 fF on the quantizer drains, so its drain row failed only at ff, by 0.002 points. The wiring part of the figure is checked by ``tests/pair.test`` pair-7.1, which runs the bench on the capacitors of the redrawn pairs without their devices and compares every capacitance with the sum of the capacitors by hand within 1 % (3.2324 fF for the ZCD DA and 10.4619 fF for the quantizer DA, equal to four digits).

2.2 Cascode mirrors
-------------------

The mirror bench ``benches/prim_mirror.sp`` feeds the reference from an ideal current source and holds the output at its design voltage, 0.5 V below VDD for the tail and 0.5 V for the sink. The cascode gate is held 0.25 V from the input node by an ideal controlled source, which stands in for a bias that tracks the threshold. A fixed cascode bias that keeps the tail in saturation at ss leaves its mirror device in triode at ff. The output resistance is taken from a 10 mV step of the output. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - tail, ratio error (%)
     - -0.078
     - -0.108
     - -0.056
     - +-0.5
   * - tail, output resistance (Mohm)
     - 7.23
     - 4.54
     - 11.90
     - at least 3
   * - sink, ratio error (%)
     - -0.150
     - -0.225
     - -0.104
     - +-0.5
   * - sink, output resistance (Mohm)
     - 5.09
     - 3.13
     - 8.07
     - at least 2

The ratio rows hold the systematic error only. Random mismatch of the mirror is not simulated.

The output resistance of each mirror is compared at tt with a hand calculation from the operating point in the same bench, run on the schematic by ``tclsh tests/all.tcl -file mirror.test`` on 2026-12-22, so the bench column of this comparison is the schematic figure. Every output finger is a cascode over a mirror device, and the cascode source moves against a body held on the rail, so a row of n fingers gives R = ((g_mc + g_mbc) r_oc r_om + r_oc + r_om) / n. The small-signal figures are those of the first output cascode and mirror device from ngspice. The comparison is given in the following table.

.. list-table::
   :header-rows: 1

   * - Mirror
     - Fingers
     - (g_mc + g_mbc) r_oc
     - r_oc (kohm)
     - r_om (kohm)
     - Hand (Mohm)
     - Bench (Mohm)
     - Bench / hand
   * - tail
     - 20
     - 125.1
     - 3281
     - 1080
     - 6.975
     - 7.224
     - 1.036
   * - sink
     - 4
     - 54.25
     - 733.8
     - 343.0
     - 4.921
     - 5.085
     - 1.033

The ratio must lie between 0.8 and 1.25. The step of 10 mV is written out in the control lines of the bench apart from the parameter ``step``, so it can drift on one row alone. With 20 mV in the sink line the bench reads 10.17 Mohm, twice the figure, and the comparison fails. The tests mirror-rout-hand-tail-step and mirror-rout-hand-sink-step run that edit on a copy of the bench.

2.3 Delay cells
---------------

The delay bench ``benches/prim_delay.sp`` drives each cell as the sizing script drives its own delay cell: an input-shaping inverter, the cell, a detecting inverter (0.42 um and 0.84 um) and a load inverter. The delay is the mean of the rise and fall delays from the input to the detector output at VDD/2. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - prim_dly_rd, delay (ps)
     - 386.7
     - 550.8
     - 273.7
     - at most 600, at least 195
   * - sizing script's cell, delay (ps)
     - 349.0
     - 502.2
     - 243.9
     - none
   * - prim_dly_alt, delay (ps)
     - 1175.0
     - 1620.6
     - 845.9
     - at most 2000

The goal ``dly_rd_spread`` divides the slowest delay of prim_dly_rd by the fastest and must stay at or below the spread of 2.0593 that the sizing script takes for T_d. The drawn cell spreads by 2.0123, because its wiring capacitance does not follow the MiM corners. The drawn cell is 10.8 % slower than the sizing script's cell at tt, 9.7 % at ss and 12.2 % at ff. About 5.5 fF of wiring from OUT to VSS and about 5.3 fF of wiring and drain junction on the inverter output add to the one R_d unit and the one C_d unit. The clock generator must therefore be trimmed on the drawn delay and not on the sizing script's figure. ngspice applies no tc1 or tc2 to the res_xhigh_po body, so every delay here is taken with a resistor that is flat over temperature.

2.4 Junctions of tied devices
-----------------------------

Magic extracts a device whose source and drain are on one net with one terminal of zero length and no area. ext2spice then writes the whole diffusion area and perimeter of the net onto that terminal, on top of the areas that the other devices on the net already carry. The Magic issue "Unexpected extraction" describes this behaviour and is open. The excess is the sum of the per-terminal areas listed on the net, and the share that the terminal really has is the node total less that sum. Every cell of ``signoff run signoff/primitives.toml`` of 2026-12-22 was searched for such devices in its flat extraction and in the netlist that its benches simulate. The figures are read from that run and given in the following table, with the extracted rc_core of ``signoff run signoff/rcdd_dac.toml`` of the same day for comparison. Areas are in um2 and perimeters in um.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tied devices
     - Net and body
     - Written on one terminal
     - Node total
     - Sum of per-terminal areas
     - Excess in the simulated netlist
   * - prim_cc_zcd
     - 5 dummies, pfet 1 / 0.18
     - S, n-well on S
     - 2.99 and 25.98
     - 2.99 and 25.98
     - 2.095 and 18.19
     - none
   * - prim_cc_quant
     - 9 dummies, pfet 3 / 0.5
     - S, n-well on S
     - 15.66 and 118.44
     - 15.66 and 118.44
     - 11.31 and 85.54
     - none
   * - prim_cm_tail
     - 4 dummies, pfet 4 / 1
     - VDD, n-well on VDD
     - 22.04 and 163.02
     - 22.04 and 163.02
     - 17.98 and 132.99
     - 17.98 and 132.99
   * - prim_cm_sink
     - 4 dummies, nfet 2 / 1
     - VSS, substrate on VSS
     - 5.80 and 45.80
     - 5.80 and 45.80
     - 3.77 and 29.77
     - 3.77 and 29.77
   * - rc_core
     - 2 fingers of S1D, nfet 1.6 / 0.15
     - X, substrate on VSS
     - 4.78 and 34.06
     - 4.78 and 34.06
     - 4.02 and 28.31
     - 4.02 and 28.31

In the flat extraction the written figures are the node totals of the diffusion class of the device, so the excess there equals the sum of the per-terminal areas in every row. The pairs are simulated on the netlist of the resistance extraction, which splits S into many nodes and gives every tied terminal no area at all. There the double count is absent, and the real share of 0.895 um2 on the ZCD pair and 4.35 um2 on the quantizer pair is missing instead. The mirrors and rc_core are simulated on the flat extraction and carry the excess. The delay cells prim_dly_rd and prim_dly_alt contain no transistor with both terminals on one net, and neither does any other primitive. The shorted dummy resistor and MiM units of the delay cells and of the resistor and MiM arrays carry no area or perimeter parameter, so they cannot carry the excess.

In every primitive the body of the tied device is on the same net as its source and drain, so the junction that carries the excess has both ends on one node and adds no capacitance. An ngspice AC run at 1 MHz of one device of each row, with the written area against the real share, moved the node capacitance by less than 1e-10 fF at tt, ss and ff. The double count therefore moves no figure of the primitives, neither the offset and output resistance rows nor a dynamic figure. The same run on the S1D finger of rc_core, with X at 0.4 V and its body on VSS, gives 1.11 fF per um2 and 0.037 fF per um of nfet junction at tt and 5.5 fF of excess on X (6.5 fF at ss and 4.5 fF at ff), which moves the rc pulse width. ``make tied`` removes that excess from a copy of the extracted rc_core and holds the rc row on it (rc_core report, section 2). The AC deck of this paragraph was a scratch run and is not committed.

3. Second Calculations
======================

Each kind of figure above is compared once with a hand calculation or a second simulation in the unit tests. The comparisons are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Comparison
     - Result
     - Test
   * - pair offset sigma
     - Pelgrom estimate, sqrt(2) times the kit's pfet coefficient over sqrt(W L), against 40 mismatch samples of the schematic
     - 9.76 mV for the ZCD pair and 2.39 mV for the quantizer pair, accepted within 0.75 to 1.25 of the samples
     - ``tests/pair.test`` pair-5.1, pair-5.2
   * - mirror output resistance
     - ((g_m + g_mb) r_oc r_om + r_oc + r_om) from the operating point of the tail and sink schematics at tt, with 20 and 4 output fingers, against the 10 mV step
     - 6.975 Mohm by hand against 7.224 Mohm for the tail (1.036), 4.921 Mohm against 5.085 Mohm for the sink (1.033), accepted within 0.8 to 1.25
     - ``tests/mirror.test`` mirror-rout-hand, mirror-rout-hand-sink
   * - pair drain capacitance and coupling
     - the capacitance bench run on the wiring of the redrawn pairs without devices, against a hand sum of the extracted capacitors
     - equal to four digits (3.2324 fF on DA of the ZCD pair, 10.4619 fF on DA of the quantizer pair), accepted within 1 %
     - ``tests/pair.test`` pair-7.1
   * - delay cell delay
     - 0.69 R C of one R_d and one C_d unit from ngspice plus the inverter chain delay without R and C, against the sizing script's cell at tt
     - 254.9 ps by hand against 349.0 ps simulated (1.369), accepted within 1.0 to 1.6, because the hand sum leaves out the driver resistance and the slow input of the detector
     - ``tests/delay_cell.test``
   * - drawn delay against the sizing script
     - a copy of the extracted prim_dly_rd against the sizing script's cell at tt, ss and ff
     - +5 % to +15 % accepted at every corner, with a spread at or below 2.0593
     - ``tests/delay_cell.test``

The second comparison of the delay cell reads a rounded copy of the extracted netlist in ``tests/cases/delay_wired.spice``, because no extraction is committed and the unit tests run before the sign-off. It goes stale when the layout changes, while the rows of section 2 gate the live figures.

4. Guard Rings
==============

Extraction cannot see a guard ring, so ``tools/guardring_check`` checks it on the GDS. A group of devices passes when its gates lie inside a ring that is closed on tap, li1 and met1, whose layers are joined by licon and mcon, and whose net carries the label of the list. Tap rings are tried from the innermost out, so the own tap ring of a generator device, which has no met1, does not fail a group inside a whole guard ring. The planted faults of ``signoff/primitives.toml`` are caught in the sign-off run of 2026-12-22 as given in the following table.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Message
   * - guard_ring_open
     - a 2 um segment of the right side of the ring of prim_cc_zcd erased on every layer
     - ``group pair: FAIL (p ring open on tap and met1)``
   * - guard_ring_missing
     - the ring of prim_cc_zcd and its VSS port left out
     - ``group pair: FAIL (no p ring, no p tap around the gates)``

The li1 layer is still closed under the open fault, because the generator's own tap ring of the pair carries li1 all round. The check encloses gates only, so a source or drain outside the ring is not caught, and a net that carries two labels passes for either.

5. Open Points
==============

The 2 x 2 cross-quad pattern of the pair is not drawn. The extracted pair prim_cc_zcd keeps a systematic offset of -0.18 mV that the drawing does not explain. Magic's resistance extraction gives the source stripe of the first A finger 237 ohm against 147 ohm for its mirror image at the far end, and the cause was not found.
