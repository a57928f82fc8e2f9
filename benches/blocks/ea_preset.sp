ea_preset.sp: aw_ea preset to VALLEY and anti-windup clamp
* ------------------------------------------------------------------------------------------
.include ../../spice/aw_ea.spice
VIN vin 0 {vdd}
VREF vref 0 0.6
VSS ss 0 2.0
VVAL valley 0 0.7
VBEN ben 0 PWL(0 0 20u 0 20.1u {vdd})
VBENB benb 0 PWL(0 {vdd} 20u {vdd} 20.1u 0)
VSWEN swen 0 PWL(0 0 40u 0 40.1u {vdd})
VFB fb 0 PWL(0 0.65 60u 0.65 60.1u 0.55)
IB ib 0 PWL(0 0 20u 0 20.1u 10u)
X1 vref ss fb vc valley valley ib ben benb swen vin 0 aw_ea
CL vc 0 0.15p
.control
save v(vc) v(vin) i(vin)
tran 0.02u 80u
meas tran vc_ben_low find v(vc) at=19u
meas tran vc_preset find v(vc) at=39u
meas tran vc_clamped find v(vc) at=59u
meas tran vc_top find v(vc) at=79u
meas tran i_off avg i(vin) from=5u to=19u
meas tran i_clamp avg i(vin) from=50u to=59u
let top_margin_v = v(vin)[0] - vc_top
let i_off_na = -i_off*1e9
let i_clamp_ua = -i_clamp*1e6
print vc_ben_low vc_preset vc_clamped vc_top top_margin_v i_off_na i_clamp_ua
.endc
.end
