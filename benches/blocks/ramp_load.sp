ramp_load.sp: VALLEY buffer with its real load (design review D7)
* ------------------------------------------------------------------------------------------
.include ../../spice/aw_core.spice
VIN vin 0 {vdd}
VREF vref 0 0.6
VREFR vrefr 0 dc 0.6 ac 1 pwl(0 0.6 16u 0.6 16.001u 0.61 26u 0.61 26.001u 0.6)
* dc values: the state at t = 0 (shutdown), which the transient starts from; the AC runs
* after it with BEN high (alter)
VBEN ben 0 dc 0 pwl(0 0 1u 0 1.01u {vdd})
VBENB benb 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.01u 0)
VSWEN swen 0 dc 0 pwl(0 0 5u 0 5.01u {vdd} 20u {vdd} 20.01u 0)
VSWENB swenb 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 5.01u 0 20u 0 20.01u {vdd})
IBR ibr 0 dc 0 pwl(0 0 1u 0 1.01u 10u)
IBE ibe 0 dc 0 pwl(0 0 1u 0 1.01u 10u)
IBP ibp 0 dc 0 pwl(0 0 1u 0 1.01u 10u)
IBS ibs 0 dc 0 pwl(0 0 1u 0 1.01u 2.5u)
VCLK clkr 0 dc 0 pulse(0 1 0.5u 1n 1n 0.499u 1u)
VCKON ckon 0 dc 1 pwl(0 1 12u 1 12.001u 0)
BCLK clkh 0 V = v(clkr)*v(ckon)*v(ben)
VOUTS vout 0 0
XR clkh ramp blank valley vrefr ibr ben benb vin 0 aw_ramp
XCORE vout vref vc ss ssdone valley valley xcore_fb xcore_n1 ibe ibs ben benb swen swenb vin 0 aw_core
XPWM vc ramp pwm ibp ben benb vin 0 aw_pwm
CPWM pwm 0 20f
.control
save v(valley) v(vc) v(ramp) v(blank) v(vin) v(vrefr)
tran 0.5n 30u
let vin_v = v(vin)[0]
set vin_s = "$&vin_v"
meas tran v3 find v(valley) at=3u
meas tran vcpre find v(vc) at=4.95u
meas tran vvpre find v(valley) at=4.95u
set v3_s = "$&v3"
let vc_preset_err_mv = (vcpre - vvpre)*1e3
meas tran fin1 avg v(valley) from=19u to=20u
meas tran pk1 max v(valley) from=16u to=20u
meas tran st1 find v(valley) at=15.99u
meas tran fin2 avg v(valley) from=29u to=30u
meas tran pk2 min v(valley) from=26u to=30u
meas tran st2 find v(valley) at=25.99u
let step_run_mv = (fin1 - st1)*1e3
let overshoot_run_pct = 100*(pk1 - fin1)/(fin1 - st1)
let step_preset_mv = (fin2 - st2)*1e3
let overshoot_preset_pct = 100*(pk2 - fin2)/(fin2 - st2)
print vc_preset_err_mv step_run_mv overshoot_run_pct step_preset_mv overshoot_preset_pct
* biased, clock stopped, SWEN low: the preset load
alter vben dc = $vin_s
alter vbenb dc = 0
alter ibr dc = 10u
alter ibe dc = 10u
alter ibp dc = 10u
alter ibs dc = 2.5u
alter vckon dc = 0
op
let valley_dc_preset_v = v(valley)
let vc_dc_preset_v = v(vc)
let preset_err_mv = ($v3_s - valley_dc_preset_v)*1e3
print valley_dc_preset_v vc_dc_preset_v preset_err_mv
ac dec 40 1k 1g
let t = (6/7)*v(valley)/(1 - (6/7)*v(valley))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_pre when tdb=0 cross=last
meas ac ph_pre find tph when tdb=0 cross=last
meas ac f180_pre when tph=-180
meas ac g180_pre find tdb when tph=-180
meas ac tdc_pre_db find tdb at=1k
let fc_preset_mhz = fc_pre/1e6
let pm_preset_deg = 180 + ph_pre
let gm_preset_db = -g180_pre
print fc_preset_mhz pm_preset_deg gm_preset_db tdc_pre_db
* SWEN high: preset off
alter vswen dc = $vin_s
alter vswenb dc = 0
op
let valley_dc_run_v = v(valley)
print valley_dc_run_v
ac dec 40 1k 1g
let t = (6/7)*v(valley)/(1 - (6/7)*v(valley))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_run when tdb=0 cross=last
meas ac ph_run find tph when tdb=0 cross=last
meas ac f180_run when tph=-180
meas ac g180_run find tdb when tph=-180
let fc_run_mhz = fc_run/1e6
let pm_run_deg = 180 + ph_run
let gm_run_db = -g180_run
print fc_run_mhz pm_run_deg gm_run_db
.endc
.end
