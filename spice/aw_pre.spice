* ------------------------------------------------------------------------------------------
* aw_pre.spice: loop preset for a start into a charged output
* ------------------------------------------------------------------------------------------
* Active between BEN and SWEN (PRE). It sets the loop's state for the output as it stands,
*   so switching starts in forced PWM with no step: SS where aw_ea balances, C1's far plate
*   N1 at FB, and VC (through aw_ea's preset switches, from VP) at the duty that gives VOUT.
*   BGOOD waits for the duty servo, so the sequencer's count starts once it is near lock.

.subckt aw_pre PWM BLANK FB N1 SS VREF VP BGOODI BGOOD IB BEN BENB SWEN SWENB VIN GND
* ---- enable: PRE = BEN and SWENB
XPN1 preb BEN pn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2
XPN2 pn1 SWENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack
XPP1 preb BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2
XPP2 preb SWENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2
XPIP pre preb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PRE
XPIN pre preb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ PRE
* ---- bias: aw_bias sinks 2.5 uA from IB, 1.25 uA a unit of W2 L8
XBD1 IB IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode, unit 1 of 2; L 8 for the mirrors' output resistance
XBD2 IB IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS diode, unit 2 of 2
XBDC IB BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BEN low: diode gate to VIN, every mirror off
* ---- SS tracker: a copy of aw_ea's input pair at half its tail drives SS until the copy
*   balances, so SS + VREF against FB is where aw_ea itself balances (its soft minimum
*   puts that up to 0.15 V over FB near VREF); with FB at or over VREF, SS runs up to 1.3
*   to 1.7 V
XTSW tsw preb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, on during PRE
XTT ttl IB tsw VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 15 uA: 100 pF of SS to 0.75 V in 5 us
XTS SS SS ttl ttl sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ SS side, aw_ea's W200 L1 at half the current: its density and soft minimum; own well
XTR SS VREF ttl ttl sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ VREF side, with XTS on one drain as in aw_ea
XTF tm FB ttl ttl sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ FB side
XTM1 tm tm GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror diode, W 40: Vdsat under 0.1 V
XTM2 SS tm GND GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirror output: sinks the FB side's current, so SS follows FB down to about 50 mV
XTMC tm preb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PRE low: mirror gate to GND, SS free
* ---- N1 follower: holds C1's far plate at FB while VC moves, so C1 takes VC - FB and R2
*   carries nothing into FB
XNSW nsw preb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
XNT ntl IB nsw VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 5 uA: C1's 3 uA at 0.2 V/us
XNF nm FB ntl ntl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ input FB; own well
XNN N1 N1 ntl ntl sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output side, gate on N1: a unity follower
XNM1 nm nm GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror diode, W 20: Vdsat under 0.1 V
XNM2 N1 nm GND GND sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror output: N1 follows FB down to about 50 mV
XNMC nm preb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PRE low: mirror gate to GND, N1 free
* ---- duty servo: P = PWM and not BLANK (aw_dt's high-side request) from VIN into a 2:1
*   divider, the ratio of aw_comp's R1 and Rb, filtered by two poles near 250 kHz and
*   integrated against FB; its output VP drives VC through aw_ea's preset switches.
*   P's average over 3 equals FB exactly when the duty gives VOUT.
XBLP blankb BLANK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BLANK inverted
XBLN blankb BLANK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ BLANK inverted
XG1P gq PWM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3(PWM, not BLANK, PRE)
XG2P gq blankb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XG3P gq pre VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3
XG1N gq PWM gn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 stack
XG2N gn1 blankb gn2 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 stack
XG3N gn2 pre GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND3 stack
XGIP pq gq VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P: drives the 240 k divider to VIN
XGIN pq gq GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P
XRP1 pq ra GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ divider top, unit 1 of 2 (80 k units as aw_comp's)
XRP2 ra xa GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ divider top, unit 2 of 2
XRQ1 xa GND GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ divider bottom: xa = P / 3
XCFA xa GND sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=7 $ 9 pF on the divider's 53 k: first pole, 0.5 us
XRF1 xa rf GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ second pole, unit 1 of 2
XRF2 rf xb GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ second pole, unit 2 of 2
XCFB xb GND sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 $ 5 pF on 160 k: second pole, 0.8 us
XRI1 xb ri1 GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ integrator input, unit 1 of 5 (400 k)
XRI2 ri1 ri2 GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ unit 2 of 5
XRI3 ri2 ri3 GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ unit 3 of 5
XRI4 ri3 ri4 GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ unit 4 of 5
XRI5 ri4 Y GND sky130_fd_pr__res_high_po_0p35 l=79.4 $ unit 5 of 5
XCI Y VP sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5 $ 9 pF: 400 k x 9 pF = 3.6 us, crossover 30 to 55 kHz from 2.7 to 5.0 V
* op-amp: PMOS pair (Y inverting, FB), NMOS mirror, NMOS common source with a PMOS load,
*   Miller compensated; VP sinks and sources aw_ea's output current through the switches
XASW asw preb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
XAT atl IB asw VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 2.5 uA
XAM ad Y atl atl sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input Y; own well
XAP ao FB atl atl sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input FB
XAL1 ad ad GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XAL2 ao ad GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XAO VP ao GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output stage: pulls VP down
XAOSW osw preb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load switch
XAOL VP IB osw VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load 30 uA: over aw_ea's 20 uA of output current
XACZ ao acz GND sky130_fd_pr__res_high_po_0p35 l=20 $ nulling resistor 20 k, over 1/gm of XAO
XACC acz VP sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Miller 3.3 pF: 0.8 MHz against the output's pole near 2 MHz
XAOC ao preb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PRE low: output stage off
XYC Y preb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PRE low: Y to GND, the integrator starts empty
XVPC VP preb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PRE low: VP to GND, no floating port
* ---- ready: xb once above FB less about 16 mV (the servo near lock), or switching under
*   way; BGOOD = BGOODI and ready. A start from 0 V is ready at once (xb and FB both 0).
XRSW rsw preb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch for the tail and the load
XRT rtl IB rsw VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail 1.25 uA, one unit
XRB rb xb rtl rtl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input xb, W 4 against 6: the threshold nUt ln 1.5 below FB
XRF rf2 FB rtl rtl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ input FB
XRL1 rb rb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XRL2 rf2 rb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output: rf2 high once xb is past the threshold
XRS rs3 rf2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage
XRSP rs3 IB rsw VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage load 1.25 uA
XRSC rs3 pre VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PRE low: rs3 high, so PRE starts not ready
* ready flag on 1 pF: xb's ripple (40 to 160 mV peak to peak) moves rs3 across its threshold
*   for a while, and a low that the sequencer samples once SWEN has risen drops SWEN again. Set
*   through two PMOS (PRE, rs3 low), cleared by BENB, held by a keeper far weaker than both,
*   so set and clear never race it. At DC the keeper loop also balances mid-rail, where the
*   readout draws about 0.1 mA: a bench that starts running sets rdf by .ic.
XFS1 fs1 preb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set, PRE
XFS2 rdf rs3 fs1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set, rs3 low: 1 pF in about 20 ns
XFR rdf BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clear while BEN is low
XCRF rdf GND sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF: the flag
XFOP rdfb rdf VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ readout rdfb = not rdf
XFON rdfb rdf GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ readout
XFKP rdf rdfb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper, against leakage only
XFKN rdf rdfb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper
XQ1P rdy rdfb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ready = NAND(rdfb, SWENB)
XQ2P rdy SWENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2
XQ1N rdy rdfb qn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack
XQ2N qn1 SWENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack
XK1P bgn rdy VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND(ready, BGOODI)
XK2P bgn BGOODI VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2
XK1N bgn rdy bk1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack
XK2N bk1 BGOODI GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack
XKIP BGOOD bgn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ BGOOD: aw_ls's down path
XKIN BGOOD bgn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ BGOOD
.ends aw_pre
