pre.sp: aw_pre's SS tracker, duty servo and ready
* ------------------------------------------------------------------------------------------
* ---- loop preset for the model: PRE from BEN's rise at 1 us
.include header.spice
.include cells.spice
.param duty={2.1/vdd}
VIN   vin 0 {vdd}
VBEN  ben 0 PWL(0 0 1u 0 1.01u {vdd})
VBENB benb 0 PWL(0 {vdd} 1u {vdd} 1.01u 0)
VSWB  swenb 0 {vdd}
VVAL  valley 0 0.7
VREF  vref 0 0.6
* ---- FB 0.1 V over VREF, SS runs to its top; P switches from 8 us at the duty that
*   balances the integrator at this FB (VOUT at 3 FB)
VFB   fb 0 0.7
VOUT  vout 0 2.1
VPWM  pwm 0 PULSE(0 {vdd} 8u 1n 1n {duty*1u - 1n} 1u)
VBL   blank 0 0
IB    0 ibias 10u
XB    ibias ben benb vref ibea ibpwm ibramp ibss ibprot ibdt ibpre bgoodi vin 0 aw_bias
XC    vout vref vc ss ssdone valley vp fb n1 ibea ibss ben benb 0 swenb vin 0 aw_core
XP    pwm blank fb n1 ss vref vp bgoodi bgood ibpre ben benb 0 swenb vin 0 aw_pre
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vp) v(fb) v(ss) v(bgood) v(pwm)
tran 2n 30u 0 10n
wrdata pre_tr.dat v(vp) v(fb) v(ss) v(bgood) v(pwm)
.endc
.end
