* ------------------------------------------------------------------------------------------
* aw_analog.spice: every analog block, the macro less aw_seq
* ------------------------------------------------------------------------------------------
.include aw_core.spice
.include aw_bias.spice
.include aw_ls.spice
.include aw_ramp.spice
.include aw_pwm.spice
.include aw_dt.spice
.include aw_drv.spice
.include aw_prot.spice
.include aw_pre.spice

.subckt aw_analog VIN GND VDDD SW VOUT VREF IBIAS BIAS_EN SW_EN CLK_VIN SS_DONE BIAS_OK
xls   BIAS_EN SW_EN CLK_VIN SS_DONE BIAS_OK BEN BENB SWEN SWENB CLKH SSDONE BGOOD VDDD VIN GND aw_ls
xbias IBIAS BEN BENB VREF IB_EA IB_PWM IB_RAMP IB_SS IB_PROT IB_DT IB_PRE BGOODI VIN GND aw_bias
xcore VOUT VREF VC SS SSDONE VALLEY VP FB N1 IB_EA IB_SS BEN BENB SWEN SWENB VIN GND aw_core
xpre  PWM BLANK FB N1 SS VREF VP BGOODI BGOOD IB_PRE BEN BENB SWEN SWENB VIN GND aw_pre
xramp CLKH RAMP BLANK VALLEY VREF IB_RAMP BEN BENB VIN GND aw_ramp
xpwm  VC RAMP PWM IB_PWM BEN BENB VIN GND aw_pwm
xprot BLANK SWEN BGOODI SS SWENQ IB_PROT BEN BENB VREF VIN GND aw_prot
xdt   PWM BLANK SWENQ SSDONE GP GN DP DN IB_DT VIN GND aw_dt
xdrv  DP DN SW GP GN VIN GND aw_drv
.ends aw_analog
