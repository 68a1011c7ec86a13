* ------------------------------------------------------------------
* zcd.spice  zero-crossing detector with offset storage
* ------------------------------------------------------------------

.subckt zcd Z VREF2 CLK1 CLK2 STORE IBIAS VC VDD VSS

* bias, VB is the IBIAS pin itself
XRB1  IBIAS rbm   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3.25
XRB2  rbm   NB    VSS  sky130_fd_pr__res_xhigh_po_0p35 l=3.25
XMBa  NB    NB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XMBb  NB    NB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
XCB   IBIAS VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN   NB    VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* storage sequence: input switches, then auto-zero, then the
* reference plate, one gate apart. The gates are three times minimum
* because each drives a track that runs across the whole cell.
XI1P s1    STORE VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XI1N s1    STORE VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XI2P s2    s1    VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XI2N s2    s1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XI3P s3    s2    VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XI3N s3    s2    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XI4P s4    s3    VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XI4N s4    s3    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN7PA n7m   s4    VDD  VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
XN7PB s7    STORE n7m  VDD  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
XN7NA s7    s4    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XN7NB s7    STORE VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XI8P c1b   CLK1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XI8N c1b   CLK1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15

* input capacitors, gate side on the top plate
XCP   GP    Z     sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCR   GN    RP    sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* threshold trim, lifts the trip point of a falling Z
XCT   GP    VSS   sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85

* reference plate and gate reset
XSR0  RP    s4    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSR2  RP    s7    VREF2 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XSGP  GP    s1    IBIAS VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSGN  GN    s1    IBIAS VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSGE  GP    s1    GN    VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15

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
XT1c  t1    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5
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

* coupling capacitors hold the preamplifier offset
XCCA  SAI   o3p   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCCB  SBI   o3n   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* slicers, auto-zeroed inverters; A rises as Z goes above VREF2,
* B as it falls below
XAZAN SAI   s4    SAM   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XAZAP SAI   s3    SAM   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSA1P SAM   SAI   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSA1N SAM   SAI   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSA2P SA    SAM   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSA2N SA    SAM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAZBN SBI   s4    SBM   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XAZBP SBI   s3    SBM   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSB1P SBM   SBI   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSB1N SBM   SBI   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSB2P SB    SBM   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XSB2N SB    SBM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* arming of the end slicer: ARM = NOR(d1, d3) is CLK2 and CLK2 delayed,
* so it rises behind two slow inverters and falls two fast gates after CLK2
XD1P d1    CLK2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XD1N d1    CLK2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2P d2    d1    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1
XD2N d2    d1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1
XD3P d3    d2    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=1
XD3N d3    d2    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1
XD4PA nar  d3    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XD4PB ARM  d1    nar  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XD4NA ARM  d3    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD4NB ARM  d1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* latch, reset dominant and held while CLK1 is high
XLAP1 A1    SA    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLAP2 A1    c1b   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLAP3 A1    B1    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLAN1 A1    SA    lam1 VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLAN2 lam1 c1b   lam2 VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLAN3 lam2 B1    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLBP1 B1    SB    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLBP2 B1    ARM   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLBP3 B1    c1b   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLBN1 B1    SB    lbm1 VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLBN2 lbm1 ARM   lbm2 VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLBN3 lbm2 c1b   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLMP1 MM    Q     VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLMP2 MM    B1    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLMP3 MM    c1b   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLMN1 MM    Q     lmm1 VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLMN2 lmm1 B1    lmm2 VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLMN3 lmm2 c1b   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XLQP1 Q     A1    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLQP2 Q     MM    VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XLQN1 Q     A1    lqm1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XLQN2 lqm1  MM    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* output buffer
XO1P VCB   Q     VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XO1N VCB   Q     VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XO2P VC    VCB   VDD  VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XO2N VC    VCB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

.ends zcd
