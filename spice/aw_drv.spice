* ------------------------------------------------------------------------------------------
* aw_drv.spice: tapered gate drivers and power switches
* ------------------------------------------------------------------------------------------

.subckt aw_drv DP DN SW GP GN VIN GND
* ---- power switches, L = 0.5 um (minimum, lowest Rdson per gate charge)
*      20 um fingers, nf 50: AD = AS = 0.29 W, PD = 25 x 1.16, PS = 24 x 1.16 + 2 x 20.58
XMP SW GP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 m=29 ad=290 as=290 pd=29 ps=69 $ 29 mm: 0.35 ohm at ss_hot 2.7 V (<= 0.5 target, R5 sizing)
XMN SW GN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 m=10 ad=290 as=290 pd=29 ps=69 $ 10 mm: 0.32 ohm at ss_hot 2.7 V (<= 0.4 target)

* ---- GP chain: DP -> p1 -> p2 -> p3 -> p4 -> GP (5 stages, x4 taper, unit n 4 um / p 8 um)
XP1P p1 DP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit stage: small load on aw_dt
XP1N p1 DP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit stage, p/n 2:1 for mobility
XP2P p2 p1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ x4
XP2N p2 p1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ x4
XP3P p3 p2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 nf=8 ad=37 as=37 pd=40 ps=70 $ x16
XP3N p3 p2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 nf=4 ad=18.6 as=18.6 pd=20 ps=50 $ x16
XP4P p4 p3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=512 l=0.5 nf=32 ad=149 as=149 pd=19 ps=52 $ x64
XP4N p4 p3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 nf=16 ad=74 as=74 pd=10 ps=43 $ x64
XP5P GP p4 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2048 l=0.5 nf=128 ad=594 as=594 pd=75 ps=106 $ x256: pulls GP up, turns MP off fast (about 60 pF gate)
XP5N GP p4 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=512 l=0.5 nf=32 ad=149 as=149 pd=19 ps=52 $ x128 only: MP turns on slower than off (break-before-make help, lower SW dV/dt)

* ---- GN chain: DN, PBMB -> n1 (NAND2) -> n2 -> n3 -> GN (4 stages, x4 taper, unit n 4 um / p 8 um)
XN1P n1 DN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NAND2(DN, PBMB), unit size: small load on aw_dt
XN1Q n1 pbmb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NAND2: PBMB low (pre-bias mode) holds n1 high, MN off
XN1N n1 DN n1s GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NAND2 series NMOS, 2x for the stack
XN1M n1s pbmb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NAND2 series NMOS
XN2P n2 n1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ x4
XN2N n2 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ x4
XN3P n3 n2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 nf=8 ad=37 as=37 pd=40 ps=70 $ x16
XN3N n3 n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 nf=4 ad=18.6 as=18.6 pd=20 ps=50 $ x16
XN4P GN n3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=256 l=0.5 nf=16 ad=74 as=74 pd=10 ps=43 $ x32 only: MN turns on slower than off (about 20 pF gate)
XN4N GN n3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=512 l=0.5 nf=32 ad=149 as=149 pd=19 ps=52 $ x128: turns MN off fast and holds GN low against SW dV/dt through Cgd

* ---- pre-bias mode (doc/design.md, "aw_drv"): PBM high holds MN off. Set by the idle
*      timer, cleared at the end of an N window, opened by a P pulse, with no rise of SW.
* SW sense: pass NMOS (gate VIN: swl <= VIN - Vt, no gate overstress downstream)
XBSP swl VIN SW GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass: swl follows SW from -0.8 V to VIN - Vt
XBMD dcmn swl dms GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SW high: pulls dcmn low (trip near Vt, 0.6 to 0.9 V)
XBMDS dms DN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only in the N window (no current while MP is on)
XBLD dcmn GND VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak load, about 1 uA: current only while SW is high in an N window
XBRD dcmn DN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dcmn high between N windows
XBEVP ev dcmn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ev = SW high
XBEVN ev dcmn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ ev = SW high
* DN delayed by about 30 ns (blanking after SW falls, and the end-of-window pulse), its RC edge
*   squared by three inverters (logic fed by a slow edge saw overlapping thresholds: a false
*   end-of-window pulse); dx3, DND inverted, opens F's reset only once that pulse has closed
XBDIP dnb DN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DN inverted
XBDIN dnb DN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ DN inverted
XBRDL dnb dr GND sky130_fd_pr__res_high_po_0p35 l=100 $ 100 k into about 0.3 pF: 30 ns
XBCDL dr GND sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF
XBD2P dx1 dr VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the RC edge
XBD2N dx1 dr GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ squares the RC edge
XBD3P dx2 dx1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the RC edge
XBD3N dx2 dx1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ squares the RC edge
XBD4P dnd dx2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ DND = DN delayed 30 ns, sharp edges
XBD4N dnd dx2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ DND = DN delayed 30 ns, sharp edges
XBD5P dx3 dnd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dx3 = DND inverted: high once the end-of-window pulse has closed
XBD5N dx3 dnd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ dx3 = DND inverted
* window flag's set: sn = NAND3(ev, DN, DND) low while SW is high after the blanking
XBS1P sn ev VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBS2P sn DN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBS3P sn dnd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBS1N sn ev pk3 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
XBS2N pk3 DN pk4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
XBS3N pk4 dnd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
* ---- mode state on capacitors
* F and PBM each sit on 1 pF, written by 4 um switches and refreshed by a weak keeper. The
*   keeper moves its node by at most 0.3 V in a 20 ns simulator step, far short of the
*   readout's threshold, so each step has one solution and the state changes only through a
*   switch an input has turned on. A regenerative latch of any strength offers its other
*   state as a second solution of every long step.
* F's reset, rst = DP and not DND: a P pulse opens a new window once the end-of-window pulse
*   of the window before has closed. Idling and the wait for the first pulse never reset F.
XBRS1P rstb DP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND(DP, dx3)
XBRS2P rstb dx3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND(DP, dx3)
XBRS1N rstb DP pk9 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND stack
XBRS2N pk9 dx3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND stack
XBRIP rst rstb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rst: drives the 4 um reset switch
XBRIN rst rstb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rst
* F high: this window cannot clear the mode (SW rose after the blanking, or no P pulse has
*   opened it since switching idled)
XBFS f sn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ set: sn low (SW high in the window), 1 pF in under 10 ns
XBFI f tn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ set while idle (tn low), a level held by the sequence
XBFR f rst GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset: rst high, 1 pF in under 10 ns at 2.7 V
XBCF f GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: the state
XBFOP fb f VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ readout fb = not F
XBFON fb f GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ readout
XBFKP f fb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, 1 to 6 uA: holds F against leakage only
XBFKN f fb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, 2 to 20 uA: 0.3 V in 20 ns at most
* end of a window with no rise of SW: en = NAND3(dnb, DND, FB) low for about 30 ns after DN falls
XBE1P en dnb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3: dnb low holds en high through the window
XBE2P en dnd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3
XBE3P en fb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND3: fb low (F set) holds en high
XBE1N en dnb pk5 GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three
XBE2N pk5 dnd pk6 GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 stack
XBE3N pk6 fb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND3 stack
XBENP enb en VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enb drives the 4 um clear switch
XBENN enb en GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enb
* idle timer: DP and DN both low charges tmr by a weak PMOS into 0.58 pF (VIN/2 after 0.13 to 0.45 us)
XBIP1 idp DP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2(DP, DN) series PMOS
XBIP2 idle DN idp VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2 series PMOS
XBIN1 idle DP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ NOR2
XBIN2 idle DN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ NOR2
XBBP busy idle VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ busy = DP or DN
XBBN busy idle GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ busy = DP or DN
XBTP tmr busy VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak charge while idle: tmr reaches VIN/2 after 0.1 to 0.5 us, far above the 5 to 25 ns dead times
XBTN tmr busy GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties tmr at once while switching
XBCT tmr GND sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF timing cap
XBTIP tn tmr VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tn low once tmr passes VIN/2; drives two 4 um set switches
XBTIN tn tmr GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tn
* PBM high: pre-bias mode, MN held off. Set and held set while idle (tn low), cleared by en low
*   at the end of a window that F lets count. With switching running and neither input active
*   both states are kept: a running bench sets PBM low by its own .ic; from shutdown the charged
*   idle timer sets PBM and F at the operating point.
XBPS pbm tn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ set: tn low, 1 pF in under 10 ns
XBPR pbm enb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clear: enb high for 30 ns, 1 pF in under 10 ns at 2.7 V
XBCP pbm GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: the state
XBPOP pbmb pbm VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ readout pbmb = not PBM, into the GN NAND's 8 um gates
XBPON pbmb pbm GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ readout
XBPKP pbm pbmb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, 1 to 6 uA: holds PBM against leakage only
XBPKN pbm pbmb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, 2 to 20 uA: 0.3 V in 20 ns at most
* ---- SW snubber: in discontinuous conduction (pre-bias mode, the first cycles of a wake) the
*   inductor rings with the switch node's junction capacitance once its current is zero:
*   about 11 MHz, 45 pF, Z0 = sqrt(4.7 uH / 45 pF) = 320 ohm, barely damped. An RC of Z0 and
*   the node's own capacitance damps it within a period or two; it costs C VIN^2 f = 0.6 mW
*   at 3.6 V (1.1 mW at 5.0 V) and no DC current.
XSNR SW snb sky130_fd_pr__res_generic_po w=2 l=13.3 $ 320 ohm: 6.65 squares of 48 ohm poly, 2 um wide for the 15 mA edge current
XSNC snb GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25 $ 45 pF, bottom plate on GND; over the switch array in layout
.ends aw_drv
