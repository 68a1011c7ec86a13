=======================
rc_core at Revision 3
=======================

1. Design
=========

rc_core holds the passives that set the pulse width and the four switches around them. C_d is charged to VREF1 by S1 in phase I while S4 holds Z at VSS. At the start of phase II S2 grounds the lower end of R_d and S3 joins Z to X, so X shares its charge with C_z and then discharges through R_d. The rc row measures the width of Z above VREF2, from its rising to its falling crossing, against eq. (1). The devices are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Element
     - Nets
     - Drawn as
     - Purpose
   * - C_d
     - X, VSS
     - 16 cap_mim_m3_1 units of 5.42 um in a 4 x 4 array with a dummy ring
     - timing capacitor
   * - R_d
     - X, Y
     - one res_xhigh_po unit, W 1.41 um, L 3.505 um, with a dummy at each side
     - timing resistor
   * - S1
     - VREF1, X
     - NMOS, six fingers of 3 um, L 0.15 um
     - charges C_d in phase I
   * - S1D
     - X, X
     - NMOS, two fingers of 1.6 um, gate on CLK1B
     - takes up part of the S1 injection
   * - S2
     - Y, VSS
     - NMOS, twelve fingers of 4 um
     - releases R_d at the grounded end
   * - S3
     - X, Z
     - NMOS, 1 um
     - joins Z to X in phase II
   * - S4
     - Z, VSS
     - NMOS, 1 um
     - resets Z in phase I
   * - C_z
     - Z, VSS
     - two cap_mim_m3_1 units of 3.8 um in a 1 x 2 array with a dummy ring, exit at the top
     - cancels the load on X by charge sharing

The unit length of R_d, the S1 and S2 sizes and the C_z units are inputs or results of ``make sizing``, which the layout reads. ``make sizing`` of 2026-12-22 gives T_d = 3.595 ns and R_d C_d = 5.188 ns at tt, with the R_d unit at 5225.9 ohm and the C_d unit at 62.050 fF from ngspice runs of one unit. The figures below are from the extracted rc_core of ``signoff run signoff/rcdd_dac.toml`` on 2026-12-22 at attempt 6 of section 3 (C_z units of 3.8 um), and from ``make tied`` and the studies run on the same extraction.

2. Capacitance on X and Z
=========================

Magic 8.3.629 counts the junction of the S1D dummy twice. Both S1D fingers have their source and drain on X, and the layout draws all three of their diffusion stripes on X. In the ``.ext`` file of the sign-off run each S1D finger lists one terminal of zero length and area and carries the whole of its junction on the other. ext2spice then writes the totals of the X node (area 191200 and perimeter 6812 in units of 5 nm, so 4.78 um2 and 34.06 um) onto that zero terminal of the first finger, on top of the per-terminal areas of S1, S3 and both S1D fingers, which already add up to 4.02 um2 and 28.31 um. The S1D body is on VSS, so the extra 4.02 um2 is junction capacitance on X that is not drawn. The same behaviour of devices with source and drain tied together is reported in Magic's issue tracker under the title "Unexpected extraction". The shorted dummy is kept, because it halves the spread of the rc figure from ss to ff (section 3), and the extraction stays wrong for this drawing. ``signoff/pending`` holds the item as a ``tool:`` row, and ``make tied`` (``benches/rc_tied.tcl``) removes the double count from a copy of the extracted netlist and holds the rc testbench on that copy to the rc row. A tied terminal that carries at least as much as every other terminal of its net together is taken to hold the net total and keeps only what the others lack, which gives back 0.76 um2 and 5.75 um for the first S1D finger, the share that Magic left off both fingers. The primitive cells with tied dummies carry the same double count, but there the dummy body is on the same net, so it adds no capacitance (primitives report, section 2.4).

The load on X and on Z was split by element with ``tclsh benches/studies/x_load.tcl`` on the extracted netlist and on the corrected copy that ``make tied`` writes to ``build/tied/rc_core.spice``, with the tt header of the same run. Every port is held by a source at its phase II level (X and Z at 0.3 V), and each device is simulated alone at 1 MHz. The element sums agree with one AC run of the whole net to better than 0.001 %. The following table gives the figures in fF.

.. list-table::
   :header-rows: 1

   * - Element
     - On X, as extracted
     - On X, corrected
     - On Z
   * - MiM units
     - 992.797 (16 x 62.050)
     - 992.797
     - 62.410 (2 x 31.205)
   * - Wiring to VSS
     - 28.989
     - 28.989
     - 5.548
   * - Wiring to VREF1
     - 3.885
     - 3.885
     - 0.019
   * - Other wiring
     - 2.183
     - 2.183
     - 0.671
   * - S1, six fingers (gate / junction)
     - 11.400 (4.441 / 6.959)
     - 11.400 (4.441 / 6.959)
     -
   * - S1D, two fingers (gate / junction)
     - 14.226 (5.300 / 8.926)
     - 8.531 (5.300 / 3.232)
     -
   * - S3 (gate / junction)
     - 1.314 (0.728 / 0.585)
     - 1.314 (0.728 / 0.585)
     - 0.961 (0.375 / 0.585)
   * - S4 (gate / junction)
     -
     -
     - 0.832 (0.246 / 0.585)
   * - R_d, half of its body on X
     - 0.401
     - 0.401
     -
   * - Besides the MiM units
     - 62.397
     - 56.703
     - 8.030

The double count is 5.694 fF on X. As a second calculation, the kit's nfet junction of 1.11 fF/um2 and 0.037 fF/um at 0.4 V on X (from an ngspice AC run of one device, primitives report, section 2.4) gives 4.02 um2 x 1.11 + 28.31 um x 0.037 = 5.51 fF. Of the 28.99 fF from X to VSS, 23.4 fF is inside the C_d array itself (the extracted prim_mim_cd of the primitives run has 23.42 fF from its top to its bottom plate besides the units), so the routing outside the array adds about 5.6 fF. The sizing script takes 56.7 fF on X and 70.4 fF on Z for the crossing slope.

3. rc Row
=========

The rc row holds the width of Z above VREF2 within +-1.5 % of eq. (1) at tt, ss and ff, where eq. (1) takes the R and C units as extracted and the counts as sized. The rc testbench drives VREF1 from an ideal source and CLK1B as the complement of CLK1 with both edges at the same instant. C_d is recharged from VREF1 in every phase I, so resistance at the VREF1 pin shortens the pulse, and a CLK1B that rises before CLK1 has fallen shortens it too. The rc figures hold only under these conditions, which the reference source and clkgen must keep. The attempts are listed in the following table. Attempts 2 and 3 used an R_d length of 3.43 um and ten S2 fingers before the sizing script gave 3.505 um and S2 was widened for its 25 ohm rule at ss. Attempts 1 to 4 were trimmed on the netlist as extracted, with the S1D junction counted twice (section 2). From attempt 5 on, the figure is taken with ``make tied`` on the corrected copy, and the figure of the sign-off run, as extracted, follows in parentheses.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss
     - ff
     - Run
   * - 1
     - revision 2 layout, no C_z, S1 four fingers of 3.5 um, S1D four fingers of 1.25 um, discharge from the S2 release
     - +6.65 %
     - +6.04 %
     - +7.34 %
     - first sign-off run of 2026-12-22, limit then +-3.23 %
   * - 2
     - C_z of two 4.2 um units, S1 six fingers of 3 um, S1D two fingers of 1.6 um, width of Z above VREF2
     - -0.38 %
     - -0.07 %
     - -0.74 %
     - ``signoff run signoff/rcdd_dac.toml``, 2026-12-22
   * - 3
     - C_z units trimmed to 4.0 um
     - +0.05 %
     - +0.36 %
     - -0.30 %
     - ``signoff run signoff/rcdd_dac.toml``, 2026-12-22
   * - 4
     - R_d at 3.505 um from the sizing script, S2 twelve fingers
     - -0.02 %
     - +0.24 %
     - -0.34 %
     - ``signoff run signoff/rcdd_dac.toml``, 2026-12-22
   * - 4, corrected
     - the netlist of attempt 4 with the double count removed
     - -0.60 %
     - -0.35 %
     - -0.88 %
     - ``make tied`` on the extraction of attempt 4, 2026-12-22
   * - 5
     - C_z units trimmed to 3.7 um on the corrected load
     - -0.02 % (+0.57 %)
     - +0.23 % (+0.82 %)
     - -0.28 % (+0.27 %)
     - ``signoff run signoff/rcdd_dac.toml`` and ``make tied``, 2026-12-22
   * - 6
     - C_z units at 3.8 um, so that the two crossings of section 4 sit evenly inside the row
     - -0.20 % (+0.38 %)
     - +0.04 % (+0.64 %)
     - -0.47 % (+0.07 %)
     - ``signoff run signoff/rcdd_dac.toml`` and ``make tied``, 2026-12-22, the run of this report

The sizes of attempt 2 were chosen from edits of the first extracted netlist in scratch decks that are not kept: C_z as one MiM unit of 6 to 8 um, S1 of four or six fingers, the dummy at none, 2.5 um and 3.2 um, and S3 of 1 to 3 um. Without the dummy the width moved by 1.4 % from ss to ff, and with a dummy of 3.2 um by 0.6 %. A wider S3 shortened both lags but added its own load, so S3 stays at 1 um.

Before attempt 5, the two ways of removing the double count in the drawing were tried on edits of the corrected netlist of attempt 4, in scratch decks that are not kept. Without S1D, the injection of S1 is left to C_z alone, and C_z has to shrink to two units of about 1.2 um to bring tt to zero (+0.04 %, +0.80 % at ss, -0.85 % at ff). That leaves no C_z to trim away when the ZCD input capacitors are added to Z, and the spread from ss to ff is 1.65 % against 0.51 % with the dummy. A dummy with its drain on X and its source on a floating net of its own was also run. Its source is pushed below VSS by its own channel charge when CLK1B falls, so it forward-biases its junction and pulls about 1.4 mV from X at the next CLK1B edge, which moved the figure by -0.7 %. The shorted dummy was therefore kept.

4. Crossings and Wiring Corners
===============================

The rc testbench was run once outside CI on the corrected netlist of attempt 6 with ``tclsh benches/studies/rc_crossings.tcl``. The two crossings of transistors against passives take the header of the locked corner with the same transistors and swap its res and cap files. The extraction is made once, so the wiring capacitance keeps its typical value at every corner while the MiM units move. The two wiring rows keep the locked header and scale every extracted wiring capacitor by the MiM factor of that corner, which is the C_d unit of the corner over the C_d unit at tt. The following table gives the result.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, VDD, temperature
     - res, cap
     - Wiring factor
     - Width
     - eq. (1)
     - rc figure
   * - ss_fastpass
     - ss, 1.62 V, 85 C
     - low, low
     - 1
     - 2.6672 ns
     - 2.6292 ns
     - +1.445 %
   * - ff_slowpass
     - ff, 1.98 V, -40 C
     - high, high
     - 1
     - 4.7052 ns
     - 4.7707 ns
     - -1.374 %
   * - ss_wiring
     - ss, 1.62 V, 85 C
     - high, high
     - 1.1534
     - 4.7877 ns
     - 4.7652 ns
     - +0.473 %
   * - ff_wiring
     - ff, 1.98 V, -40 C
     - low, low
     - 0.8599
     - 2.6056 ns
     - 2.6324 ns
     - -1.017 %

Every case is inside the +-1.5 % of the row. At the locked corners the load that does not follow the MiM corners (the 56.7 fF of wiring and switches on X) and the S1 injection move in opposite directions, while at the crossings they add. C_z follows the MiM corners, so it cancels that load exactly only at the MiM factor of tt. Attempt 6 sets C_z so that the two crossings lie evenly inside the row, at the cost of -0.20 % at tt. On the corrected netlist of attempt 4 the same study gives +1.03 % at ss_fastpass, -1.76 % at ff_slowpass, +0.08 % at ss_wiring and -1.43 % at ff_wiring, so ff_slowpass was outside the row before the C_z trim of attempts 5 and 6. With the wiring scaled, the figure moves by +0.43 % at ss and -0.55 % at ff against the locked corners, because scaling the wiring removes the part of the load that had offset the injection.

5. Second Calculation at tt
===========================

The discharge of X in the corrected run of attempt 6 was compared at tt with a hand calculation from the figures of section 2. S3 joins X and Z during the discharge, so the X to Z wiring (0.340 fF) drops out and the S3 gate is counted once. X then holds 1048.80 fF and Z 70.09 fF, 1118.89 fF in all. At the end of phase I X is at 0.39172 V after the S1 injection and Z at -14.3 mV after the S4 kick, so charge sharing gives V0 = 0.36628 V. With R = 5233.2 ohm and R_on2 = 15.98 ohm (prim_sw_s2 at tt),

    (R + R_on2) x C_total = 5.8733 ns, and the time of X from the release to VREF2 is 5.8733 ns x ln(V0 / VREF2) = 3.5539 ns.

A fit of the simulated X at 2.6 ns and 4.6 ns gives a time constant of 5.8813 ns (0.14 % from the hand figure) and V0 = 0.37018 V at the start of the CLK2 edge. Of the 3.9 mV between the two V0, 1.6 mV is the 25 ps from the start of the CLK2 edge to its middle, and the rest is the turn-on charge of S3 and its overlap with CLK2, which the charge balance leaves out. The simulated crossing of X, 3.6216 ns after the start of the CLK2 edge, is therefore 1.9 % later than the hand figure. The testbench figure, the width of Z, is 3.5939 ns, because Z rises through VREF2 96 ps after the start of the edge.

The shift that the correction makes is checked the same way. Removing 5.694 fF from X lowers the time constant by 5.694 / 1118.89 = 0.509 % and V0 by 0.13 mV, which shortens ln(V0 / VREF2) by a further 0.058 %. The hand shift of 0.567 % compares with 0.581 % between the two figures of attempt 6 at tt (+0.38 % as extracted, -0.20 % corrected). The driver itself is checked against a hand calculation within 0.5 % on a netlist with ideal switches in ``tests/rc.test`` (rc-driver-hand-width), and the correction against a netlist whose areas were summed by hand in ``tests/tied.test``.

6. Faults
=========

The faults of rc_core are entries of ``signoff/rcdd_dac.toml``. cd_half removes half of the C_d units from the layout and the schematic, rd_open cuts the via column at the top head of R_d, and rd_open_lvs plants the same cut against LVS. The fault run of attempt 6 (2026-12-22) gives -51.4 % at ff for cd_half and +278 % at ff for rd_open, and LVS reports the cut end of R_d.
