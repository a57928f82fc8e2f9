dtdrv.sp: dead time and highest duty, real driver and BLANK
* ------------------------------------------------------------------------------------------
.param ton={1.8e-6/vdd + 20e-9}
VVIN vin 0 {vdd}
VBEN ben 0 {vdd}
VBENB benb 0 0
VSWEN swen 0 {vdd}
VSSD ssdone 0 {vdd}
VREF vref 0 0.6
IIB ib 0 10u
VCLK clkh 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
VPWM pwm 0 pwl(0 0 0.52e-6 0 0.521e-6 {vdd} {0.52e-6+ton} {vdd} {0.521e-6+ton} 0
+ 1.52e-6 0 1.521e-6 {vdd} {1.52e-6+ton} {vdd} {1.521e-6+ton} 0
+ 2.52e-6 0 2.521e-6 {vdd} {2.52e-6+ton} {vdd} {2.521e-6+ton} 0
+ 3.52e-6 0 3.521e-6 {vdd})
XR clkh ramp blank valley vref ib ben benb vin 0 aw_ramp
* aw_pwm's input on RAMP
CRAMP ramp 0 20f
* aw_bias's IB_DT unit
IIBDT ibdt 0 2.5u
XDT pwm blank swen ssdone gp gn dp dn ibdt vin 0 aw_dt
XDRV dp dn sw gp gn vin 0 aw_drv
* MN enabled from the start: the running state
ISW sw 0 0.2
* replica switches for the thresholds, each diode-connected at 200 uA from its own source
* (no current in VIN)
ITN 0 tg 200u
XTN tg tg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=29 ps=69
ITP tgp 0 200u
XTP tgp tgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=290 as=290 pd=29 ps=69
.control
save v(gp) v(gn) v(blank) v(vin) v(sw) v(tg) v(tgp)
* 0.5 ns step ceiling: dead times read 0.3 ns lower than at 0.1 ns, in 3.7 times less time
* (notes/failures.md, "CI over its time")
tran 0.1n 5.6u 0 0.5n
rusage all
let vtn_v = v(tg)[0]
let vtp_v = v(tgp)[0]
let vin_v = v(vin)[0]
let gpth = vin_v + vtp_v
let vh = vin_v/2
print vtn_v vtp_v
meas tran dta trig v(gn) val=$&vtn_v fall=1 td=2.45u targ v(gp) val=$&gpth fall=1 td=2.45u
meas tran dtb trig v(gp) val=$&gpth rise=1 td=2.55u targ v(gn) val=$&vtn_v rise=1 td=2.55u
meas tran dtb_lim trig v(gp) val=$&gpth rise=1 td=4.45u targ v(gn) val=$&vtn_v rise=1 td=4.45u
meas tran dta_lim trig v(gn) val=$&vtn_v fall=1 td=4.45u targ v(gp) val=$&gpth fall=1 td=4.45u
meas tran tblank trig v(blank) val=$&vh rise=1 td=4.45u targ v(blank) val=$&vh fall=1 td=4.45u
let ga = v(gn) - vtn_v
let gb = gpth - v(gp)
let ov = (ga + gb - abs(ga - gb))/2
meas tran overlap_v max ov from=0.3u to=5.6u
let pon = v(gp) lt gpth
meas tran ton_lim integ pon from=4.45u to=5.45u
let deadtime_a_ns = dta*1e9
let deadtime_b_ns = dtb*1e9
let deadtime_a_lim_ns = dta_lim*1e9
let deadtime_b_lim_ns = dtb_lim*1e9
let dmin = vector(4)
let dmin[0] = deadtime_a_ns
let dmin[1] = deadtime_b_ns
let dmin[2] = deadtime_a_lim_ns
let dmin[3] = deadtime_b_lim_ns
let deadtime_min_ns = vecmin(dmin)
let blank_ns = tblank*1e9
let duty_max_pct = ton_lim*1e8
print deadtime_a_ns deadtime_b_ns deadtime_a_lim_ns deadtime_b_lim_ns deadtime_min_ns
print overlap_v blank_ns duty_max_pct
.endc
.end
