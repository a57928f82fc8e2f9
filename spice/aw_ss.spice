* aw_ss: soft-start of the Aarwake buck
* Ports: SS (soft-start ramp, to aw_ea's SS input), SSDONE (active high, 0/VIN), VREF (0.6 V,
*   ideal bench source), IB (own PMOS diode; aw_bias sinks 2.5 uA), BEN/BENB, SWEN/SWENB, VIN, GND.
* Targets (tt): 0.75 uA into 100 pF = 7.5 mV/us (6.7 mV/us with cap high, review R4);
*   SS held at GND while SWEN low or BEN low; SSDONE high once SS > VREF + 0.1 V; SS runs on
*   toward VIN; <= 5 uA in all (IB's 2.5 uA included); BEN low: no current, SSDONE low.
* SSDONE comparator: 0.25 uA through 400 k res_high_po on top of VREF makes VREFP = VREF + 0.1 V;
*   PMOS pair (0.5 uA tail), NMOS mirror load, NMOS common-source gain stage with a 0.25 uA
*   PMOS load (rail-to-rail node Y), then a VIN-side inverter: SSDONE full swing 0/VIN.
* Measured at tt 3.6 V 27 C, ss_tran_tt.sp: SS slope 7.75 mV/us (0.2 to 0.6 V); SSDONE rises
*   at SS = 0.707 V (VREF + 107 mV); SS 1.685 V at 239 us (runs on toward VIN); supply 4.04 uA
*   with SWEN low, 4.04 uA ramping, 4.28 uA after SSDONE (IB's 2.5 uA included, transient
*   averages); BEN low 0.03 nA, SS 0 V, SSDONE 0 V. Cap-high corner not run.
.subckt aw_ss SS SSDONE VREF IB BEN BENB SWEN SWENB VIN GND
* ---- long-L PMOS mirror from IB, equal units of W=1 L=8 (0.25 uA each)
XMPD IB IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode, 10 units at 2.5 uA
XMPO SS IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 3 units: 0.75 uA charge current
XMPR vrefp IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 unit: 0.25 uA into the 400 k offset resistor
XMPT tail IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 units: 0.5 uA comparator tail
XMPL y IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 unit: 0.25 uA gain-stage load
* ---- soft-start capacitor: 55 x 1.818 pF = 100 pF, bottom plate on GND
XCSS SS GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55 ; 100 pF: 7.5 mV/us at 0.75 uA
* ---- discharge
XMND1 SS SWENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; SS to GND while SWEN low (100 pF in < 1 us)
XMND2 SS BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; SS to GND while BEN low
* ---- VREF + 0.1 V: 0.25 uA through 4 x 100 k res_high_po
XRO1 vrefp ro1 GND sky130_fd_pr__res_high_po_0p35 l=100 ; 100.5 k, 1 of 4 (0.1 V at 0.25 uA)
XRO2 ro1 ro2 GND sky130_fd_pr__res_high_po_0p35 l=100 ; 100.5 k, 2 of 4
XRO3 ro2 ro3 GND sky130_fd_pr__res_high_po_0p35 l=100 ; 100.5 k, 3 of 4
XRO4 ro3 VREF GND sky130_fd_pr__res_high_po_0p35 l=100 ; 100.5 k, 4 of 4
* ---- comparator: PMOS pair in own well on tail, NMOS mirror load
XMP1 xa SS tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input SS, weak inversion at 0.25 uA
XMP2 x vrefp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input VREF + 0.1 V
XMN1 xa xa GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror diode
XMN2 x xa GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror output: x high once SS > VREFP
XMN5 y x GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gain stage, sinks well over 0.25 uA when x is high
XMPI SSDONE y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output inverter, VIN side
XMNI SSDONE y GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; output inverter
* ---- power-down clamps (BEN low)
XMPC1 IB BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IB diode gate to VIN: mirror off
XMPC2 y BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; y high: SSDONE low
XMNC1 x BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; x low: gain stage off
XMNC2 xa BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror gate to GND
.ends aw_ss
