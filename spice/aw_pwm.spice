* ------------------------------------------------------------------------------------------
* aw_pwm.spice: PWM comparator, complementary input pairs
* ------------------------------------------------------------------------------------------
.subckt aw_pwm VC RAMP PWM IB BEN BENB VIN GND
* ---- bias: aw_bias sinks 10 uA from the PMOS diode
XMPB  IB   IB   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
+ $ PMOS diode, 10 uA, Vov about 0.25 V; long L for mirror accuracy
XMPT  TP   IB   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
+ $ PMOS-pair tail, 15 uA (1.5:1): tail current sets the slew of OUT at 20 mV overdrive
XMPN  NB   IB   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ 5 uA into the NMOS bias diode (1:2)
XMNB  NB   NB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
+ $ NMOS bias diode, 5 uA
XMNT  TN   NB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3
+ $ NMOS-pair tail, 15 uA (3 x diode)
* ---- NMOS input pair (active for input common mode above about 1.1 V)
XMN1  DA   VC   TN   GND  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ VC side; W/L 16 at 5 uA: near weak inversion for gm, small Cgs
XMN2  DC   RAMP TN   GND  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ RAMP side, matched to XMN1
XMPA1 DA   DA   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ PMOS diode of the VC-side current; short L, fast mirror pole
XMPA2 OUT  DA   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ sources the VC-side current into OUT
XMPC1 DC   DC   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ PMOS diode of the RAMP-side current
XMPC2 DE   DC   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ copies it into the NMOS diode DE
XMNE1 DE   DE   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ NMOS diode of the RAMP-side current
XMNE2 OUT  DE   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ sinks the RAMP-side current from OUT
* ---- PMOS input pair (active for input common mode below about VIN - 1.3 V); bulk on its tail
XMP1  DB   VC   TP   TP   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
+ $ VC side; bulk to source removes body effect and widens the range
XMP2  DF   RAMP TP   TP   sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1
+ $ RAMP side, matched to XMP1
XMNB1 DB   DB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ NMOS diode of the VC-side current
XMNB2 OUT  DB   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ sinks the VC-side PMOS current from OUT (less when VC is high)
XMNF1 DF   DF   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ NMOS diode of the RAMP-side current
XMNF2 DG   DF   GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ copies it into the PMOS diode DG
XMPG1 DG   DG   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ PMOS diode of the RAMP-side PMOS current
XMPG2 OUT  DG   VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ sources it into OUT (more when VC is high)
* ---- gain and logic: OUT high when VC > RAMP
XMI1P X    OUT  VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ first inverter, small to load OUT lightly
XMI1N X    OUT  GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ first inverter NMOS
XMO1P PN   X    VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
+ $ NOR2(X, BENB) series PMOS, wide for the stack
XMO2P PWM  BENB PN   VIN  sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
+ $ NOR2 series PMOS
XMO1N PWM  X    GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NOR2 pull-down from X
XMO2N PWM  BENB GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NOR2 pull-down from BENB: PWM low with BEN low
* ---- BEN low: clamp the mirror-fed bias nodes and OUT to a rail
XMCIB IB   BEN  VIN  VIN  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ PMOS diode gate to VIN: all PMOS mirrors off
XMCNB NB   BENB GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ NMOS diode gate to GND: NMOS tail off
XMCO  OUT  BENB GND  GND  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ OUT to GND: no floating inverter input, X high
.ends aw_pwm
