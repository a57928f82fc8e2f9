ea_follow.sp: aw_ea follower, FB - VREF against SS
* ------------------------------------------------------------------------------------------
.include ../../spice/aw_ea.spice
VIN vin 0 {vdd}
VREF vref 0 0.6
VSS ss 0 0.4
VVAL valley 0 0.2
VBEN ben 0 {vdd}
VBENB benb 0 0
VSWEN swen 0 {vdd}
IB ib 0 10u
X1 vref ss fb fb valley valley ib ben benb swen vin 0 aw_ea
CL fb 0 0.15p
.control
dc VSS 0.4 1.0 1m
let err = v(fb) - v(vref)
meas dc ss_at_m12mv when err=-0.012
meas dc err_at_vref find err at=0.6
meas dc err_at_ss1 find err at=1.0
meas dc fb_at_ss04 find v(fb) at=0.4
let ss_over_vref_at_m12_mv = (ss_at_m12mv - 0.6)*1000
let fb_err_at_ss_vref_mv = err_at_vref*1000
let fb_err_at_ss_1v0_mv = err_at_ss1*1000
print ss_over_vref_at_m12_mv fb_err_at_ss_vref_mv fb_err_at_ss_1v0_mv fb_at_ss04
.endc
.end
