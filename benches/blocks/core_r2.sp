core_r2.sp: realised network against the ideal (design review R2)
* ------------------------------------------------------------------------------------------
.include ../../spice/aw_core.spice
VIN vin 0 {vdd}
VREF vref 0 0.6
VVAL valley 0 0.7
VBEN ben 0 {vdd}
VBENB benb 0 0
VSWEN swen 0 {vdd}
VSWENB swenb 0 0
IBE ibe 0 10u
IBS ibs 0 2.5u
IBP ibp 0 10u
VRAMP ramp 0 1.3
* real
XCORE vout vref vc ss ssdone valley valley xcore_fb xcore_n1 ibe ibs ben benb swen swenb vin 0 aw_core
XPWM vc ramp pwm ibp ben benb vin 0 aw_pwm
CPWM pwm 0 20f
LS vc xs 1G
CS xs 0 1
ES vo1 0 xs 0 1
VAC vout vo1 DC 0.3 AC 1
* ideal
XCI vouti fbi vci xci_n1 0 aw_comp
EI vci 0 vref fbi 1e6
LSI vci xsi 1G
CSI xsi 0 1
ESI vo1i 0 xsi 0 1
VACI vouti vo1i DC 0.3 AC 1
.control
op
let vc_op_v = v(vc)
let vout_op_v = v(vout)
let ss_op_v = v(ss)
print vc_op_v vout_op_v ss_op_v
ac dec 100 10k 3meg
let hr = v(vc)/v(vout)
let hi = v(vci)/v(vouti)
let r = hr/hi
let pe = 180/pi*cph(r)
let ge = db(r)
meas ac ph_err_50k find pe at=50k
meas ac ph_err_100k find pe at=100k
meas ac ph_err_120k find pe at=120k
meas ac ph_err_200k find pe at=200k
meas ac ph_err_1m find pe at=1meg
meas ac g_err_50k find ge at=50k
meas ac g_err_100k find ge at=100k
meas ac g_err_200k find ge at=200k
meas ac g_err_1m find ge at=1meg
meas ac ph_err_min_to_120k min pe from=10k to=120k
meas ac g_err_min_to_120k min ge from=10k to=120k
meas ac g_err_max_to_120k max ge from=10k to=120k
meas ac ph_err_min_to_160k min pe from=10k to=160k
meas ac ph_err_160k find pe at=160k
meas ac ph_err_min_to_200k min pe from=10k to=200k
meas ac g_err_min_to_200k min ge from=10k to=200k
meas ac g_err_max_to_200k max ge from=10k to=200k
let hdb = db(hi)
meas ac ideal_db_100k find hdb at=100k
* worst lag and gain error up to 120 kHz (2 fc at 2.7 V), 160 kHz (3.6 V) and 200 kHz (5.0 V)
let lag_a = -ph_err_min_to_120k
let lag_b = -ph_err_120k
let lag_120k_deg = (lag_a + lag_b + abs(lag_a - lag_b))/2
let gerr_a = abs(g_err_min_to_120k)
let gerr_b = abs(g_err_max_to_120k)
let gerr_120k_db = (gerr_a + gerr_b + abs(gerr_a - gerr_b))/2
let lag_a = -ph_err_min_to_160k
let lag_b = -ph_err_160k
let lag_160k_deg = (lag_a + lag_b + abs(lag_a - lag_b))/2
let lag_a = -ph_err_min_to_200k
let lag_b = -ph_err_200k
let lag_200k_deg = (lag_a + lag_b + abs(lag_a - lag_b))/2
let gerr_a = abs(g_err_min_to_200k)
let gerr_b = abs(g_err_max_to_200k)
let gerr_200k_db = (gerr_a + gerr_b + abs(gerr_a - gerr_b))/2
print lag_120k_deg gerr_120k_db lag_160k_deg lag_200k_deg gerr_200k_db
.endc
.end
