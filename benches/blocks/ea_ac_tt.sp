* ea_ac_tt: aw_ea open-loop AC and supply current at tt, VIN 3.6 V, 27 C
* Copy A: VC loaded by 0.15 pF (comparator input), DC loop closed through 1 GH so VC sits at 1.5 V:
*   open-loop gain A(f), DC gain, unity-gain frequency.
* Copy B: VC held at 1.5 V by a 0 V AC-grounded source: gm = i(VC)/v(FB).
* Copy C: inputs quiet, VC driven: output resistance and output capacitance.
* Supply current of copy A (VINA), IB's 10 uA included: transient, BEN high (averaged 20 to 40 us) and BEN low (80 to 100 us; the bench's ideal 10 uA IB sink keeps running then and is subtracted).
* Run from /tmp/aw_run/core:  ngspice -b /work/main/benches/blocks/ea_ac_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/spice/aw_ea.spice
.temp 27
.option seed=1
.param vin=3.6
VIN vin 0 {vin}
VREF vref 0 0.6
VSS ss 0 2.0
VVAL valley 0 0.7
VBEN ben 0 PWL(0 {vin} 50u {vin} 50.1u 0)
VBENB benb 0 PWL(0 0 50u 0 50.1u {vin})
VSWEN swen 0 {vin}
* copy A
IBA iba 0 10u
VINA vina 0 {vin}
XA vref ss fba vca valley iba ben benb swen vina 0 aw_ea
CLA vca 0 0.15p
LA vca xa 1G
CXA xa 0 1
EA fbx 0 xa 0 1
VACA fba fbs DC 0 AC 1
VSHA fbs fbx -0.9
* copy B
IBB ibb 0 10u
XB vref ss fbb vcb valley ibb ben benb swen vin 0 aw_ea
VOB vcb 0 1.5
VACB fbb 0 DC 0.6 AC 1
* copy C
IBC ibc 0 10u
XC vref ss fbc vcc valley ibc ben benb swen vin 0 aw_ea
VOC vcc 0 DC 1.5 AC 1
LC vcc xc 1G
CXC xc 0 1
EC fbc0 0 xc 0 1
VSHC fbc fbc0 0
.control
set num_threads=1
op
print v(vca) v(fba) v(xa.f1) v(xa.f2) v(xa.d1) v(xa.vcn) v(xa.vcp) v(xa.vbn) v(xa.tail) i(vob)
ac dec 50 10 1g
let a = v(vca)
let adb = db(a)
let gmv = -i(vob)
meas ac a_dc find adb at=10
meas ac gm1k find gmv at=1k
meas ac ugf when adb=0
let ph = 180/pi*cph(a)
meas ac ph_ugf find ph when adb=0
let yo = i(voc)
let go = -real(yo)
let co = -imag(yo)/(2*pi*frequency)
meas ac go_1k find go at=1k
meas ac co_1m find co at=1meg
let ro = 1/go_1k
print a_dc gm1k ugf ph_ugf ro co_1m
let gbw_015 = gm1k/(2*pi*(co_1m+0.15e-12))
print gbw_015
tran 0.1u 100u
meas tran i_on avg i(vina) from=20u to=40u
meas tran i_off avg i(vina) from=80u to=100u
let iea_on = -i_on
let iea_off = -i_off - 10e-6
print iea_on iea_off
.endc
.end
