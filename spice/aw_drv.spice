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
*      timer, cleared at the end of an N window with no rise of SW (continuous conduction).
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
*   end-of-window pulse), then DNR a few ns later so that F is reset only after that pulse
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
XBD5P dx3 dnd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow pair: DNR a few ns after DND
XBD5N dx3 dnd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow pair
XBD6P dnr dx3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ DNR: resets F only after the end-of-window pulse has closed
XBD6N dnr dx3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ DNR
* F: SW rose in this N window. Set by NAND3(ev, DN, DND) low; reset while DNR is low
XBS1P sn ev VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBS2P sn DN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBS3P sn dnd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBS1N sn ev pk3 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
XBS2N pk3 DN pk4 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
XBS3N pk4 dnd GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
XBF1P f sn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ F = NAND(sn, fb)
XBF2P f fb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ F = NAND(sn, fb)
XBF1N f sn pk7 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ F = NAND(sn, fb)
XBF2N pk7 fb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ F = NAND(sn, fb)
XBG1P fb dnr VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB = NAND(DNR, F): DNR low resets F
XBG2P fb f VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB = NAND(DNR, F)
XBG1N fb dnr pk8 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB = NAND(DNR, F)
XBG2N pk8 f GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FB = NAND(DND, F)
* end of a window with no rise of SW: en = NAND3(dnb, DND, FB) low for about 30 ns after DN falls
XBE1P en dnb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBE2P en dnd VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBE3P en fb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XBE1N en dnb pk5 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
XBE2N pk5 dnd pk6 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
XBE3N pk6 fb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ NAND3 stack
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
XBTIP tn tmr VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tn low once tmr passes VIN/2
XBTIN tn tmr GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ tn low once tmr passes VIN/2
* PBM latch: pbm = NAND(tn, pbmb), pbmb = NAND(en, pbm). tn low sets it (idle), en low clears it.
*   two DC solutions while switching runs: a running bench sets PBM low by its own .ic;
*   from shutdown the charged idle timer sets it at the operating point
XBP1P pbm tn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pbm = NAND(tn, pbmb), weak
XBP2P pbm pbmb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pbm = NAND(tn, pbmb), weak
XBP1N pbm tn pk1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND stack
XBP2N pk1 pbmb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND stack
XBQ1P pbmb en VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbmb = NAND(en, pbm), strong
XBQ2P pbmb pbm VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pbmb = NAND(en, pbm), strong
XBQ1N pbmb en pk2 GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND stack
XBQ2N pk2 pbm GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND stack
* latch nodes: 0.2 pF each, so that a fast edge nearby (or a long simulator step across one)
*   cannot flip a state held only by minimum gates
XBCF f GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF on F
XBCG fb GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF on FB
XBCP pbm GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF on PBM
XBCQ pbmb GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF on PBMB
* ---- SW snubber: in discontinuous conduction (pre-bias mode, the first cycles of a wake) the
*   inductor rings with the switch node's junction capacitance once its current is zero:
*   about 11 MHz, 45 pF, Z0 = sqrt(4.7 uH / 45 pF) = 320 ohm, barely damped. An RC of Z0 and
*   the node's own capacitance damps it within a period or two; it costs C VIN^2 f = 0.6 mW
*   at 3.6 V (1.1 mW at 5.0 V) and no DC current.
XSNR SW snb sky130_fd_pr__res_generic_po w=2 l=13.3 $ 320 ohm: 6.65 squares of 48 ohm poly, 2 um wide for the 15 mA edge current
XSNC snb GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25 $ 45 pF, bottom plate on GND; over the switch array in layout
.ends aw_drv
