Aarwake block bench: aw_ea as a unity-gain follower, FB - VREF against SS
* One deck for every corner: signoff supplies the models, the temperature and {vdd}
* (`make block BLOCK=aw_ea CORNER=...`). Design review R4: the SS at which FB reaches
* VREF - 12 mV. Figures are tabled in doc/blocks.md.
* FB = VC, SS swept from 0.4 to 1.0 V. VALLEY at 0.2 V here: with FB = VC near 0.6 V the
* anti-windup clamp (VC >= VALLEY - 0.1 V) would otherwise hold VC; in the converter VC sits
* near VALLEY + 0.2 to + 1.2 V, not at FB.
* aw_ea is a part of the drawn core aw_core: the deck includes its schematic.
.include ../../spice/aw_ea.spice
VIN vin 0 {vdd}
VREF vref 0 0.6
VSS ss 0 0.4
VVAL valley 0 0.2
VBEN ben 0 {vdd}
VBENB benb 0 0
VSWEN swen 0 {vdd}
IB ib 0 10u
X1 vref ss fb fb valley ib ben benb swen vin 0 aw_ea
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
