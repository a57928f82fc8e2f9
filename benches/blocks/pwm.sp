pwm.sp: aw_pwm delay and current
* ------------------------------------------------------------------------------------------
VVIN VIN 0 {vdd}
VBEN BEN 0 pwl(0 {vdd} 25u {vdd} 25.01u 0)
VBENB BENB 0 pwl(0 0 25u 0 25.01u {vdd})
IIB IB 0 pwl(0 10u 25u 10u 25.01u 0)
VVC VC 0 dc 0 ac 1 pwl(0 0.5 2u 0.5 2.001u 0.62 3.5u 0.62 3.501u 0.7 4u 0.7 4.001u 0.58
+ 5.5u 0.58 5.501u 0.5 6.5u 0.5 6.51u 1.2 8u 1.2 8.001u 1.32 9.5u 1.32 9.501u 1.4 10u 1.4
+ 10.001u 1.28 11.5u 1.28 11.501u 1.2 12.5u 1.2 12.51u 2.1 14u 2.1 14.001u 2.22 15.5u 2.22
+ 15.501u 2.3 16u 2.3 16.001u 2.18 17.5u 2.18 17.501u 2.1 18.5u 2.1 18.51u 1.3)
VRAMP RAMPX 0 pwl(0 0.6 6.5u 0.6 6.51u 1.3 12.5u 1.3 12.51u 2.2 18.5u 2.2 18.51u 0.7 19u 0.7
+ 19.9u 1.9 19.95u 0.7 20u 0.7 20.9u 1.9 20.95u 0.7 21u 0.7 21.9u 1.9 21.95u 0.7 22u 0.7
+ 22.9u 1.9 22.95u 0.7 23u 0.7 23.9u 1.9 23.95u 0.7 25u 0.7)
VOFS RAMP RAMPX dc 0
X1 VC RAMP PWM IB BEN BENB VIN 0 aw_pwm
* the dead-time logic's input gate
CL PWM 0 20f
.control
save v(pwm) v(vc) v(ramp) v(vin) i(vvin) i(vvc)
op
ac lin 1 1meg 1meg
let cin_lo_ff = -imag(i(vvc))/(2*pi*1e6)*1e15
print cin_lo_ff
alter VOFS dc = -0.2
ac lin 1 1meg 1meg
let cin_hi_ff = -imag(i(vvc))/(2*pi*1e6)*1e15
print cin_hi_ff
alter VOFS dc = 0
tran 0.2n 28u
let vh = v(vin)[0]/2
echo "PWM threshold VIN/2 = $&vh V"
meas tran tr_600 trig v(vc) val=0.6 rise=1 td=1.9u targ v(pwm) val=$&vh rise=1 td=1.9u
meas tran tf_600 trig v(vc) val=0.6 fall=1 td=3.9u targ v(pwm) val=$&vh fall=1 td=3.9u
meas tran tr_1300 trig v(vc) val=1.3 rise=1 td=7.9u targ v(pwm) val=$&vh rise=1 td=7.9u
meas tran tf_1300 trig v(vc) val=1.3 fall=1 td=9.9u targ v(pwm) val=$&vh fall=1 td=9.9u
meas tran tr_2200 trig v(vc) val=2.2 rise=1 td=13.9u targ v(pwm) val=$&vh rise=1 td=13.9u
meas tran tf_2200 trig v(vc) val=2.2 fall=1 td=15.9u targ v(pwm) val=$&vh fall=1 td=15.9u
meas tran tramp_f trig v(ramp) val=1.3 rise=1 td=21.5u targ v(pwm) val=$&vh fall=1 td=21.5u
meas tran ihi avg i(vvin) from=9.6u to=9.95u
meas tran ilo avg i(vvin) from=11.6u to=12.4u
meas tran ioff avg i(vvin) from=27u to=28u
meas tran pwm_off_v max v(pwm) from=26u to=28u
let rise_600_ns = tr_600*1e9
let fall_600_ns = tf_600*1e9
let rise_1300_ns = tr_1300*1e9
let fall_1300_ns = tf_1300*1e9
let rise_2200_ns = tr_2200*1e9
let fall_2200_ns = tf_2200*1e9
let ramp_fall_ns = tramp_f*1e9
let iq_hi_ua = -ihi*1e6
let iq_lo_ua = -ilo*1e6
let ioff_na = -ioff*1e9
print rise_600_ns fall_600_ns rise_1300_ns fall_1300_ns rise_2200_ns fall_2200_ns ramp_fall_ns
print iq_hi_ua iq_lo_ua ioff_na pwm_off_v
.endc
.end
