* drv_leak_ff_hot.sp -- aw_drv shutdown leakage: ff, 5.0 V, 85 C, DP and DN low (both switches off).
* SW held at 0 V (the off bench loads VOUT with a resistor, so SW sits near 0 V: MP and its
* drain junction see the full 5 V), then at 1.8 V. Current from VIN and into SW, averaged over
* a transient (not an operating point). Run from /tmp/aw_run/power.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.option seed=1
.include /work/main/spice/aw_drv.spice
VIN vin 0 5.0
VDP dp 0 0
VDN dn 0 0
XDRV dp dn sw gp gn vin 0 aw_drv
VSW sw 0 PWL(0 0 10u 0 10.1u 1.8 20u 1.8)
.control
set num_threads=1
save i(vin) i(vsw) v(gp) v(gn)
tran 10n 20u
meas tran iin_sw0 avg i(vin) from=5u to=10u
meas tran isw_sw0 avg i(vsw) from=5u to=10u
meas tran iin_sw18 avg i(vin) from=15u to=20u
meas tran isw_sw18 avg i(vsw) from=15u to=20u
echo "RESULTS drv_leak_ff_hot.sp (ff, 5.0 V, 85 C, gates off); uA; iin = drawn from VIN, isw = into the SW pin from the holding source"
let iin_sw0_ua = -iin_sw0*1e6
let isw_sw0_ua = isw_sw0*1e6
let iin_sw18_ua = -iin_sw18*1e6
let isw_sw18_ua = isw_sw18*1e6
print iin_sw0_ua isw_sw0_ua iin_sw18_ua isw_sw18_ua
.endc
.end
