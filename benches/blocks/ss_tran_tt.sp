* ss_tran_tt: aw_ss at tt, VIN 3.6 V, 27 C. BEN high from 0; SWEN low until 20 us, then high.
* SS slope (0.2 to 0.6 V), SS at which SSDONE crosses VIN/2, supply current with SWEN low
* (5 to 15 us), while ramping (40 to 80 us), and with BEN low (bias sink off too) 260 to 300 us.
* IB: ideal 2.5 uA sink standing in for aw_bias, stopped with BEN.
* Run from /tmp/aw_run/core:  ngspice -b /work/main/benches/blocks/ss_tran_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/spice/aw_ss.spice
.temp 27
.option seed=1
.param vin=3.6
VIN vin 0 {vin}
VREF vref 0 0.6
VBEN ben 0 PWL(0 {vin} 250u {vin} 250.1u 0)
VBENB benb 0 PWL(0 0 250u 0 250.1u {vin})
VSWEN swen 0 PWL(0 0 20u 0 20.1u {vin} 240u {vin} 240.1u 0)
VSWENB swenb 0 PWL(0 {vin} 20u {vin} 20.1u 0 240u 0 240.1u {vin})
IB ib 0 PWL(0 2.5u 250u 2.5u 250.1u 0)
X1 ss ssdone vref ib ben benb swen swenb vin 0 aw_ss
.control
set num_threads=1
tran 0.05u 300u
meas tran t02 when v(ss)=0.2 rise=1
meas tran t06 when v(ss)=0.6 rise=1
let slope = 0.4/(t06-t02)/1e6*1000
echo "ss_slope_mv_per_us = $&slope"
meas tran t_done when v(ssdone)=1.8 rise=1
meas tran ss_trip find v(ss) when v(ssdone)=1.8 rise=1
meas tran ss_at_240u find v(ss) at=239u
meas tran i_swen_low avg i(vin) from=5u to=15u
meas tran i_ramp avg i(vin) from=40u to=80u
meas tran i_after avg i(vin) from=150u to=200u
meas tran i_off avg i(vin) from=260u to=300u
meas tran ssdone_off find v(ssdone) at=290u
meas tran ss_off find v(ss) at=290u
meas tran ssdone_low_max max v(ssdone) from=1u to=60u
let iu1 = -i_swen_low*1e6
let iu2 = -i_ramp*1e6
let iu3 = -i_after*1e6
let iu4 = -i_off*1e6
echo "i_swen_low_ua = $&iu1  i_ramp_ua = $&iu2  i_after_done_ua = $&iu3  i_ben_low_ua = $&iu4"
.endc
.end
