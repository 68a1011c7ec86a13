* ------------------------------------------------------------------
* units_lib.spice  a library section read into the netlist
* ------------------------------------------------------------------

.lib units_schematic.spice tt

.subckt rc_core VREF1 CLK1 CLK1B CLK2 X Z VSS
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
XR1 X Y VSS sky130_fd_pr__res_xhigh_po_1p41 l=4.885
.ends rc_core
