* aw_ls -- level shifters between the sequencer's VDDD domain and the VIN domain.
* Ports: BIAS_EN SW_EN CLK_VIN SS_DONE BEN BENB SWEN SWENB CLKH SSDONE VDDD VIN GND
*   BIAS_EN, SW_EN, CLK_VIN  in  VDDD logic (sky130_fd_sc_hd outputs, 0 to VDDD)
*   BEN/BENB, SWEN/SWENB, CLKH out VIN logic (0 to VIN), BEN follows BIAS_EN, SWEN follows SW_EN,
*                                CLKH follows CLK_VIN
*   SSDONE   in   VIN logic from aw_ss; SS_DONE out VDDD logic, same polarity (non-inverting)
* Targets (Aarwake architecture, "Blocks"; design review R6, R7): each up edge within 15 ns at
*   (ss, -40 C, vddd 1.6, VIN 5.0) and (ff, 85 C, vddd 1.95, VIN 2.7); CLKH duty near 50 %;
*   no static current with inputs at rails; SSDONE pull-down well under 1 uA at 5.0 V;
*   VIN = 0 with VDDD up reads SS_DONE low.  Later (not in this cut): outputs low without VDDD (R11).
* Up-shifter: VDDD-side thick inverters make in/inb; NMOS pull-downs; cross-coupled PMOS
*   pull-ups, each in series with a PMOS limiter whose gate is the same-side input, so the
*   side being pulled down has its pull-up starved: with its gate at VDDD the limiter is nearly
*   off at VIN 2.7; at VIN 5.0 it stays on and the L = 1 cross pair limits the current.
* Measured figures: doc/blocks.md, "aw_ls" (deck benches/blocks/ls.sp).
* All devices one finger: AD = AS = 0.29 W, PD = PS = 2 (W + 0.29).

* ---- one up-shifter: A (VDDD logic) -> Y (VIN logic, same polarity), YB its complement
.subckt aw_ls_up A Y YB VDDD VIN GND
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
.ends aw_ls_up

.subckt aw_ls BIAS_EN SW_EN CLK_VIN SS_DONE BEN BENB SWEN SWENB CLKH SSDONE VDDD VIN GND
XUB BIAS_EN BEN BENB VDDD VIN GND aw_ls_up $ bias enable up
XUS SW_EN SWEN SWENB VDDD VIN GND aw_ls_up $ switching enable up
XUC CLK_VIN CLKH clkhb VDDD VIN GND aw_ls_up $ clock up; clkhb unused, kept for equal loading of both sides
* ---- down path: SSDONE (VIN logic) -> two thick inverters on VDDD -> SS_DONE (same polarity)
XDP1 sd1 SSDONE VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate swings to VIN > VDDD: fully off when SSDONE is high
XDN1 sd1 SSDONE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first VDDD inverter
XDP2 SS_DONE sd1 VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second inverter restores the polarity, drives one hd input
XDN2 SS_DONE sd1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second VDDD inverter
XPD1 SSDONE VDDD pd1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-down: minimum W, maximum L
XPD2 pd1 VDDD pd2 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second in series
XPD3 pd2 VDDD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ third in series: two gave 0.57 uA at ff 85 C vddd 1.95; three for well under 1 uA
.ends aw_ls
