* ------------------------------------------------------------------------------------------
* aw_ramp.spice: ramp, valley buffer and blanking one-shot
* ------------------------------------------------------------------------------------------
* doc/design.md, aw_ramp
.subckt aw_ramp CLKH RAMP BLANK VALLEY VREF IB BEN BENB VIN GND
* ---- bias: aw_bias sinks 10 uA from the PMOS diode
XMPB   IBG   IBG   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
+ $ PMOS diode, 10 uA, Vov about 0.25 V; its gate IBG feeds every mirror
XRCB   IBG   IB    GND  sky130_fd_pr__res_high_po_0p35 l=27.5
+ $ 30 kohm under the diode: IB sits 0.3 V below IBG, the gate of the two cascodes below
* ---- ramp: fixed current into the MIM ramp cap, reset across the cap during BLANK
XMPR   RS    IBG   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ ramp current 5 uA (1:2 of the diode)
XMPRC  RAMP  IB    RS    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=4.58 ps=4.58 m=1
+ $ cascode: holds XMPR's Vsd near 0.4 V, so the ramp current no longer rises with VIN (uncascoded, the slope moved 25 % from 2.7 to 5.0 V); W/L 16 for a small Vov, small W for little charge on RAMP at the reset
XCR    RAMP  VALLEY sky130_fd_pr__cap_mim_m3_1 w=24 l=25 m=3
+ $ 3 x 1.24 pF = 3.7 pF: the cascoded mirror gives about 4.9 uA at the ramp node, 1.32 V/us at tt; bottom plate on low-impedance VALLEY
XMRS   RAMP  BLANK VALLEY GND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ reset switch: about 1 kohm at Vgs 2 V, tau 4 ns << 100 ns BLANK
XMRD1  RAMP  BB    RAMP  GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ dummy, half size, driven by BLANK inverted: cancels the edge charge into RAMP
XMRD2  VALLEY BB    VALLEY GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ dummy, half size: cancels the edge charge into VALLEY
XCV    VALLEY GND   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
+ $ 1.9 pF decoupling: what charge is left from the switch edges moves VALLEY a few mV only
* ---- valley buffer: VALLEY = VREF * (R_top + R_bot) / R_bot = 0.6 * 7/6 = 0.7 V
XMPT   TV    IBG   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
+ $ stage-1 tail 3.75 uA (3:8): 2.5 uA left a 30 pF preset 16 mV out at 2 us; sets gm1, so the loop's plateau gm1*Rz*6/7 near 1
XMV1   DV    FBV   TV    TV    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ inverting input (divider tap); W/L 0.8: strong inversion, gm about 10 uS, so a 1 pF Cc suffices
XMV2   S1    VREF  TV    TV    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ non-inverting input VREF, matched to XMV1
XMVL1  DV    DV    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ stage-1 mirror diode
XMVL2  S1    DV    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ stage-1 mirror output
XMVO   VALLEY S1    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
+ $ output sink: 5 uA ramp + 12.5 uA load; gm about 0.25 mS
XMVP   VALLEY IBG   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
+ $ output PMOS load 15 uA: with the ramp current 20 uA of source drive (sized for a 30 pF preset; the real preset takes about 2 uA, the rest recovers the BLANK-edge charge)
XRZ    S1    SZ    GND  sky130_fd_pr__res_high_po_0p35 l=115
+ $ nulling resistor 125 kohm: 1/gm2 + CL/(gm2*Cc) for 30 pF; with the real 2 to 6 pF the zero sits below crossover and |T| runs flat near 1 up to the output pole: phase margin >= 105 deg (ramp_load.sp)
XCC    SZ    VALLEY sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
+ $ Miller cap 1.0 pF: GBW below the output pole with 30 pF, far below it with the real load; small, so little charge to recover after slewing
XRB1   FBV   RB1   GND  sky130_fd_pr__res_high_po_0p35 l=200
+ $ bottom leg unit, 218 kohm; six equal units against one: ratio, not value, sets 0.7 V
XRB2   RB1   RB2   GND  sky130_fd_pr__res_high_po_0p35 l=200
+ $ bottom leg unit, 218 kohm; six equal units against one: ratio, not value, sets 0.7 V
XRB3   RB2   RB3   GND  sky130_fd_pr__res_high_po_0p35 l=200
+ $ bottom leg unit, 218 kohm; six equal units against one: ratio, not value, sets 0.7 V
XRB4   RB3   RB4   GND  sky130_fd_pr__res_high_po_0p35 l=200
+ $ bottom leg unit, 218 kohm; six equal units against one: ratio, not value, sets 0.7 V
XRB5   RB4   RB5   GND  sky130_fd_pr__res_high_po_0p35 l=200
+ $ bottom leg unit, 218 kohm; six equal units against one: ratio, not value, sets 0.7 V
XRB6   RB5   GND   GND  sky130_fd_pr__res_high_po_0p35 l=200
+ $ bottom leg unit, 218 kohm; six equal units against one: ratio, not value, sets 0.7 V
XRT1   VALLEY FBV   GND  sky130_fd_pr__res_high_po_0p35 l=200
+ $ top leg unit, 218 kohm; divider takes 0.46 uA
* ---- blanking one-shot: BLANK = CLKH and not(D > VREF); D ramps from 0 while CLKH is high
XMCI1P CLKB  CLKH  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ clock inverter
XMCI1N CLKB  CLKH  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ clock inverter
XMPD   PD    IBG   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ timing current 5 uA (1:2)
XMPDS  D     BBC   PD    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=4.58 ps=4.58 m=1
+ $ switch and cascode at once: its gate goes to IB (not 0 V) while BLANK is high, so it holds XMPD's Vsd near 0.4 V and BLANK no longer shortens as VIN rises (uncascoded: 132 ns at 2.7 V, 106 ns at 5.0 V, ss -40 C); off, its gate at VIN
XMBCP  BBC   BLANK VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ BBC to VIN while BLANK is low: timing current off
XMBCN  BBC   BLANK IB    GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ BBC to IB while BLANK is high: the switch becomes a cascode; small, so little charge reaches IB
XCD    D     GND   sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
+ $ timing cap 0.83 pF: 0.83 pF * 0.6 V / 4.9 uA = 102 ns, plus about 15 ns of comparator and gates: BLANK about 120 ns at tt, 105 ns at ff, so the highest duty stays under 90 % with mismatch (dtdrv.sp)
XMND   D     CLKB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ holds D at 0 while CLKH is low
XMPT2  TC    IBG   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ comparator tail 1.25 uA (1:8): current budget
XMC1   DC    D     TC    TC    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ comparator input D; 8 um2 (W 2 L 1 first, where one mismatch sample in 28 reached 90.1 % duty at ff_cold): its offset is a share of BLANK's spread, and so of the duty limit's; slower by about 5 ns
XMC2   S2    VREF  TC    TC    sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ comparator input VREF, matched to XMC1
XMCL1  DC    DC    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ comparator mirror diode; 4 um2 for matching (W 1 L 1 first)
XMCL2  S2    DC    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ comparator mirror output: S2 high once D > VREF
XMC3   S3    S2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ second stage: S2 only swings to about 1.8 V, so it drives an NMOS, not an inverter
XMC3P  S3    IBG   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ second-stage load 1.25 uA (1:8); flows only while D > VREF
XMI2P  S4    S3    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ buffer inverter
XMI2N  S4    S3    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ buffer inverter
XMI3P  TRB   S4    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ buffer inverter: TRB low once D > VREF
XMI3N  TRB   S4    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ buffer inverter
XMA1P  BB    CLKH  VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2(CLKH, TRB) = BLANK inverted
XMA2P  BB    TRB   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 parallel PMOS
XMA1N  BB    CLKH  NA    GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 series NMOS
XMA2N  NA    TRB   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ NAND2 series NMOS
XMB1P  BLANK BB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ NAND2(BB, BEN) = BLANK; drives the reset switch and aw_dt
XMB2P  BLANK BEN   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ BEN low forces BLANK high
XMB1N  BLANK BB    NB2   GND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ NAND2 series NMOS
XMB2N  NB2   BEN   GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ NAND2 series NMOS
* ---- BEN low: no static current, VALLEY and RAMP to 0
XMCIB  IBG   BEN   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ PMOS diode gate to VIN: every PMOS mirror off
XMCIC  IB    BEN   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ cascode gates to VIN too: no node left floating
XMCS1  S1    BENB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ output-stage gate to 0
XMCV   VALLEY BENB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ VALLEY to 0 (RAMP follows through the reset switch)
XMCS3  S3    BENB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ S3 to 0: no floating inverter input
.ends aw_ramp
