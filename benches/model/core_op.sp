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
IBC   0 ibiasc 10u
XBC   ibiasc ben benb vref ibc ibpc ibrc isc ibtc ibdc xbc_ipre bgoodc vin 0 aw_bias
XC    voc vref vcc ssc ssdc valley valley xc_fb xc_n1 ibc isc ben benb swen swenb vin 0 aw_core
* ---- D0, D2: SWEN low, VOUT at 0 V, 0 and 2 uA into VC (preset)
VOD   vod 0 0
IBD0  0 ibiasd0 10u
XBD0  ibiasd0 ben benb vref ibd0 ibpd0 ibrd0 isd0 ibtd0 ibdd0 xbd0_ipre bgoodd0 vin 0 aw_bias
XD0   vod vref vcd0 ssd0 ssdd0 valley valley xd0_fb xd0_n1 ibd0 isd0 ben benb 0 vin vin 0 aw_core
IBD2  0 ibiasd2 10u
XBD2  ibiasd2 ben benb vref ibd2 ibpd2 ibrd2 isd2 ibtd2 ibdd2 xbd2_ipre bgoodd2 vin 0 aw_bias
IPD2  0 vcd2 2u
XD2   vod vref vcd2 ssd2 ssdd2 valley valley xd2_fb xd2_n1 ibd2 isd2 ben benb 0 vin vin 0 aw_core
.control
op
let v_clamp_rel = v(vcc) - v(valley)
let v_preset_rel = v(vcd0) - v(valley)
let r_pre = (v(vcd2) - v(vcd0))/2u
print v_clamp_rel v_preset_rel r_pre
.endc
.end
