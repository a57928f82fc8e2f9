pwm.sp: aw_pwm delay after the ramp crosses VC
* ------------------------------------------------------------------------------------------
* ---- comparator for the model: delay at the corner's duty, VC's input capacitance
.include header.spice
.include cells.spice
.param vcx={0.7 + 1.2*(1.8/vdd)/0.9}
.csparam vh={vdd/2}
.csparam vcc={vcx}
* ---- VC at the corner's duty; ramp 0.7 to 1.9 V from BLANK's end
VVIN  vin 0 {vdd}
VBEN  ben 0 {vdd}
VBENB benb 0 0
VREF  vref 0 0.6
IBIAS 0 ibias 10u
XBIAS ibias ben benb vref ibea ib ibramp ibss ibprot ibdt xbias_ipre bgood vin 0 aw_bias
VVC   vc 0 dc {vcx} ac 1
VRAMP ramp 0 PULSE(0.7 1.9 0.12u 0.9u 1n 0 1u)
X1    vc ramp pwm ib ben benb vin 0 aw_pwm
* ---- aw_dt's input gate
CL    pwm 0 20f
.options method=gear reltol=1e-4
.control
save v(pwm) v(ramp) i(vvin) i(vvc)
op
ac lin 1 1meg 1meg
let c_vc = -imag(i(vvc))/(2*pi*1e6)
print c_vc
tran 0.1n 2u 0 0.5n
meas tran t_x when v(ramp)=$&vcc rise=1 from=1.1u
meas tran t_f when v(pwm)=$&vh fall=1 from=1.1u
let t_cmp_ns = (t_f - t_x)*1e9
print t_cmp_ns
.endc
.end
