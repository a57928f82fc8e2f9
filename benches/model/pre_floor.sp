pre_floor.sp: aw_pre's SS tracker with FB at 0 V
* ------------------------------------------------------------------------------------------
* ---- SS's lowest level for the model: PRE, FB and VOUT at 0 V, P low
.include header.spice
.include cells.spice
VIN   vin 0 {vdd}
VBEN  ben 0 {vdd}
VBENB benb 0 0
VSWB  swenb 0 {vdd}
VVAL  valley 0 0.7
VREF  vref 0 0.6
VFB   fb 0 0
IB    0 ibias 10u
XB    ibias ben benb vref ibea ibpwm ibramp ibss ibprot ibdt ibpre bgoodi vin 0 aw_bias
XC    0 vref vc ss ssdone valley vp fb n1 ibea ibss ben benb 0 swenb vin 0 aw_core
XP    0 0 fb n1 ss vref vp bgoodi bgood ibpre ben benb 0 swenb vin 0 aw_pre
.control
op
let ss_floor = v(ss)
print ss_floor
.endc
.end
