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

* ---- GN chain: DN -> n1 -> n2 -> n3 -> GN (4 stages, x4 taper, unit n 4 um / p 8 um)
XN1P n1 DN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit stage: small load on aw_dt
XN1N n1 DN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit stage, p/n 2:1 for mobility
XN2P n2 n1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ x4
XN2N n2 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ x4
XN3P n3 n2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 nf=8 ad=37 as=37 pd=40 ps=70 $ x16
XN3N n3 n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 nf=4 ad=18.6 as=18.6 pd=20 ps=50 $ x16
XN4P GN n3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=256 l=0.5 nf=16 ad=74 as=74 pd=10 ps=43 $ x32 only: MN turns on slower than off (about 20 pF gate)
XN4N GN n3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=512 l=0.5 nf=32 ad=149 as=149 pd=19 ps=52 $ x128: turns MN off fast and holds GN low against SW dV/dt through Cgd

* ---- SW snubber: once both switches are off (shutdown, a lost clock, bias lost) the
*   inductor rings with the switch node's junction capacitance as its current reaches zero:
*   about 11 MHz, 45 pF, Z0 = sqrt(4.7 uH / 45 pF) = 320 ohm, barely damped. An RC of Z0 and
*   the node's own capacitance damps it within a period or two; it costs C VIN^2 f = 0.6 mW
*   at 3.6 V (1.1 mW at 5.0 V) and no DC current.
XSNR SW snb sky130_fd_pr__res_generic_po w=2 l=13.3 $ 320 ohm: 6.65 squares of 48 ohm poly, 2 um wide for the 15 mA edge current
XSNC snb GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25 $ 45 pF, bottom plate on GND; over the switch array in layout
.ends aw_drv
