pre_servo.sp: aw_pre duty servo into a charged output
* ------------------------------------------------------------------------------------------
.include ../../spice/aw_core.spice
.include ../../spice/aw_bias.spice
.include ../../spice/aw_ramp.spice
.include ../../spice/aw_pwm.spice
.include ../../spice/aw_pre.spice

* ---- held output: 1.8 V, or --at vout_held=V
.param vout_held=1.8

* ---- supplies and bench sources
vin    VIN 0 {vdd}
vrefs  VREFS 0 0.6
rref   VREFS VREF 40k
ibias  0 IBIAS 10u
dcl    IBIAS ibcl dcl
vcl    ibcl 0 {vdd}
.model dcl d(is=1e-14)
vben   BENS 0 pwl(0 0 2u 0 2.001u {vdd})
rben   BENS BEN 200
vbenb  BENBS 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rbenb  BENBS BENB 200
vswen  SWENS 0 0
rswen  SWENS SWEN 200
vswenb SWENBS 0 {vdd}
rswenb SWENBS SWENB 200
vclk   CLKS 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk   CLKS CLKH 200
vouts  VOUTS 0 {vout_held}
rout   VOUTS VOUT 0.1

* ---- blocks
xbias IBIAS BEN BENB VREF IB_EA IB_PWM IB_RAMP IB_SS VIN VIN IB_PRE BGOODI VIN 0 aw_bias
xcore VOUT VREF VC SS SSDONE VALLEY VP FB N1 IB_EA IB_SS BEN BENB SWEN SWENB VIN 0 aw_core
xramp CLKH RAMP BLANK VALLEY VREF IB_RAMP BEN BENB VIN 0 aw_ramp
xpwm  VC RAMP PWM IB_PWM BEN BENB VIN 0 aw_pwm
xpre  PWM BLANK FB N1 SS VREF VP BGOODI BGOOD IB_PRE BEN BENB SWEN SWENB VIN 0 aw_pre
* aw_dt's inputs and aw_ls's down path
cpwm  PWM 0 20f
cblk  BLANK 0 20f
cbg   BGOOD 0 20f

.options method=gear reltol=1e-4
.control
save v(VC) v(VP) v(FB) v(N1) v(SS) v(PWM) v(BLANK) v(BGOOD) v(BGOODI) v(xpre.xb) v(VIN) v(VOUT)
tran 1n 120u
set wr_singlescale
set wr_vecnames
wrdata pre_servo.dat v(VC) v(VP) v(FB) v(N1) v(SS) v(PWM) v(BLANK) v(BGOOD) v(BGOODI) v(xpre.xb) v(VIN) v(VOUT)
.endc
.end
