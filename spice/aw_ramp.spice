* aw_ramp -- ramp generator, valley reference and blanking one-shot of the Aarwake buck
*   (SKY130 g5v0d10v5, VIN domain)
*
* Ports: CLKH RAMP BLANK VALLEY VREF IB BEN BENB VIN GND
*   CLKH    1 MHz 50 % clock, 0 to VIN (from aw_ls)
*   RAMP    sawtooth 0.7 -> 1.9 V: reset to VALLEY during BLANK, then 1.333 V/us
*   BLANK   one-shot, about 100 ns high on each CLKH rising edge (high with BEN low)
*   VALLEY  0.7 V = VREF * 7/6, buffered; also presets the EA output while SWEN is low
*   VREF    0.6 V bench reference (drives one PMOS gate here: no DC current)
*   IB      gate=drain of this block's PMOS diode; aw_bias sinks 10 uA from it
*   BEN/BENB  bias enable pair (BEN low: no static current, RAMP = VALLEY = 0, BLANK high)
* How it works:
*   - Ramp current: a FIXED 5 uA PMOS mirror from IB (not VREF over a resistor, per the
*     second review of the plan, case C2; the architecture's "Blocks" row still names VREF over
*     a resistor, see README "Changes to the plan") into a 4.0 pF
*     cap_mim_m3_1 whose bottom plate sits on VALLEY, so the
*     reset switch shorts the cap across itself: the reset charge never leaves the cap
*     and VALLEY only ever sees the constant 5 uA ramp current (plus switch injection).
*   - VALLEY: two-stage op-amp (PMOS pair at 0.6 V, NMOS common-source output sinking
*     the 5 uA ramp current and a 15 uA PMOS load), gain 7/6 set by a ratio of
*     equal res_high_po units (1 over 6), Miller Cc with a nulling resistor.
*   - BLANK: CLKH rising starts a 5 uA charge of a 0.91 pF MIM from 0 V (current on only
*     while BLANK is high, the cap held at 0 while CLKH is low); a PMOS-pair
*     comparator against VREF ends the pulse: width = C*VREF/I + comparator delay,
*     independent of VIN and of device thresholds (an inverter chain, by estimate only, would spread
*     about 3:1 over 2.7 to 5.0 V and the corners).
* Targets (Aarwake architecture, "Blocks", aw_ramp): valley 0.7 V +-50 mV, 1.333 V/us, BLANK 80 to 150 ns at every
*   corner, VALLEY settles 30 pF within 10 mV in 2 us, <= 40 uA at tt.
* Measured (ngspice-45, benches/blocks/ramp_<corner>.sp; ss decks with res and cap high,
*   ff with res and cap low, as the project's corners):
*   figure                         tt 3.6V 27C  ss 2.7V -40C  ss 2.7V 85C  ff 5.0V 85C
*   BLANK width (ns)               111.9        132.0         130.2        89.2
*   ramp slope (V/us)              1.320        1.139         1.146        1.558
*   ramp peak (V)                  1.872        1.691         1.701        2.118
*   VALLEY (V)                     0.698        0.699         0.698        0.697
*   RAMP - VALLEY at BLANK end (mV) 3.1         4.4           6.7          2.5
*   VALLEY pk-pk, edge spikes (mV) 14.4         8.3           9.8          27.3
*   30 pF preset, error 2 us after BEN (mV) 7.5  17.1         19.2         -0.2
*   VIN current, IB included (uA)  39.8         37.9          38.0         49.8
*   BEN low: VIN current (nA)      0.39         0.18          0.45         2.4
*   (slope spread: cap_mim +-11.5 % plus about +-4 % from the ramp mirror's Vds with VIN)
*
.subckt aw_ramp CLKH RAMP BLANK VALLEY VREF IB BEN BENB VIN GND
* ---- bias: aw_bias sinks 10 uA from the PMOS diode
XMPB   IB    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1
+ $ PMOS diode, 10 uA, Vov about 0.25 V
* ---- ramp: fixed current into the MIM ramp cap, reset across the cap during BLANK
XMPR   RAMP  IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ ramp current 5 uA (1:2 of the diode); Vsd >= 0.8 V at 1.9 V peak, VIN 2.7 V
XCR    RAMP  VALLEY sky130_fd_pr__cap_mim_m3_1 w=26 l=25 m=3
+ $ 3 x 1.34 pF = 4.0 pF: the mirror gives about 5.3 uA at the ramp node, 1.33 V/us; bottom plate on low-impedance VALLEY
XMRS   RAMP  BLANK VALLEY GND   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ reset switch: about 1 kohm at Vgs 2 V, tau 4 ns << 100 ns BLANK
XMRD1  RAMP  BB    RAMP  GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ dummy, half size, driven by BLANK inverted: cancels the edge charge into RAMP
XMRD2  VALLEY BB    VALLEY GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ dummy, half size: cancels the edge charge into VALLEY
XCV    VALLEY GND   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
+ $ 1.9 pF decoupling: what charge is left from the switch edges moves VALLEY a few mV only
* ---- valley buffer: VALLEY = VREF * (R_top + R_bot) / R_bot = 0.6 * 7/6 = 0.7 V
XMPT   TV    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
+ $ stage-1 tail 3.75 uA (3:8): 2.5 uA left the 30 pF preset 16 mV out at 2 us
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
XMVP   VALLEY IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1
+ $ output PMOS load 15 uA: with the ramp current 20 uA of source drive for the 30 pF preset
XRZ    S1    SZ    GND  sky130_fd_pr__res_high_po_0p35 l=115
+ $ nulling resistor 125 kohm: 1/gm2 + CL/(gm2*Cc) for 30 pF, the LHP zero lands on the output pole
XCC    SZ    VALLEY sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
+ $ Miller cap 1.0 pF: GBW below the output pole with 30 pF; small, so little charge to recover after slewing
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
XMPD   PD    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
+ $ timing current 5 uA (1:2)
XMPDS  D     BB    PD    VIN   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
+ $ switch: charge only while BLANK is high (BB low), so the 5 uA flows about 100 ns a period
XCD    D     GND   sky130_fd_pr__cap_mim_m3_1 w=21 l=21 m=1
+ $ timing cap 0.91 pF: 0.91 pF * 0.6 V / 5.3 uA = 103 ns, plus about 7 ns of comparator and gates
XMND   D     CLKB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ holds D at 0 while CLKH is low
XMPT2  TC    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ comparator tail 1.25 uA (1:8): current budget
XMC1   DC    D     TC    TC    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ comparator input D
XMC2   S2    VREF  TC    TC    sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ comparator input VREF
XMCL1  DC    DC    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ comparator mirror diode
XMCL2  S2    DC    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ comparator mirror output: S2 high once D > VREF
XMC3   S3    S2    GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ second stage: S2 only swings to about 1.8 V, so it drives an NMOS, not an inverter
XMC3P  S3    IB    VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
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
XMCIB  IB    BEN   VIN   VIN   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ PMOS diode gate to VIN: every PMOS mirror off
XMCS1  S1    BENB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ output-stage gate to 0
XMCV   VALLEY BENB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
+ $ VALLEY to 0 (RAMP follows through the reset switch)
XMCS3  S3    BENB  GND   GND   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
+ $ S3 to 0: no floating inverter input
.ends aw_ramp
