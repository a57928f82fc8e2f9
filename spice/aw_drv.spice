* aw_drv -- tapered gate drivers and the power switches of the Aarwake buck.
* Ports: DP DN SW GP GN VIN GND
*   DP  in   VIN logic: high turns MP on (GP pulled low).
*   DN  in   VIN logic: high turns MN on (GN pulled high).
*   SW  out  switch node (to the 4.7 uH inductor).
*   GP, GN   the real gates of MP and MN (also sensed by aw_dt).
*   VIN, GND supplies (VIN 2.7 to 5.0 V).
* Targets (architecture.md, "Blocks", R5): MP <= 0.5 ohm, MN <= 0.4 ohm at ss, 2.7 V, 85 C;
*   chain delay <= 20 ns; shutdown leakage of MP + MN <= 2 uA at ff, 5.0 V, 85 C.
* Chains: DP -> GP five inverters (odd: DP high gives GP low), DN -> GN four inverters
*   (even: DN high gives GN high), each stage about x4 wider than the one before.
* Measured (ngspice-45, decks in benches/blocks, run from /tmp/aw_run/power):
*   drv_rdson_ss_hot.sp : MP 0.347 ohm, MN 0.324 ohm at 0.2 A (ss, 2.7 V, 85 C)
*   drv_rdson_ss_cold.sp: MP 0.247 ohm, MN 0.209 ohm (ss, 2.7 V, -40 C)
*   drv_sw_tt.sp (tt, 3.6 V, 1 MHz, 0.2 A, 15 ns ideal dead time): delay DP>GP 1.19/1.02 ns
*     (on/off), DN>GN 1.12/0.83 ns; GP fall/rise 0.90/0.59 ns, GN rise/fall 1.35/0.31 ns (10-90);
*     charge from VIN into the chains 0.263 nC per cycle; gate overlap (shoot-through) 0 ns;
*     SW min -1.05 V (MN body diode in the dead time); GN peak while off 0.27 V;
*     input capacitance 20.4 fF at DP, 20.3 fF at DN.
*   drv_sw_ss_hot.sp (ss, 2.7 V, 85 C): slowest delay 1.66 ns, slowest edge 2.01 ns (GN rise),
*     0.187 nC per cycle, overlap 0 ns.
*   drv_sw_ff_hot.sp (ff, 5.0 V, 85 C): delays <= 1.12 ns, 0.399 nC per cycle, overlap 0 ns,
*     GN peak while off 0.38 V.
*   drv_leak_ff_hot.sp (ff, 5.0 V, 85 C, gates off): from VIN 0.095 uA with SW at 0 V,
*     0.067 uA with SW at 1.8 V.
* Junctions: switches drawn as 20 um fingers, nf = 50 per instance, drains shared between
*   finger pairs: AD = AS = 0.29 um x W, PD = 25 x 1.16 um (drain strips, no gate edge),
*   PS = 24 x 1.16 + 2 x 20.58 um (two end strips).  Inverters: one finger, AD = AS = 0.29 W,
*   PD = PS = 2 (W + 0.29).

.subckt aw_drv DP DN SW GP GN VIN GND
* ---- power switches, L = 0.5 um (minimum, lowest Rdson per gate charge)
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
XN1N n1 DN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit stage
XN2P n2 n1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ x4
XN2N n2 n1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ x4
XN3P n3 n2 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 nf=8 ad=37 as=37 pd=40 ps=70 $ x16
XN3N n3 n2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 nf=4 ad=18.6 as=18.6 pd=20 ps=50 $ x16
XN4P GN n3 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=256 l=0.5 nf=16 ad=74 as=74 pd=10 ps=43 $ x32 only: MN turns on slower than off (about 20 pF gate)
XN4N GN n3 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=512 l=0.5 nf=32 ad=149 as=149 pd=19 ps=52 $ x128: turns MN off fast and holds GN low against SW dV/dt through Cgd
.ends aw_drv
