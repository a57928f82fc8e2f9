* pwm_ss_hot.sp -- block bench of aw_pwm at ss_hot (ss, VIN 2.7 V, 85 C)
* Stand-ins: IB is an ideal 10 uA sink (aw_bias), BEN/BENB ideal sources (aw_ls).
* Step test: RAMP held at 0.6, 1.3, 2.2 V; VC steps from -100 mV to +20 mV (PWM rise)
*   and from +100 mV to -20 mV (PWM fall): delay from VC crossing RAMP to PWM at VIN/2.
* Ramp test: RAMP 1 MHz 0.7 -> 1.9 V (1.333 V/us), VC 1.3 V: delay after the crossing.
* Current: average VIN current (IB's 10 uA included), VC 100 mV above / below RAMP;
*   BEN low from 25 us: average VIN current 27-28 us and PWM level.
* Input capacitance at VC: AC 1 MHz at the operating point, VC 100 mV below and above RAMP.
* Run from /tmp/aw_run/timing:  ngspice -b /work/main/benches/blocks/pwm_ss_hot.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /work/main/spice/aw_pwm.spice
.temp 85
.option seed=1
.param vin=2.7
VVIN VIN 0 {vin}
VBEN BEN 0 pwl(0 {vin} 25u {vin} 25.01u 0)
VBENB BENB 0 pwl(0 0 25u 0 25.01u {vin})
IIB IB 0 pwl(0 10u 25u 10u 25.01u 0)
VVC VC 0 dc 0 ac 1 pwl(0.000000e+00 0.5000 2.000000e-06 0.5000 2.001000e-06 0.6200 3.500000e-06 0.6200 3.501000e-06 0.7000 4.000000e-06 0.7000 4.001000e-06 0.5800 5.500000e-06 0.5800 5.501000e-06 0.5000 6.500000e-06 0.5000 6.510000e-06 1.2000 8.000000e-06 1.2000 8.001000e-06 1.3200 9.500000e-06 1.3200 9.501000e-06 1.4000 1.000000e-05 1.4000 1.000100e-05 1.2800 1.150000e-05 1.2800 1.150100e-05 1.2000 1.250000e-05 1.2000 1.251000e-05 2.1000 1.400000e-05 2.1000 1.400100e-05 2.2200 1.550000e-05 2.2200 1.550100e-05 2.3000 1.600000e-05 2.3000 1.600100e-05 2.1800 1.750000e-05 2.1800 1.750100e-05 2.1000 1.850000e-05 2.1000 1.851000e-05 1.3000)
VRAMP RAMPX 0 pwl(0.000000e+00 0.6000 6.500000e-06 0.6000 6.510000e-06 1.3000 1.250000e-05 1.3000 1.251000e-05 2.2000 1.850000e-05 2.2000 1.851000e-05 0.7000 1.900000e-05 0.7000 1.990000e-05 1.9000 1.995000e-05 0.7000 2.000000e-05 0.7000 2.090000e-05 1.9000 2.095000e-05 0.7000 2.100000e-05 0.7000 2.190000e-05 1.9000 2.195000e-05 0.7000 2.200000e-05 0.7000 2.290000e-05 1.9000 2.295000e-05 0.7000 2.300000e-05 0.7000 2.390000e-05 1.9000 2.395000e-05 0.7000 2.500000e-05 0.7000)
VOFS RAMP RAMPX dc 0
X1 VC RAMP PWM IB BEN BENB VIN 0 aw_pwm
CL PWM 0 20f
.control
set num_threads=1
save v(pwm) v(vc) v(ramp) i(vvin) i(vvc)
op
ac lin 1 1meg 1meg
let cin_lo = imag(i(vvc))/(2*pi*1e6)
print -cin_lo
alter VOFS dc = -0.2
ac lin 1 1meg 1meg
let cin_hi = imag(i(vvc))/(2*pi*1e6)
print -cin_hi
alter VOFS dc = 0
tran 0.2n 28u
meas tran tr_600 trig v(vc) val=0.6 rise=1 td=1.9000e-06 targ v(pwm) val=1.35 rise=1 td=1.9000e-06
meas tran tf_600 trig v(vc) val=0.6 fall=1 td=3.9000e-06 targ v(pwm) val=1.35 fall=1 td=3.9000e-06
meas tran ihi_600 avg i(vvin) from=3.6000e-06 to=3.9500e-06
meas tran ilo_600 avg i(vvin) from=5.6000e-06 to=6.4000e-06
meas tran tr_1300 trig v(vc) val=1.3 rise=1 td=7.9000e-06 targ v(pwm) val=1.35 rise=1 td=7.9000e-06
meas tran tf_1300 trig v(vc) val=1.3 fall=1 td=9.9000e-06 targ v(pwm) val=1.35 fall=1 td=9.9000e-06
meas tran ihi_1300 avg i(vvin) from=9.6000e-06 to=9.9500e-06
meas tran ilo_1300 avg i(vvin) from=1.1600e-05 to=1.2400e-05
meas tran tr_2200 trig v(vc) val=2.2 rise=1 td=1.3900e-05 targ v(pwm) val=1.35 rise=1 td=1.3900e-05
meas tran tf_2200 trig v(vc) val=2.2 fall=1 td=1.5900e-05 targ v(pwm) val=1.35 fall=1 td=1.5900e-05
meas tran ihi_2200 avg i(vvin) from=1.5600e-05 to=1.5950e-05
meas tran ilo_2200 avg i(vvin) from=1.7600e-05 to=1.8400e-05
meas tran tramp_f trig v(ramp) val=1.3 rise=1 td=21.5u targ v(pwm) val=1.35 fall=1 td=21.5u
meas tran tramp_r trig v(ramp) val=1.3 fall=1 td=21.5u targ v(pwm) val=1.35 rise=1 td=21.5u
meas tran ioff avg i(vvin) from=27u to=28u
meas tran pwm_off max v(pwm) from=26u to=28u
let iq_hi_ua = -ihi_1300*1e6
let iq_lo_ua = -ilo_1300*1e6
let ioff_na = -ioff*1e9
print iq_hi_ua iq_lo_ua ioff_na pwm_off
.endc
.end
