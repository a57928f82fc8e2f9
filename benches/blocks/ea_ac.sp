ea_ac.sp: aw_ea open-loop AC and supply current
* ------------------------------------------------------------------------------------------
.include ../../spice/aw_ea.spice
VIN vin 0 {vdd}
VREF vref 0 0.6
VSS ss 0 2.0
VVAL valley 0 0.7
VBEN ben 0 PWL(0 {vdd} 50u {vdd} 50.1u 0)
VBENB benb 0 PWL(0 0 50u 0 50.1u {vdd})
VSWEN swen 0 {vdd}
* copy A
IBA iba 0 10u
VINA vina 0 {vdd}
XA vref ss fba vca valley valley iba ben benb swen vina 0 aw_ea
CLA vca 0 0.15p
LA vca xa 1G
CXA xa 0 1
EA fbx 0 xa 0 1
VACA fba fbs DC 0 AC 1
VSHA fbs fbx -0.9
* copy B
IBB ibb 0 10u
XB vref ss fbb vcb valley valley ibb ben benb swen vin 0 aw_ea
VOB vcb 0 1.5
VACB fbb 0 DC 0.6 AC 1
* copy C
IBC ibc 0 10u
XC vref ss fbc vcc valley valley ibc ben benb swen vin 0 aw_ea
VOC vcc 0 DC 1.5 AC 1
LC vcc xc 1G
CXC xc 0 1
EC fbc0 0 xc 0 1
VSHC fbc fbc0 0
.control
op
let vc_op_v = v(vca)
print vc_op_v
ac dec 50 10 1g
let a = v(vca)
let adb = db(a)
let gmv = -i(vob)
meas ac a_dc_db find adb at=10
meas ac gm1k find gmv at=1k
meas ac ugf when adb=0
let ph = 180/pi*cph(a)
let phr = ph - ph[0]
meas ac phr_ugf find phr when adb=0
let pm_ugf_deg = 180 + phr_ugf
let yo = i(voc)
let go = -real(yo)
let co = -imag(yo)/(2*pi*frequency)
meas ac go_1k find go at=1k
meas ac co_1m find co at=1meg
let gm_us = gm1k*1e6
let ugf_mhz = ugf/1e6
let ro_mohm = 1/go_1k/1e6
let cout_pf = co_1m*1e12
let gbw_015_mhz = gm1k/(2*pi*(co_1m+0.15e-12))/1e6
print a_dc_db gm_us ugf_mhz pm_ugf_deg ro_mohm cout_pf gbw_015_mhz
tran 0.1u 100u
meas tran i_on avg i(vina) from=20u to=40u
meas tran i_off avg i(vina) from=80u to=100u
let iea_on_ua = -i_on*1e6
let iea_off_na = (-i_off - 10e-6)*1e9
print iea_on_ua iea_off_na
.endc
.end
