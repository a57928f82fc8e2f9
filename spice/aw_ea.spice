* ------------------------------------------------------------------------------------------
* aw_ea.spice: folded-cascode error amplifier, PMOS input pair
* ------------------------------------------------------------------------------------------
.subckt aw_ea VREF SS FB VC VALLEY VP IB BEN BENB SWEN VIN GND
* ---- bias from IB (10 uA sunk by aw_bias)
XMPB IB IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; diode, 10 uA, Vov ~0.3 V
XMPT tail IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; tail 30 uA: 15 uA a side for gm >= 250 uS
XMPBN vbn IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; ~2 uA into the VBN diode (narrow W reads high)
XMPBC vcn IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; ~2 uA into the VCN diode
XMPBR vg IB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ~0.8 uA into the clamp replica
XMNBN vbn vbn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=3 ad=0.7 as=0.7 pd=5.38 ps=5.38 ; VBN diode at 2.1 uA; sinks have 9.6x its W (DIBL at its 1 V Vds adds ~3 %)
XMNBC vcn vcn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; VCN diode, weak W/L: VCN = VF + Vgs(cascode), VF 0.33 V at tt
XMNBP vcp vbn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=3 ad=0.7 as=0.7 pd=5.38 ps=5.38 ; ~2 uA sink for the VCP diode
XMPBP vcp vcp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=2 ad=0.26 as=0.26 pd=2.38 ps=2.38 ; VCP diode, weak W/L: VCP = VIN - 1.5 V
* ---- input pair (separate instances: one mismatch draw each)
XMPR f1 VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 ; + input VREF, weak inversion at 15 uA, own well on tail (no body effect)
XMPS f1 SS tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 ; + input SS, same size: soft minimum of SS, VREF
XMPF f2 FB tail tail sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 ; - input FB, gm 272 uS at 15 uA (ea_ac_tt.sp)
* ---- NMOS sinks and cascodes (folded)
XMN1 f1 vbn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=23 l=3 ad=6.67 as=6.67 pd=46.58 ps=46.58 ; sink 20.5 uA (15.3 pair + 5 cascode) from the 2.1 uA VBN diode; 69 um2 for matching
XMN2 f2 vbn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=23 l=3 ad=6.67 as=6.67 pd=46.58 ps=46.58 ; sink 20.5 uA, matched to XMN1
XMN3 d1 vcn f1 GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode 5 uA, low Vov for VC swing
XMN4 VC vcn f2 GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode 5 uA, output side
* ---- PMOS cascoded mirror load (wide swing)
XMP5 p5 d1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror 5 uA, long L for matching
XMP6 p6 d1 VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror 5 uA, matched to XMP5
XMP7 d1 vcp p5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cascode, low Vov for swing
XMP8 VC vcp p6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; output cascode
* ---- power-down clamps (BEN low)
XMPC1 IB BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; IB diode gate to VIN: all PMOS sources off
XMPC2 vcp BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VCP to VIN
XMPC3 d1 BEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror gate to VIN
XMNC1 vbn BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VBN to GND
XMNC2 vcn BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VCN to GND
XMNC3 vg BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp gate to GND
XMNC4 VC BENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; VC to GND
* ---- preset of VC to VP (aw_pre's duty servo) while SWEN is low (BEN high)
XMPI swenb SWEN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; SWENB inverter, static-free
XMNI swenb SWEN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; SWENB inverter
XMNS1 VC BEN ps GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; preset switch 1 (BEN), a few kohm
XMNS2 ps swenb VP GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; preset switch 2 (SWENB)
XMPS1 VC BENB pps VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS beside switch 1: the NMOS pair alone is off at VC 1.5 V, 2.7 V, -40 C
XMPS2 pps SWEN VP VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS beside switch 2
* ---- anti-windup clamp
XMNR vg vg VALLEY GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica diode on VALLEY at 1 uA
XMNCL VIN vg VC GND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; clamp: 2x replica, conducts ~20 uA at VALLEY-0.1
.ends aw_ea
