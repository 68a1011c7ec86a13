* ------------------------------------------------------------------
* units_cards.spice  every card the parser understands
* ------------------------------------------------------------------

.option savecurrents
.options gmin=1e-15
.opt reltol=1e-4
.param cs=5.42
.global VSS

.subckt mim_unit c1 c2
X0 c1 c2 sky130_fd_pr__cap_mim_m3_1 l=5.42 w=5.42
.ends

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
.param rs=4.885
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XC2 X VSS mim_unit
XR1 X Y VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.885
Xtail X VSS rc_tail
MS3 X CLK2 Z VSS nmos w=1u l=0.15u
R0 Y VSS 1meg
C0 X VSS 1.2f
L0 Z Z1 1n
D0 VSS X diode
Q0 VSS VSS Z pnp
V0 Z1 VSS 0
I0 VREF1 VSS 0
.ends rc_core
.end

* ngspice reads past .end in an included file
.subckt rc_tail X VSS
XC3 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
.ends
