* core_r2_tt: review R2 bench at tt, VIN 3.6 V, 27 C: aw_ea + aw_comp with VC loaded by 0.15 pF
* (aw_pwm input stand-in), VC/VOUT against the same aw_comp driven by an ideal amplifier
* (gain 1e6, no poles), 10 kHz to 3 MHz. Prints the phase and gain error of the real over the
* ideal transfer at several frequencies and the worst up to 2*fc (fc 60.8 kHz at 2.7 V and
* 99.6 kHz at 5.0 V from loop_design.py: checked up to 200 kHz).
* DC: each VOUT is 1.8 V plus a servo term from VC through 1 GH into 1 F (open at AC), so VC
* settles near 1.5 V without touching the AC transfer.
* Run from /tmp/aw_run/core:  ngspice -b /work/main/benches/blocks/core_r2_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/spice/aw_ea.spice
.include /work/main/spice/aw_comp.spice
.temp 27
.option seed=1
VIN vin 0 3.6
VREF vref 0 0.6
VSS ss 0 2.0
VVAL valley 0 0.7
VBEN ben 0 3.6
VBENB benb 0 0
VSWEN swen 0 3.6
IB ib 0 10u
* real
XEA vref ss fb vc valley ib ben benb swen vin 0 aw_ea
XCP vout fb vc 0 aw_comp
CL vc 0 0.15p
LS vc xs 1G
CS xs 0 1
ES vo1 0 xs 0 1
VAC vout vo1 DC 0.3 AC 1
* ideal
XCI vouti fbi vci 0 aw_comp
EI vci 0 vref fbi 1e6
LSI vci xsi 1G
CSI xsi 0 1
ESI vo1i 0 xsi 0 1
VACI vouti vo1i DC 0.3 AC 1
.control
set num_threads=1
op
print v(vc) v(vout) v(fb) v(vci) v(vouti)
ac dec 100 10k 3meg
let hr = v(vc)/v(vout)
let hi = v(vci)/v(vouti)
let r = hr/hi
let pe = 180/pi*cph(r)
let ge = db(r)
meas ac ph_err_50k find pe at=50k
meas ac ph_err_100k find pe at=100k
meas ac ph_err_200k find pe at=200k
meas ac ph_err_300k find pe at=300k
meas ac ph_err_1m find pe at=1meg
meas ac g_err_50k find ge at=50k
meas ac g_err_100k find ge at=100k
meas ac g_err_200k find ge at=200k
meas ac g_err_1m find ge at=1meg
meas ac ph_err_min_to_200k min pe from=10k to=200k
meas ac g_err_min_to_200k min ge from=10k to=200k
meas ac g_err_max_to_200k max ge from=10k to=200k
let hdb = db(hi)
meas ac ideal_db_100k find hdb at=100k
.endc
.end
