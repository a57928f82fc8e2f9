ramp.sp: aw_ramp slope, valley and BLANK
* ------------------------------------------------------------------------------------------
* ---- ramp for the model: read in the second period (1.5 to 2.5 us)
.include header.spice
.include cells.spice
.csparam vh={vdd/2}
* ---- CLKH and BEN ideal; IB from aw_bias fed 10 uA
VRP   vinrp 0 {vdd}
VBEN  ben 0 {vdd}
VBENB benb 0 0
VCK   clkh 0 PULSE(0 {vdd} 0.5u 1n 1n {0.5u - 1n} 1u)
VREF  vref 0 0.6
IBIAS 0 ibias 10u
XBIAS ibias ben benb vref ibea ibpwm ib ibss ibprot ibdt xbias_ipre bgood vinrp 0 aw_bias
XRP   clkh ramp blank valley vref ib ben benb vinrp 0 aw_ramp
.options method=gear reltol=1e-4
.control
save v(ramp) v(blank) v(valley)
tran 0.1n 2.6u 0 1n
meas tran t_br when v(blank)=$&vh rise=1 from=1.5u
meas tran t_bf when v(blank)=$&vh fall=1 from=1.5u
meas tran valley avg v(valley) from=1.5u to=2.5u
let v02 = valley + 0.2
* valley + 0.8 V: at ss_cold, 2.7 V the ramp does not reach valley + 1.0 V within the period
let v08 = valley + 0.8
meas tran t02 when v(ramp)=$&v02 rise=1 from=t_bf
meas tran t08 when v(ramp)=$&v08 rise=1 from=t_bf
let t_blank_ns = (t_bf - t_br)*1e9
let slope_v_us = 0.6/(t08 - t02)*1e-6
print valley t_blank_ns slope_v_us
.endc
.end
