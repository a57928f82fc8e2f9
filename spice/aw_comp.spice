* ------------------------------------------------------------------------------------------
* aw_comp.spice: feedback divider and type III network
* ------------------------------------------------------------------------------------------
.subckt aw_comp VOUT FB VC N1 GND
* MIM: c0 is the top plate; bottoms on VOUT and VC, FB sees top plates only
* R1 = 6 units of 80 k (l = 79.4 um each; 80 k, not less: the EA's loop gain around the
* network goes with the impedance level, review R2); units shared with Rb for ratio matching
XR1A VOUT r1a GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R1 unit 1 of 6, 80 k
XR1B r1a r1b GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R1 unit 2 of 6
XR1C r1b r1c GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R1 unit 3 of 6
XR1D r1c r1d GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R1 unit 4 of 6
XR1E r1d r1e GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R1 unit 5 of 6
XR1F r1e FB GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R1 unit 6 of 6
* Rb = 3 of the same units: 240 k, ratio 1/3 sets VOUT = 3 VREF = 1.8 V
XRBA FB rba GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; Rb unit 1 of 3
XRBB rba rbb GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; Rb unit 2 of 3
XRBC rbb GND GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; Rb unit 3 of 3
* R3-C3 across R1: zero (R1+R3)C3 = 20.0 kHz, pole R3C3 = 1.6 MHz
XC3 n3 VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 ; C3 16.4 pF (9 x 1.818 pF): zero near f0, bottom on VOUT
XR3 n3 FB GND sky130_fd_pr__res_high_po_0p35 l=5.05 ; R3 6.07 k: pole R3C3 at 1.6 MHz
* C1-R2 from FB to VC: zero R2C1 = 20.3 kHz; R2 C3 sets the mid-band gain (fc)
XR2A FB r2a GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R2 unit 1 of 6 (480 k: fc with C3; EA lag, R2)
XR2B r2a r2b GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R2 unit 2 of 6
XR2C r2b r2c GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R2 unit 3 of 6
XR2D r2c r2d GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R2 unit 4 of 6
XR2E r2d r2e GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R2 unit 5 of 6
XR2F r2e N1 GND sky130_fd_pr__res_high_po_0p35 l=79.4 ; R2 unit 6 of 6
XC1 N1 VC sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 ; C1 16.4 pF (9 x 1.818 pF): zero R2C1 near f0, bottom on VC
* C2 across C1-R2, its own capacitor (not VC's parasitic): pole R2C2 at 1.6 MHz
XC2 FB VC sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; C2 0.207 pF, top plate on FB, bottom on VC
.ends aw_comp
