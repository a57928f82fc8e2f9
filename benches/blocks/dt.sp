dt.sp: aw_dt dead time with a stand-in driver
* ------------------------------------------------------------------------------------------
VVIN VIN 0 {vdd}
VDRV VDRV 0 {vdd}
VPWM PWM 0 pwl(0 0 0.02u 0 0.021u {vdd} 0.6u {vdd} 0.601u 0 1.02u 0 1.021u {vdd} 1.6u {vdd}
+ 1.601u 0 2.02u 0 2.021u {vdd} 2.6u {vdd} 2.601u 0 3.02u 0 3.021u {vdd} 3.6u {vdd} 3.601u 0
+ 4.02u 0 4.021u {vdd} 4.6u {vdd} 4.601u 0 5.02u 0 5.021u {vdd} 5.6u {vdd} 5.601u 0 6.02u 0
+ 6.021u {vdd} 6.6u {vdd} 6.601u 0 7.02u 0 7.021u {vdd} 7.6u {vdd} 7.601u 0 8.02u 0
+ 8.021u {vdd} 8.6u {vdd} 8.601u 0 9.02u 0 9.021u {vdd} 10.6u {vdd} 10.601u 0 11.02u 0
+ 11.021u {vdd} 11.6u {vdd} 11.601u 0 12.02u 0 12.021u {vdd} 12.6u {vdd} 12.601u 0)
VBLK BLANK 0 pulse(0 {vdd} 0 1n 1n 99n 1u)
VSWEN SWEN 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0)
VSSD SSDONE 0 {vdd}
* aw_bias's IB_DT unit
IIBDT IBDT 0 2.5u
X1 PWM BLANK SWEN SSDONE GP GN DP DN IBDT VIN 0 aw_dt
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
* replica switches for the thresholds, each diode-connected at 200 uA from its own source
* (no current in VIN)
ITN 0 TG 200u
XTN TG TG 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=29 ps=69
ITP TGP 0 200u
XTP TGP TGP 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=29 ps=69
.control
save v(gp) v(gn) v(dp) v(dn) v(vin) v(tg) v(tgp) i(vvin)
tran 0.1n 14u
let vtn_v = v(tg)[0]
let vtp_v = v(tgp)[0]
let vin_v = v(vin)[0]
let gpth = vin_v + vtp_v
let dh = vin_v/2
print vtn_v vtp_v gpth
meas tran dta trig v(gn) val=$&vtn_v fall=1 td=7.05u targ v(gp) val=$&gpth fall=1 td=7.05u
meas tran dtb trig v(gp) val=$&gpth rise=1 td=7.5u targ v(gn) val=$&vtn_v rise=1 td=7.5u
meas tran dtb_lim trig v(gp) val=$&gpth rise=1 td=9.95u targ v(gn) val=$&vtn_v rise=1 td=9.95u
meas tran dta_lim trig v(gn) val=$&vtn_v fall=1 td=10.02u targ v(gp) val=$&gpth fall=1 td=10.02u
meas tran dp_dly trig v(dp) val=$&dh rise=1 td=7.05u targ v(gp) val=$&dh fall=1 td=7.05u
meas tran dn_dly trig v(dn) val=$&dh rise=1 td=7.5u targ v(gn) val=$&dh rise=1 td=7.5u
let ga = v(gn) - vtn_v
let gb = gpth - v(gp)
let ov = (ga + gb - abs(ga - gb))/2
meas tran overlap_v max ov from=0 to=14u
meas tran gp_min_off min v(gp) from=0 to=2u
meas tran gp_min_off2 min v(gp) from=12.05u to=14u
meas tran gn_max_off2 max v(gn) from=12.05u to=14u
meas tran ion avg i(vvin) from=6u to=11u
meas tran istat avg i(vvin) from=13.3u to=13.95u
let deadtime_a_ns = dta*1e9
let deadtime_b_ns = dtb*1e9
let deadtime_a_lim_ns = dta_lim*1e9
let deadtime_b_lim_ns = dtb_lim*1e9
let drv_p_ns = dp_dly*1e9
let drv_n_ns = dn_dly*1e9
let i_switching_ua = -ion*1e6
let i_static_na = -istat*1e9
print deadtime_a_ns deadtime_b_ns deadtime_a_lim_ns deadtime_b_lim_ns drv_p_ns drv_n_ns
print gp_min_off gp_min_off2 gn_max_off2 i_switching_ua i_static_na
.endc
.end
