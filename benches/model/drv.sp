drv.sp: aw_dt and aw_drv into a constant current at 1 MHz
* ------------------------------------------------------------------------------------------
* ---- power stage for the model: delays, dead times, Rdson, diode, gate charge
* ---- read in the second period (1 to 2 us) by model/aw_measure.py
.include header.spice
.include cells.spice
.param i0=0.1 tbl=0.12u ton={1.8/vdd*1u}
.csparam i0c={i0}
* ---- stimulus: BLANK 0 to 0.12 us, PWM high from 20 ns to BLANK's end + D T
VIN   vin 0 {vdd}
VSWEN swen 0 {vdd}
VBL   blank 0 PULSE(0 {vdd} 0 1n 1n {tbl - 1n} 1u)
VPWM  pwm 0 PULSE(0 {vdd} 20n 1n 1n {tbl + ton - 20n} 1u)
* IB_DT from aw_bias on its own supply, so that VIN's current is the stage's alone
VINB  vinb 0 {vdd}
VBEN  ben 0 {vdd}
VBENB benb 0 0
VREF  vref 0 0.6
IBIAS 0 ibias 10u
XBIAS ibias ben benb vref ibea ibpwm ibramp ibss ibprot ibdt xbias_ipre bgood vinb 0 aw_bias
XDT   pwm blank swen 0 gp gn dp dn ibdt vin 0 aw_dt
XDRV  dp dn sw gp gn vin 0 aw_drv
ISW   sw 0 {i0}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(sw) v(blank) v(pwm) v(vin) i(vin) @m.xdrv.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.1n 2u 0 0.2n
let i_gate = -i(vin) - @m.xdrv.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
let p_net = -i(vin)*v(vin) - v(sw)*$&i0c
wrdata drv_tr.dat v(sw) v(blank) v(pwm) v(vin) i_gate p_net
.endc
.end
