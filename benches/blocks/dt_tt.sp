* dt_tt.sp -- block bench of aw_dt at tt (tt, VIN 3.6 V, 27 C)
* Stand-in for aw_drv (spice/aw_drv.spice is faster, see its own benches): transistor inverter chains on their own
*   supply VDRV (so VIN carries aw_dt alone), DP -> 3 inverters -> GP, DN -> 4 inverters -> GN,
*   each gate loaded with 40 pF, last stages sized for about 10 ns (a first estimate of aw_drv's delay); GPS = GP and GNS = GN close the sense loop.
* Thresholds from dt_vth_tt.sp (Vgs at 100 nA * W/L): MN on above GN = 0.71 V, MP on below
*   GP = VIN - 0.92 V. Dead time = from one gate crossing its threshold to the other's.
* Stimulus: BLANK 100 ns at each 1 us; PWM high 20 to 600 ns of each period (period 9 high
*   through the next BLANK: duty limit); SWEN low 0-2 us and from 12 us; SSDONE high 5-12 us.
* Figures: dead times at the BLANK end (N off, P on) and at the PWM fall (P off, N on), also
*   in the duty-limit case; overlap = max over the run of min(GN - Vtn, VIN - Vtp - GP) (< 0: none);
*   MN held off before SSDONE, both off with SWEN low; aw_dt's VIN current static and switching.
* Run from /tmp/aw_run/timing:  ngspice -b /work/main/benches/blocks/dt_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/spice/aw_dt.spice
.temp 27
.option seed=1
.param vin=3.6
VVIN VIN 0 {vin}
VDRV VDRV 0 {vin}
VPWM PWM 0 pwl(0.000000e+00 0.0000 2.000000e-08 0.0000 2.100000e-08 3.6000 6.000000e-07 3.6000 6.010000e-07 0.0000 1.020000e-06 0.0000 1.021000e-06 3.6000 1.600000e-06 3.6000 1.601000e-06 0.0000 2.020000e-06 0.0000 2.021000e-06 3.6000 2.600000e-06 3.6000 2.601000e-06 0.0000 3.020000e-06 0.0000 3.021000e-06 3.6000 3.600000e-06 3.6000 3.601000e-06 0.0000 4.020000e-06 0.0000 4.021000e-06 3.6000 4.600000e-06 3.6000 4.601000e-06 0.0000 5.020000e-06 0.0000 5.021000e-06 3.6000 5.600000e-06 3.6000 5.601000e-06 0.0000 6.020000e-06 0.0000 6.021000e-06 3.6000 6.600000e-06 3.6000 6.601000e-06 0.0000 7.020000e-06 0.0000 7.021000e-06 3.6000 7.600000e-06 3.6000 7.601000e-06 0.0000 8.020000e-06 0.0000 8.021000e-06 3.6000 8.600000e-06 3.6000 8.601000e-06 0.0000 9.020000e-06 0.0000 9.021000e-06 3.6000 1.060000e-05 3.6000 1.060100e-05 0.0000 1.102000e-05 0.0000 1.102100e-05 3.6000 1.160000e-05 3.6000 1.160100e-05 0.0000 1.202000e-05 0.0000 1.202100e-05 3.6000 1.260000e-05 3.6000 1.260100e-05 0.0000)
VBLK BLANK 0 pwl(0.000000e+00 0.0000 0.000000e+00 0.0000 1.000000e-09 3.6000 1.000000e-07 3.6000 1.010000e-07 0.0000 1.000000e-06 0.0000 1.001000e-06 3.6000 1.100000e-06 3.6000 1.101000e-06 0.0000 2.000000e-06 0.0000 2.001000e-06 3.6000 2.100000e-06 3.6000 2.101000e-06 0.0000 3.000000e-06 0.0000 3.001000e-06 3.6000 3.100000e-06 3.6000 3.101000e-06 0.0000 4.000000e-06 0.0000 4.001000e-06 3.6000 4.100000e-06 3.6000 4.101000e-06 0.0000 5.000000e-06 0.0000 5.001000e-06 3.6000 5.100000e-06 3.6000 5.101000e-06 0.0000 6.000000e-06 0.0000 6.001000e-06 3.6000 6.100000e-06 3.6000 6.101000e-06 0.0000 7.000000e-06 0.0000 7.001000e-06 3.6000 7.100000e-06 3.6000 7.101000e-06 0.0000 8.000000e-06 0.0000 8.001000e-06 3.6000 8.100000e-06 3.6000 8.101000e-06 0.0000 9.000000e-06 0.0000 9.001000e-06 3.6000 9.100000e-06 3.6000 9.101000e-06 0.0000 1.000000e-05 0.0000 1.000100e-05 3.6000 1.010000e-05 3.6000 1.010100e-05 0.0000 1.100000e-05 0.0000 1.100100e-05 3.6000 1.110000e-05 3.6000 1.110100e-05 0.0000 1.200000e-05 0.0000 1.200100e-05 3.6000 1.210000e-05 3.6000 1.210100e-05 0.0000)
VSWEN SWEN 0 pwl(0 0 2u 0 2.001u {vin} 12u {vin} 12.001u 0)
VSSD SSDONE 0 pwl(0 0 5u 0 5.001u {vin} 12u {vin} 12.001u 0)
X1 PWM BLANK SWEN SSDONE GP GN DP DN VIN 0 aw_dt
* stand-in driver, P side: DP high -> GP low
XP1 GA DP VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XN1 GA DP 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XP2 GB GA VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XN2 GB GA 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP3 GP GB VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XN3 GP GB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
CGP GP 0 40p
* stand-in driver, N side: DN high -> GN high
XP4 GC DN VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XN4 GC DN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XP5 GD GC VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XN5 GD GC 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XP6 GE GD VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XN6 GE GD 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XP7 GN GE VDRV VDRV sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XN7 GN GE 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
CGN GN 0 40p
.control
set num_threads=1
save v(gp) v(gn) v(dp) v(dn) i(vvin)
tran 0.1n 14u
meas tran dta trig v(gn) val=0.71 fall=1 td=7.05u targ v(gp) val=2.68 fall=1 td=7.05u
meas tran dtb trig v(gp) val=2.68 rise=1 td=7.5u targ v(gn) val=0.71 rise=1 td=7.5u
meas tran dtb_lim trig v(gp) val=2.68 rise=1 td=9.95u targ v(gn) val=0.71 rise=1 td=9.95u
meas tran dta_lim trig v(gn) val=0.71 fall=1 td=10.02u targ v(gp) val=2.68 fall=1 td=10.02u
meas tran dp_dly trig v(dp) val=1.8 rise=1 td=7.05u targ v(gp) val=1.8 fall=1 td=7.05u
meas tran dn_dly trig v(dn) val=1.8 rise=1 td=7.5u targ v(gn) val=1.8 rise=1 td=7.5u
let a = v(gn) - 0.71
let b = 2.68 - v(gp)
let ov = (a + b - abs(a - b))/2
meas tran overlap max ov from=0 to=14u
meas tran gn_pre_ssd max v(gn) from=0 to=5u
meas tran gp_min_ssd min v(gp) from=2u to=5u
meas tran gp_min_off min v(gp) from=0 to=2u
meas tran gp_min_off2 min v(gp) from=12.05u to=14u
meas tran gn_max_off2 max v(gn) from=12.05u to=14u
meas tran ion avg i(vvin) from=6u to=11u
meas tran istat avg i(vvin) from=13u to=14u
let deadtime_a_ns = dta*1e9
let deadtime_b_ns = dtb*1e9
let deadtime_a_lim_ns = dta_lim*1e9
let deadtime_b_lim_ns = dtb_lim*1e9
let drv_p_ns = dp_dly*1e9
let drv_n_ns = dn_dly*1e9
let overlap_v = overlap
let i_switching_ua = -ion*1e6
let i_static_na = -istat*1e9
print deadtime_a_ns deadtime_b_ns deadtime_a_lim_ns deadtime_b_lim_ns drv_p_ns drv_n_ns overlap_v gn_pre_ssd gp_min_ssd gp_min_off gp_min_off2 gn_max_off2 i_switching_ua i_static_na
.endc
.end
