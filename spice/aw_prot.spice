* ------------------------------------------------------------------------------------------
* aw_prot.spice: clock-loss timer and switching gate, VIN side
* ------------------------------------------------------------------------------------------
* design review R9, R10 and D1; one finger a device: AD = AS = 0.29 W, PD = PS = 2 (W + 0.29)

.subckt aw_prot BLANK SWEN BGOOD SS SWENQ IB BEN BENB VREF VIN GND
* ---- bias: aw_bias sinks 2.5 uA from IB
XMPB1  IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ PMOS diode, unit 1 of 2 (1.25 uA a unit); L 8: a W2 L2 mirror gave 2.7 uA for 1.25 at Vsd 3.3 V
XMPB2  IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ PMOS diode, unit 2 of 2; L 8 units stay within 4 % from Vsd 0.6 V to VIN (tt, ss_cold, ff_hot)
XMPBC  IB    BEN   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ BEN low: diode gate to VIN, every mirror off, no static current

* ---- timer: D charged by 1.25 uA, emptied by aw_ramp's BLANK (100 ns after each CLKH rise)
XMPI   D     IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ timer current 1.25 uA, one unit; the trip time goes as 1/I
XCT    D     GND   sky130_fd_pr__cap_mim_m3_1 w=35 l=35 m=1
+ $ 2.5 pF: 2.5 pF x 0.6 V / 1.25 uA = 1.2 us; MIM +-11.5 %, far from the 0.5 us half period
XMDB   D     BENB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ D at 0 with BEN low: the timer starts empty at each wake
* no clock edge at an operating point: a running bench starts D at 0 by its own .ic;
*   from shutdown BENB holds it at 0
XMR    D     BLANK GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ about 1.5 kohm: tau 4 ns on 2.5 pF, empty within BLANK; D peaks 0.45 to 0.52 V after 0.9 us

* ---- comparator D against VREF (the form of aw_ramp's BLANK comparator); VREF sees a gate only
XMPT   TC    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ tail 1.25 uA, one unit
XMC1   DC    D     TC    TC    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ input D; 8 um2: offset a few mV of the 600 mV threshold
XMC2   S2    VREF  TC    TC    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ input VREF, matched to XMC1
XMCL1  DC    DC    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ mirror diode
XMCL2  S2    DC    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ mirror output: S2 high once D > VREF
XMC3   S3    S2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ second stage: S2 swings to about 1.8 V only, so it drives an NMOS
XMC3P  S3    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ load 1.25 uA, one unit; flows only while the clock is lost
XMS2C  S2    BENB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ BEN low: S2 to 0
XMS3C  S3    BEN   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ BEN low: S3 to VIN (clock present), no floating input
XML1P  LOST  S3    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ LOST = not S3
XML1N  LOST  S3    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
+ $ LOST
XML2P  CKOK  LOST  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ CKOK = clock present
XML2N  CKOK  LOST  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
+ $ CKOK

* ---- switching gate: SWENQ = SWEN and BGOOD and CKOK
XMG1P  SQB   SWEN  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NAND3 parallel PMOS
XMG2P  SQB   BGOOD VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NAND3 parallel PMOS
XMG3P  SQB   CKOK  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NAND3 parallel PMOS
XMG1N  SQB   SWEN  G1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+ $ NAND3 series NMOS, 1.5x for the stack
XMG2N  G1    BGOOD G2    GND   sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+ $ NAND3 series NMOS
XMG3N  G2    CKOK  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+ $ NAND3 series NMOS
XMGOP  SWENQ SQB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ SWENQ: drives aw_dt's three SWEN gates (about 10 um of gate)
XMGON  SWENQ SQB   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ SWENQ

* ---- SS discharge while the clock is lost or the bias is bad: SSDIS = not (BGOOD and CKOK)
XMD1P  SSDIS BGOOD VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NAND2 parallel PMOS
XMD2P  SSDIS CKOK  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NAND2 parallel PMOS
XMD1N  SSDIS BGOOD D1    GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NAND2 series NMOS
XMD2N  D1    CKOK  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ NAND2 series NMOS
XMSD   SS    SSDIS GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ aw_ss's own discharge size: 100 pF from VIN to below SSDONE's 0.75 V within 1 us
.ends aw_prot
