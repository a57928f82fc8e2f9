* ------------------------------------------------------------------------------------------
* aw_dt.spice: dead-time and enable logic
* ------------------------------------------------------------------------------------------
* break-before-make through the sensed real gates; doc/design.md, aw_dt
.subckt aw_dt PWM BLANK SWEN SSDONE GPS GNS DP DN VIN GND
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
+ $ trips high (VIN - 0.98 V at tt, MP threshold VIN - 0.92 V); the slow S3 covers the gap
XMS2N  GPHB  GPS   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
+ $ trips high (VIN - 0.98 V at tt, MP threshold VIN - 0.92 V); the slow S3 covers the gap
XMS3P  GPH   GPHB  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ GPS sensed high; long L: about 4 ns of built-in dead time
XMS3N  GPH   GPHB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
+ $ GPS sensed high; long L: about 4 ns of built-in dead time
XMS4P  GNLB  GNL   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ slow inverter, long L: about 4 ns of built-in dead time
XMS4N  GNLB  GNL   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
+ $ slow inverter, long L: about 4 ns of built-in dead time
XMS5P  GNLD  GNLB  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ GNS sensed low, delayed
XMS5N  GNLD  GNLB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ GNS sensed low, delayed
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
