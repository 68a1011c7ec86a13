* ------------------------------------------------------------------
* sizing_zcd_garbled.spice  zcd schematic with a cut tail line
* ------------------------------------------------------------------

.subckt zcd Z VREF2 CLK1 CLK2 STORE IBIAS VC VDD VSS

* bias, VB is the IBIAS pin itself
XRB1  IBIAS rbm   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3.25
XRB2  rbm   NB    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3.25
XMBa  NB    NB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMBb  NB    NB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5

* stage 1, common-centroid pair
XM1Aa o1n   GP    t1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.25
XM1Ab o1n   GP    t1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.25
XM1Ac o1n   GP    t1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.25
XM1Ad o1n   GP    t1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.25
XM1Ba o1p   GN    t1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.25
XM1Bb o1p   GN    t1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.25
XM1Bc o1p   GN    t1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.25
XM1Bd o1p   GN    t1    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.25
XT1a  t1    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XT1b  t1    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XT1c  t1    NB
XT1d  t1    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XT1e  t1    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XR1A  VDD   o1n   VSS  sky130_fd_pr__res_xhigh_po_0p69 l=3.45
XR1B  VDD   o1p   VSS  sky130_fd_pr__res_xhigh_po_0p69 l=3.45

* stage 2
XM2A  o2n   o1p   t2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM2B  o2p   o1n   t2    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
XT2a  t2    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XT2b  t2    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XT2c  t2    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XR2A  VDD   o2n   VSS  sky130_fd_pr__res_xhigh_po_0p69 l=5.2
XR2B  VDD   o2p   VSS  sky130_fd_pr__res_xhigh_po_0p69 l=5.2

* stage 3
XM3A  o3n   o2p   t3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM3B  o3p   o2n   t3    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15
XT3a  t3    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XT3b  t3    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XT3c  t3    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XR3A  VDD   o3n   VSS  sky130_fd_pr__res_xhigh_po_0p69 l=5.2
XR3B  VDD   o3p   VSS  sky130_fd_pr__res_xhigh_po_0p69 l=5.2

.ends zcd
