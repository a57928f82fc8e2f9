ea_offset.sp: aw_ea input offset, one sample a run
* ------------------------------------------------------------------------------------------
.include ../../spice/aw_ea.spice
VIN vin 0 {vdd}
VREF vref 0 0.6
VSS ss 0 2.0
VVAL valley 0 0.7
VBEN ben 0 {vdd}
VBENB benb 0 0
VSWEN swen 0 {vdd}
IB ib 0 10u
X1 vref ss fb vc valley valley ib ben benb swen vin 0 aw_ea
E1 fbx 0 vc 0 1
VS1 fb fbx -0.9
.control
op
let offset_mv = (v(fb) - v(vref))*1000
let vc_v = v(vc)
print offset_mv vc_v
.endc
.end
