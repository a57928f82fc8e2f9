* ea_follow_ff_hot: aw_ea unity-gain follower (FB = VC), FB - VREF against SS from 0.4 to 1.0 V
* Corner ff_hot: process ff, VIN 5.0 V, 85 C. Review R4: SS at which FB reaches VREF - 12 mV.
* VALLEY at 0.2 V here: with FB = VC near 0.6 V the anti-windup clamp (VC >= VALLEY - 0.1 V)
* would otherwise hold VC; in the converter VC sits near VALLEY + 0.2 to + 1.2 V, not at FB.
* Run from /tmp/aw_run/core:  ngspice -b /work/main/benches/blocks/ea_follow_ff_hot.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /work/main/spice/aw_ea.spice
.temp 85
.option seed=1
VIN vin 0 5.0
VREF vref 0 0.6
VSS ss 0 0.4
VVAL valley 0 0.2
VBEN ben 0 5.0
VBENB benb 0 0
VSWEN swen 0 5.0
IB ib 0 10u
X1 vref ss fb fb valley ib ben benb swen vin 0 aw_ea
CL fb 0 0.15p
.control
set num_threads=1
dc VSS 0.4 1.0 1m
let err = v(fb) - v(vref)
meas dc ss_at_m12mv when err=-0.012
meas dc err_at_vref find err at=0.6
meas dc err_at_ss1 find err at=1.0
meas dc fb_at_ss04 find v(fb) at=0.4
let x_mv = (ss_at_m12mv - 0.6)*1000
let e0 = err_at_vref*1000
let e1 = err_at_ss1*1000
echo "ss_at_vref_minus_12mv = $&ss_at_m12mv  (VREF + $&x_mv mV)"
echo "fb_minus_vref_at_ss_eq_vref_mv = $&e0"
echo "fb_minus_vref_at_ss_1v0_mv = $&e1"
echo "fb_at_ss_0v4 = $&fb_at_ss04"
.endc
.end
