* aw_bias -- bias distribution of the Aarwake buck: the bench's 10 uA into an NMOS diode,
* mirrored out to each block's PMOS diode.
* Ports: IBIAS BEN BENB IB_EA IB_PWM IB_RAMP IB_SS VIN GND
*   IBIAS   in   10 uA into the pin from the bench (finite-compliance source)
*   BEN/BENB in  VIN logic from aw_ls; BEN low opens the diode's feed, BENB high clamps the
*                mirror gate to GND: no static path, every output off (R1); BENB also holds
*                the IBIAS pin near GND, so the pin has a defined state in shutdown (D4)
*   IB_EA, IB_PWM, IB_RAMP  sink 10 uA each; IB_SS sinks 2.5 uA (compliance about 0.5 V to VIN)
*   VIN     not used by a device yet (kept for the port list; later the bias-good flag, R10)
* Targets: <= 20 uA beyond IBIAS itself; outputs from about 0.5 V to VIN; no current with BEN
*   low, from VIN or from the pin's source into VIN; the pin near GND with BEN low.
* Mirror: one unit NMOS W 6 um, L 8 um (2.5 uA each; W 6 keeps Vdsat low for the 0.5 V end of
*   the compliance, W 2 lost 2.6 % there; long L for matching and output
*   resistance); diode 4 units, 10 uA outputs 4 units, IB_SS 1 unit; every unit its own
*   instance so each keeps its own mismatch draw.
* Measured figures: doc/blocks.md, "aw_bias" (deck benches/blocks/bias.sp).
* All devices one finger: AD = AS = 0.29 W, PD = PS = 2 (W + 0.29).

.subckt aw_bias IBIAS BEN BENB IB_EA IB_PWM IB_RAMP IB_SS VIN GND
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
.ends aw_bias
