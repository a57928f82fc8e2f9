* ------------------------------------------------------------------------------------------
* aw_ls.spice: level shifters and VDDD-good detector
* ------------------------------------------------------------------------------------------
* All devices one finger: AD = AS = 0.29 W, PD = PS = 2 (W + 0.29); doc/design.md, aw_ls

* ---- one up-shifter: A (VDDD logic) -> Y (VIN logic, same polarity), YB its complement;
*   NV high (VDDD absent) forces Y low
.subckt aw_ls_up A Y YB NV VDDD VIN GND
XIP1 ab A VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thick VDDD inverter: input load about 5 fF on the hd cell
XIN1 ab A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick VDDD inverter
XIP2 ai ab VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the 20 um pull-down gate fast at vddd 1.6
XIN2 ai ab GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second VDDD inverter
XIP3 ab2 ai VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement for the other pull-down, same load as ai: symmetric edges
XIN3 ab2 ai GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ third VDDD inverter
XMN1 xb ai GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pull-down of xb; wide: only 1.6 V of gate drive at ss -40 C against up to 5 V on the PMOS
XMN2 x ab2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ pull-down of x, matched to XMN1
XML1 lb ai VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ limiter: starved while ai pulls xb down (gate at VDDD)
XMP1 xb x lb VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pull-up, L = 1 limits it at VIN 5.0
XML2 l ab2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ limiter of the other side
XMP2 x xb l VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pull-up, matched to XMP1
XOP1 Y xb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output buffer: Y = not xb, drives about 0.5 pF of block inputs
XON1 Y xb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output buffer
XOP2 YB x VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ complement buffer, same size: loads x as Y loads xb
XON2 YB x GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ complement buffer
XMF x NV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VDDD absent: x to GND, so xb high and Y low; W/L 2 of NMOS beats the W2 L1 PMOS pull-up 3:1
.ends aw_ls_up

.subckt aw_ls BIAS_EN SW_EN CLK_VIN SS_DONE BIAS_OK BEN BENB SWEN SWENB CLKH SSDONE BGOOD VDDD VIN GND
XUB BIAS_EN BEN BENB nv VDDD VIN GND aw_ls_up $ bias enable up
XUS SW_EN SWEN SWENB nv VDDD VIN GND aw_ls_up $ switching enable up
XUC CLK_VIN CLKH clkhb nv VDDD VIN GND aw_ls_up $ clock up; clkhb unused, kept for equal loading of both sides
* ---- VDDD-good detector, VIN side: nv high while VDDD is below about an NMOS threshold.
*   A weak pull-up of 32 x W0.42 L20 PMOS (gates at GND) against an NMOS on VDDD: current
*   only while VDDD is up, at most about 0.15 uA (-40 C, 5.0 V; 24 in series gave 0.196 uA
*   there); with VDDD at 0 V only leakage. A MIM from VIN lifts nv with VIN at power-up,
*   before the pull-up conducts; a weak helper latches nv high once it passes an NMOS threshold.
XVN nv VDDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VDDD up: nv to GND; L 1 for a small off leakage at 85 C
XVC VIN nv sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 $ about 40 fF against nv's 15 fF to GND: nv follows VIN up with VDDD at 0 V
XVIN nvb nv GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ skewed inverter: strong NMOS, trips near an NMOS threshold
XVIP nvb nv VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ skewed inverter: weak PMOS
XVH nv nvb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ helper: once nv passes the trip, nv to VIN in about 0.1 us (the chain alone, by estimate, tens of us through its own channel capacitance); weak: XVN takes nv back below 2 mV when VDDD returns (tt, ss_cold, ff_hot; VIN 2.7 and 5.0 V)
XVW1 nw1 GND VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 1 of 32
XVW2 nw2 GND nw1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 2 of 32
XVW3 nw3 GND nw2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 3 of 32
XVW4 nw4 GND nw3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 4 of 32
XVW5 nw5 GND nw4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 5 of 32
XVW6 nw6 GND nw5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 6 of 32
XVW7 nw7 GND nw6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 7 of 32
XVW8 nw8 GND nw7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 8 of 32
XVW9 nw9 GND nw8 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 9 of 32
XVW10 nw10 GND nw9 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 10 of 32
XVW11 nw11 GND nw10 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 11 of 32
XVW12 nw12 GND nw11 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 12 of 32
XVW13 nw13 GND nw12 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 13 of 32
XVW14 nw14 GND nw13 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 14 of 32
XVW15 nw15 GND nw14 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 15 of 32
XVW16 nw16 GND nw15 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 16 of 32
XVW17 nw17 GND nw16 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 17 of 32
XVW18 nw18 GND nw17 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 18 of 32
XVW19 nw19 GND nw18 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 19 of 32
XVW20 nw20 GND nw19 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 20 of 32
XVW21 nw21 GND nw20 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 21 of 32
XVW22 nw22 GND nw21 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 22 of 32
XVW23 nw23 GND nw22 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 23 of 32
XVW24 nw24 GND nw23 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 24 of 32
XVW25 nw25 GND nw24 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 25 of 32
XVW26 nw26 GND nw25 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 26 of 32
XVW27 nw27 GND nw26 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 27 of 32
XVW28 nw28 GND nw27 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 28 of 32
XVW29 nw29 GND nw28 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 29 of 32
XVW30 nw30 GND nw29 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 30 of 32
XVW31 nw31 GND nw30 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 31 of 32
XVW32 nv GND nw31 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up 32 of 32
* ---- down path: SSDONE (VIN logic) -> two thick inverters on VDDD -> SS_DONE (same polarity)
XDP1 sd1 SSDONE VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate swings to VIN > VDDD: fully off when SSDONE is high
XDN1 sd1 SSDONE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first VDDD inverter
XDP2 SS_DONE sd1 VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second inverter restores the polarity, drives one hd input
XDN2 SS_DONE sd1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second VDDD inverter
XPD1 SSDONE VDDD pd1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down: minimum W, maximum L
XPD2 pd1 VDDD pd2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second in series
XPD3 pd2 VDDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ third in series: two gave 0.57 uA at ff 85 C vddd 1.95; three for well under 1 uA
* ---- down path: BGOOD (VIN logic) -> two thick inverters on VDDD -> BIAS_OK, as SSDONE's
XBP1 bo1 BGOOD VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate swings to VIN > VDDD: fully off when BGOOD is high
XBN1 bo1 BGOOD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first VDDD inverter
XBP2 BIAS_OK bo1 VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second inverter restores the polarity, drives one hd input
XBN2 BIAS_OK bo1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second VDDD inverter
XBD1 BGOOD VDDD bd1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down for VIN absent, as SSDONE's: minimum W, maximum L
XBD2 bd1 VDDD bd2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second in series
XBD3 bd2 VDDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ third in series: under 1 uA at ff 85 C vddd 1.95
.ends aw_ls
