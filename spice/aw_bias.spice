* ------------------------------------------------------------------------------------------
* aw_bias.spice: bias mirror and bias-good comparator
* ------------------------------------------------------------------------------------------
* All devices one finger: AD = AS = 0.29 W, PD = PS = 2 (W + 0.29); doc/design.md, aw_bias

.subckt aw_bias IBIAS BEN BENB VREF IB_EA IB_PWM IB_RAMP IB_SS IB_PROT IB_DT IB_PRE BGOOD VIN GND
XSW IBIAS BEN ng GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, BEN low opens the diode's feed; small drop at 10 uA
XCL ng BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps the mirror gate to GND with BEN low
XPD IBIAS BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ D4: takes the source's 10 uA to GND with BEN low, pin at tens of mV, not at the source's compliance; nothing from VIN
* diode: 4 units
XD1 ng ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode unit 1 of 4
XD2 ng ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode unit 2 of 4
XD3 ng ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode unit 3 of 4
XD4 ng ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode unit 4 of 4
* IB_EA: 4 units, 10 uA
XE1 IB_EA ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ EA unit 1 of 4
XE2 IB_EA ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ EA unit 2 of 4
XE3 IB_EA ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ EA unit 3 of 4
XE4 IB_EA ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ EA unit 4 of 4
* IB_PWM: 4 units, 10 uA
XP1 IB_PWM ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PWM unit 1 of 4
XP2 IB_PWM ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PWM unit 2 of 4
XP3 IB_PWM ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PWM unit 3 of 4
XP4 IB_PWM ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PWM unit 4 of 4
* IB_RAMP: 4 units, 10 uA
XR1 IB_RAMP ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ramp unit 1 of 4
XR2 IB_RAMP ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ramp unit 2 of 4
XR3 IB_RAMP ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ramp unit 3 of 4
XR4 IB_RAMP ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ramp unit 4 of 4
* IB_SS: 1 unit, 2.5 uA
XS1 IB_SS ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ soft-start unit, 2.5 uA
* IB_PROT: 1 unit, 2.5 uA (aw_prot's clock-loss timer)
XT1 IB_PROT ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock-loss timer unit, 2.5 uA
* IB_DT: 1 unit, 2.5 uA (aw_dt's timed delay)
XDT1 IB_DT ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dead-time unit, 2.5 uA
* IB_PRE: 1 unit, 2.5 uA (aw_pre's loop preset)
XPR1 IB_PRE ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ loop preset unit, 2.5 uA
* ---- bias good (design review R10): a quarter of IBIAS into 400 kohm against VREF, so good
*   above 6 uA (0.6 V / 400 kohm x 4); res_high_po's +-15 % moves it 5.2 to 7.1 uA, well
*   between the 3 uA and 10 uA of the review's runs. With no IBIAS at all the comparator has
*   no bias either: its output stage then sits in series with a unit gated by ng (off with no
*   current), and a weak pull-up holds BGOOD low.
XG1 pbg ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit, 2.5 uA into the PMOS diode
XGD1 pbg pbg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode unit 1 of 2; L 8: within 4 % from Vsd 0.6 V to VIN (W2 L2 gave twice the current at 3.3 V)
XGD2 pbg pbg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode unit 2 of 2
XGR1 vr pbg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IBIAS/4 into the resistor, unit 1 of 2
XGR2 vr pbg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 2 of 2
XGRR vr GND GND sky130_fd_pr__res_high_po_0p35 l=400 $ 400 kohm: 1.0 V at 10 uA, VREF at 6 uA
XGT gt pbg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator tail 1.25 uA, one unit
XGC1 gd vr gt gt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input vr; 8 um2, offset a few mV of the 0.4 V of overdrive at 10 uA
XGC2 gs2 VREF gt gt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input VREF, matched to XGC1
XGL1 gd gd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XGL2 gs2 gd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output: gs2 high once vr > VREF
XGS gs3 gs2 gsm GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage: gs2 swings to about 1.5 V only, so it drives an NMOS
XGU gsm ng GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit in series: sinks up to 2.5 uA with IBIAS, nothing without it
XGP gs3 pbg VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage load 1.25 uA, one unit: half the series unit's current
* weak pull-up of gs3 without bias: 8 x W0.42 L20 (gates at GND): 0.12 uA at ss_cold 2.7 V, 0.48 uA at ff_hot 5.0 V
XGW1 gs3 GND gw1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 1 of 8
XGW2 gw1 GND gw2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 of 8
XGW3 gw2 GND gw3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 of 8
XGW4 gw3 GND gw4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4 of 8
XGW5 gw4 GND gw5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 5 of 8
XGW6 gw5 GND gw6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 6 of 8
XGW7 gw6 GND gw7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 7 of 8
XGW8 gw7 GND VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 of 8
XGIP BGOOD gs3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BGOOD = not gs3; drives aw_prot and aw_ls's down path
XGIN BGOOD gs3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BGOOD
* BEN low: every node of the comparator at a rail, no static path, BGOOD low
XGC3 pbg BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS diode gate to VIN: mirrors off, vr to 0 through the resistor
XGC4 gs2 BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gs2 to 0
XGC5 gs3 BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gs3 to VIN at once: BGOOD low, the weak pull-up carries nothing
.ends aw_bias
