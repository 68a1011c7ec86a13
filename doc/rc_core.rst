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
     - two cap_mim_m3_1 units of 4.0 um in a 1 x 2 array with a dummy ring, exit at the top
     - cancels the load on X by charge sharing

The unit length of R_d, the S1 and S2 sizes and the C_z units are inputs or results of ``make sizing``, which the layout reads. ``make sizing`` of 2026-12-22 gives T_d = 3.595 ns and R_d C_d = 5.188 ns at tt, with the R_d unit at 5225.9 ohm and the C_d unit at 62.050 fF from ngspice runs of one unit. The figures below are from the extracted rc_core of ``signoff run signoff/rcdd_dac.toml`` on 2026-12-22, run on the working tree of the commit that adds this report.

2. Capacitance on X and Z
=========================

The load on X and on Z was split by element with ``tclsh benches/studies/x_load.tcl`` on that extracted netlist with the tt header of the same run. Every port is held by a source at its phase II level (X and Z at 0.3 V), and each device is simulated alone at 1 MHz. The element sums agree with one AC run of the whole net to better than 0.001 %. The following table gives the figures in fF.

.. list-table::
   :header-rows: 1

   * - Element
     - On X
     - On Z
   * - MiM units
     - 992.797 (16 x 62.050)
     - 68.890 (2 x 34.445)
   * - Wiring to VSS
     - 28.989
     - 5.704
   * - Wiring to VREF1
     - 3.885
     - 0.019
   * - Other wiring
     - 2.183
     - 0.671
   * - S1, six fingers (gate / junction)
     - 11.400 (4.441 / 6.959)
     -
   * - S1D, two fingers (gate / junction)
     - 14.226 (5.300 / 8.926)
     -
   * - S3 (gate / junction)
     - 1.314 (0.728 / 0.585)
     - 0.961 (0.375 / 0.585)
   * - S4 (gate / junction)
     -
     - 0.832 (0.246 / 0.585)
   * - R_d, half of its body on X
     - 0.401
     -
   * - Besides the MiM units
     - 62.397
     - 8.187

The first extracted rc_core carried 62.97 fF on X besides C_d, measured the same way. Of the 28.99 fF from X to VSS, 23.4 fF is inside the C_d array itself (the extracted prim_mim_cd of the primitives run has 23.42 fF from its top to its bottom plate besides the units), so the routing outside the array adds about 5.6 fF. The two S1D fingers of the extracted netlist carry 5.54 um2 of junction, 4.78 um2 of it on one finger, while the same two fingers extracted alone with their source and drain joined carry 1.52 um2. The cause has not been found, and the C_z trim below contains that difference.

3. rc Row
=========

The rc row holds the width of Z above VREF2 within +-1.5 % of eq. (1) at tt, ss and ff, where eq. (1) takes the R and C units as extracted and the counts as sized. The attempts are listed in the following table. Attempts 2 and 3 used an R_d length of 3.43 um and ten S2 fingers before the sizing script gave 3.505 um and S2 was widened for its 25 ohm rule at ss.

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
     - ``signoff run signoff/rcdd_dac.toml``, 2026-12-22, the run of this report

The sizes of attempt 2 were chosen from edits of the first extracted netlist in scratch decks that are not kept: C_z as one MiM unit of 6 to 8 um, S1 of four or six fingers, the dummy at none, 2.5 um and 3.2 um, and S3 of 1 to 3 um. Without the dummy the width moved by 1.4 % from ss to ff, and with a dummy of 3.2 um by 0.6 %. A wider S3 shortened both lags but added its own load, so S3 stays at 1 um.

4. Crossings
============

The rc testbench was run once outside CI on the extracted netlist of attempt 4 at the two crossings of transistors against passives, with ``tclsh benches/studies/rc_crossings.tcl``. It takes the header of the locked corner with the same transistors and swaps its res and cap files. The following table gives the result.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature
     - res, cap
     - Width
     - eq. (1)
     - rc figure
   * - ss_fastpass
     - ss, 1.62 V, 85 C
     - low, low
     - 2.6773 ns
     - 2.6292 ns
     - +1.83 %
   * - ff_slowpass
     - ff, 1.98 V, -40 C
     - high, high
     - 4.7061 ns
     - 4.7707 ns
     - -1.36 %

The width misses the +-1.5 % of the row at ss_fastpass and stays just inside it at ff_slowpass. At the locked corners the load that does not follow the MiM corners (the 62.4 fF of wiring and switches on X) and the S1 injection move in opposite directions, while at these crossings they add. C_z follows the MiM corners, so it cancels that load exactly only at the MiM factor of tt. A share of C_z that does not follow them either (metal fringe on Z) would flatten the crossings. It is not drawn in this release, and the miss stands in ``signoff/pending`` with the crossing study.

5. Second Calculation at tt
===========================

The discharge of X in the run of attempt 4 was compared at tt with a hand calculation from the figures of section 2. X holds 1054.95 fF with half of S3, Z holds 77.19 fF, and the total is 1132.14 fF. At the end of phase I X is at 0.39176 V after the S1 injection and Z at -13.1 mV after the S4 kick, so charge sharing gives V0 = 0.36415 V. With R = 5233.2 ohm and R_on2 = 15.98 ohm (prim_sw_s2 at tt),

    (R + R_on2) x C_total = 5.9428 ns, and the time of X from the release to VREF2 is 5.9428 ns x ln(V0 / VREF2) = 3.5613 ns.

A fit of the simulated X at 2.6 ns and 4.6 ns gives a time constant of 5.9467 ns (0.07 % from the hand figure) and V0 = 0.36650 V. The 2.3 mV between the two V0 is the turn-on charge of S3 and its overlap with CLK2, which the charge balance leaves out, so the simulated crossing of X at 3.6026 ns after the release is 1.2 % later than the hand figure. The testbench figure, the width of Z, is 3.6005 ns, because Z rises through VREF2 77 ps after the release and lags X by 75 ps at the end. The driver itself is checked against a hand calculation within 0.5 % on a netlist with ideal switches in ``tests/rc.test`` (rc-driver-hand-width).

6. Faults
=========

The faults of rc_core are entries of ``signoff/rcdd_dac.toml``. cd_half removes half of the C_d units from the layout and the schematic, rd_open cuts the via column at the top head of R_d, and rd_open_lvs plants the same cut against LVS. The fault run of 2026-12-22 gives -51.9 % at ff for cd_half and +278 % at ff for rd_open, and LVS reports the cut end of R_d.
