* ------------------------------------------------------------------
* delay_line_past.spice  ideal inverter and 9.9 ns delay line
* ------------------------------------------------------------------
* Stand-in for both cells. The line is matched at its far end, so OUT
* is the inverted input 9.9 ns later at full swing.
.subckt prim_dly_rd IN OUT VDD VSS
B1   N    VSS  V=V(VDD)-V(IN)
T1   N    VSS  OUT  VSS  Z0=50 TD=9.9n
R1   OUT  VSS  50
.ends prim_dly_rd

.subckt prim_dly_alt IN OUT VDD VSS
B1   N    VSS  V=V(VDD)-V(IN)
T1   N    VSS  OUT  VSS  Z0=50 TD=9.9n
R1   OUT  VSS  50
.ends prim_dly_alt
