core_op.sp: drawn core, anti-windup clamp and preset switch
* ------------------------------------------------------------------------------------------
* ---- EA's output limits for the model
.include header.spice
.include cells.spice
VIN   vin 0 {vdd}
VBEN  ben 0 {vdd}
VBENB benb 0 0
VSW   swen 0 {vdd}
VSWB  swenb 0 0
VVAL  valley 0 0.7
VREF  vref 0 0.6
* ---- C: VOUT at 2.4 V, VC free (clamp level)
VOC   voc 0 2.4
IEC   ibc 0 10u
ISC   isc 0 2.5u
XC    voc vref vcc ssc ssdc valley ibc isc ben benb swen swenb vin 0 aw_core
* ---- D0, D2: SWEN low, VOUT at 0 V, 0 and 2 uA into VC (preset)
VOD   vod 0 0
IED0  ibd0 0 10u
ISD0  isd0 0 2.5u
XD0   vod vref vcd0 ssd0 ssdd0 valley ibd0 isd0 ben benb 0 vin vin 0 aw_core
IED2  ibd2 0 10u
ISD2  isd2 0 2.5u
IPD2  0 vcd2 2u
XD2   vod vref vcd2 ssd2 ssdd2 valley ibd2 isd2 ben benb 0 vin vin 0 aw_core
.control
op
let v_clamp_rel = v(vcc) - v(valley)
let v_preset_rel = v(vcd0) - v(valley)
let r_pre = (v(vcd2) - v(vcd0))/2u
print v_clamp_rel v_preset_rel r_pre
.endc
.end
