* ------------------------------------------------------------------------------------------
* aw_ss.spice: soft-start ramp and its done comparator
* ------------------------------------------------------------------------------------------
.subckt aw_ss SS SSDONE VREF IB BEN BENB SWEN SWENB VIN GND
* ---- long-L PMOS mirror from IB, equal units of W=2 L=16 (0.25 uA each)
XMPD IB IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, 10 units at 2.5 uA
XMPO SS IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3 units: 0.75 uA charge current
XMPTA ta IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit: 0.25 uA A1 tail
XMPLA VTH IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3 units: 0.75 uA A1 output (0.375 uA divider, 0.375 uA sink)
XMPTB tb IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit: 0.25 uA A2 tail
XMPLB y IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit: 0.25 uA A2 gain-stage load
* ---- soft-start capacitor: 55 x 1.818 pF = 100 pF, bottom plate on GND
XCSS SS GND sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55 ; 100 pF: 7.5 mV/us at 0.75 uA
* ---- discharge
XMND SS BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; SS to GND while BEN low; while SWEN is low aw_pre's tracker sets SS
* ---- A1: VTH = 1.25 VREF. Pair in its own well on the tail; VREF on the mirror's output side
XMA1 xa1 fbt ta ta sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; - input (divider tap), 256 um2: the pair sets most of VTH's spread; weak inversion at 0.125 uA
XMA2 x1 VREF ta ta sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; + input VREF, matched to XMA1
XMA3 xa1 xa1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror diode, W/L 0.4: gm well below the pair's, so its mismatch counts less; 160 um2
XMA4 x1 xa1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror output, matched to XMA3
XMA5 VTH x1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; output sink 0.375 uA, weak inversion: gm about 12 uS against the 2 Mohm divider
XRZA VTH cza GND sky130_fd_pr__res_high_po_0p35 l=100 ; nulling resistor 100 k, above 1/gm of XMA5: Miller zero in the left half-plane
XCCA x1 cza sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; Miller cap 1.8 pF, bottom plate on the driven side
* ---- gain 1.25: equal units, one over four (400 k each, 2 Mohm, 0.375 uA at 0.75 V)
XRT1 VTH fbt GND sky130_fd_pr__res_high_po_0p35 l=400 ; top unit
XRB1 fbt rb1 GND sky130_fd_pr__res_high_po_0p35 l=400 ; bottom unit 1 of 4
XRB2 rb1 rb2 GND sky130_fd_pr__res_high_po_0p35 l=400 ; bottom unit 2 of 4
XRB3 rb2 rb3 GND sky130_fd_pr__res_high_po_0p35 l=400 ; bottom unit 3 of 4
XRB4 rb3 GND GND sky130_fd_pr__res_high_po_0p35 l=400 ; bottom unit 4 of 4
* ---- A2: SSDONE comparator, SS against VTH
XMB1 xa2 SS tb tb sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; input SS, 256 um2 for matching, weak inversion at 0.125 uA
XMB2 x2 VTH tb tb sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; input VTH, matched to XMB1
XMB3 xa2 xa2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror diode, as XMA3
XMB4 x2 xa2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; mirror output: x2 high once SS > VTH
XMB5 y x2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gain stage, sinks well over 0.25 uA when x2 is high
XMPI SSDONE y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output inverter, VIN side
XMNI SSDONE y GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; output inverter
* ---- power-down clamps (BEN low; the output also while SWEN is low)
XMPC1 IB BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IB diode gate to VIN: every PMOS unit off
XMPC2 y SWEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; y high while SWEN is low (so with BEN low too): SSDONE low, no glitch while VTH settles
XMNC1 x2 SWENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; x2 low while SWEN is low: gain stage off, no fight with XMPC2
XMNC2 xa2 BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; A2 mirror gate to GND
XMNC3 xa1 BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; A1 mirror gate to GND
XMNC4 x1 BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; A1 output sink off (VTH falls to 0 through the divider)
.ends aw_ss
