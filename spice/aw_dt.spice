* ------------------------------------------------------------------------------------------
* aw_dt.spice: dead-time and enable logic
* ------------------------------------------------------------------------------------------
* break-before-make through the sensed real gates; doc/design.md, aw_dt
.subckt aw_dt PWM BLANK SWEN SSDONE GPS GNS DP DN IB VIN GND
* ---- requests
XMI1P  BLB   BLANK VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ BLANK inverted; minimum-size logic, PMOS 2x for equal edges
XMI1N  BLB   BLANK GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ BLANK inverted; minimum-size logic, PMOS 2x for equal edges
XMQ1P  PQB   PWM   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND3(PWM, BLB, SWEN) = P request inverted
XMQ2P  PQB   BLB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND3 parallel PMOS
XMQ3P  PQB   SWEN  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND3 parallel PMOS
XMQ1N  PQB   PWM   Q1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
+ $ NAND3 series NMOS, 3x for the stack
XMQ2N  Q1    BLB   Q2    GND   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
+ $ NAND3 series NMOS
XMQ3N  Q2    SWEN  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
+ $ NAND3 series NMOS
XMI2P  PQ    PQB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ P request
XMI2N  PQ    PQB   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ P request
XMR1P  NQB   PQB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2(PQB, SWEN) = N request inverted
XMR2P  NQB   SWEN  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 parallel PMOS
XMR1N  NQB   PQB   R1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
+ $ NAND2 series NMOS
XMR2N  R1    SWEN  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
+ $ NAND2 series NMOS
XMI3P  NQ    NQB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ N request
XMI3N  NQ    NQB   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ N request
* ---- gate sensing
XMS1P  GNL   GNS   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
+ $ trips low (0.82 V at tt, MN threshold 0.71 V): GNL high only once MN gate is near GND
XMS1N  GNL   GNS   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ trips low (0.82 V at tt, MN threshold 0.71 V): GNL high only once MN gate is near GND
XMS2P  GPHB  GPS   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
+ $ trips high (VIN - 0.98 V at tt, MP threshold VIN - 0.92 V); the timed delay covers the gap
XMS2N  GPHB  GPS   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
+ $ trips high (VIN - 0.98 V at tt, MP threshold VIN - 0.92 V); the timed delay covers the gap
XMS3P  GPHI  GPHB  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ GPS sensed high; minimum size: light load on the weak sensing device
XMS3N  GPHI  GPHB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
+ $ GPS sensed high; minimum size: light load on the weak sensing device
* ---- timed delay: C V / I
XMD1   IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ diode for aw_bias's 2.5 uA unit; W 2: little drain capacitance on KA, KB; L 4: L 1 gave 0.67 ns sigma
XMD2   VIN   IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
+ $ 0.6 pF on IB: the switches' edges move IB 46 mV peak to peak
XMA1P  RA    GNL   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NAND2(GNL, SWEN): low = start P's delay; small load on the weak sensing device
XMA2P  RA    SWEN  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NAND2 parallel PMOS; SWEN low holds the delay reset
XMA1N  RA    GNL   A1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NAND2 series NMOS
XMA2N  A1    SWEN  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NAND2 series NMOS
XMA3P  SA    RA    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ switch on the VIN side: no charge dumped into KA as it closes
XMA4P  KA    IB    SA    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
+ $ 4 units of XMD1: 10 uA into KA
XMA3N  KA    RA    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ resets KA at once: only the enabling edge is delayed
XCA    KA    GND   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
+ $ 13 fF: with KA's own 10 fF, 5.8 to 6.6 ns to the trip (ss_hot 2.7 V, ff_cold 5.0 V)
XMS4P  GNLB  KA    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ trips near VIN/2: the delay grows with VIN, where the sensing is fastest
XMS4N  GNLB  KA    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ trips near VIN/2: the delay grows with VIN, where the sensing is fastest
XMS5P  GNLD  GNLB  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ GNS sensed low, delayed
XMS5N  GNLD  GNLB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ GNS sensed low, delayed
XMB1P  RB    GPHI  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NAND2(GPHI, SWEN): low = start N's delay
XMB2P  RB    SWEN  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NAND2 parallel PMOS; SWEN low holds the delay reset
XMB1N  RB    GPHI  B1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NAND2 series NMOS
XMB2N  B1    SWEN  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NAND2 series NMOS
XMB3P  SB    RB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ switch on the VIN side: no charge dumped into KB as it closes
XMB4P  KB    IB    SB    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
+ $ 4 units of XMD1: 10 uA into KB
XMB3N  KB    RB    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ resets KB at once: only the enabling edge is delayed
XCB    KB    GND   sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
+ $ 13 fF: with KB's own 10 fF, 5.8 to 6.6 ns to the trip (ss_hot 2.7 V, ff_cold 5.0 V)
XMB5P  KBB   KB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ trips near VIN/2: the delay grows with VIN, where the sensing is fastest
XMB5N  KBB   KB    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ trips near VIN/2: the delay grows with VIN, where the sensing is fastest
XMB6P  GPH   KBB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ GPS sensed high, delayed
XMB6N  GPH   KBB   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ GPS sensed high, delayed
* ---- outputs
XMP1P  DPB   PQ    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2(PQ, GNLD)
XMP2P  DPB   GNLD  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 parallel PMOS
XMP1N  DPB   PQ    P1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 series NMOS
XMP2N  P1    GNLD  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 series NMOS
XMO1P  DP    DPB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ DP output; 2x to drive the first stage of aw_drv
XMO1N  DP    DPB   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ DP output; 2x to drive the first stage of aw_drv
XMN1P  DNB   NQ    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2(NQ, GPH)
XMN2P  DNB   GPH   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 parallel PMOS
XMN1N  DNB   NQ    N1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 series NMOS
XMN2N  N1    GPH   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 series NMOS
XMO2P  DN    DNB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ DN output; 2x to drive the first stage of aw_drv
XMO2N  DN    DNB   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ DN output; 2x to drive the first stage of aw_drv
.ends aw_dt
