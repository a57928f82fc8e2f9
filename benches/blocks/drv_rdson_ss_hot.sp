* drv_rdson_ss_hot.sp -- aw_drv DC bench: 0.2 A forced through each switch, ss, 2.7 V, 85 C (R5).
* Two instances: XA with MP on (DP high) sourcing 0.2 A out of SW; XB with MN on (DN high)
* sinking 0.2 A into SW. Rdson = drop / 0.2 A. Run from /tmp/aw_run/power.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85
.option seed=1
.include /work/main/spice/aw_drv.spice
VIN vin 0 2.7
XA vin 0 swa gpa gna vin 0 aw_drv
IA swa 0 0.2
XB 0 vin swb gpb gnb vin 0 aw_drv
IB vin swb 0.2
.control
set num_threads=1
op
echo "RESULTS drv_rdson_ss_hot.sp (ss, 2.7 V, 85 C, 0.2 A)"
let rdson_mp = (v(vin)-v(swa))/0.2
let rdson_mn = v(swb)/0.2
print rdson_mp rdson_mn v(gpa) v(gnb)
.endc
.end
