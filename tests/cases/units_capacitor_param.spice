* ------------------------------------------------------------------
* units_capacitor_param.spice  wiring capacitor with a parameter
* ------------------------------------------------------------------

.subckt rc_core X VSS
XC1 X VSS sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
Cw0 X VSS 1.2e-14 m=2
.ends rc_core
