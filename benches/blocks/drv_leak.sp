drv_leak.sp: aw_drv leakage, both switches off
* ------------------------------------------------------------------------------------------
VIN vin 0 {vdd}
VDP dp 0 0
VDN dn 0 0
XDRV dp dn sw gp gn vin 0 aw_drv
VSW sw 0 PWL(0 0 10u 0 10.1u 1.8 20u 1.8)
.control
save i(vin) i(vsw) v(gp) v(gn)
tran 10n 20u
meas tran iin_sw0 avg i(vin) from=5u to=10u
meas tran isw_sw0 avg i(vsw) from=5u to=10u
meas tran iin_sw18 avg i(vin) from=15u to=20u
meas tran isw_sw18 avg i(vsw) from=15u to=20u
* iin: drawn from VIN; isw: into the SW pin from the holding source (uA)
let iin_sw0_ua = -iin_sw0*1e6
let isw_sw0_ua = isw_sw0*1e6
let iin_sw18_ua = -iin_sw18*1e6
let isw_sw18_ua = isw_sw18*1e6
print iin_sw0_ua isw_sw0_ua iin_sw18_ua isw_sw18_ua
.endc
.end
