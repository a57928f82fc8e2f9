bias.sp: aw_bias outputs, shutdown pin and bias at wake
* ------------------------------------------------------------------------------------------
* gear: the trapezoidal rule crawled at ff, 85 C, 2.7 V (pins ringing in shutdown)
.options method=gear
.include ../sources.spice
vin CELL 0 {vdd}
VBEN ben 0 PWL(0 0 5u 0 5.003u {vdd} 25u {vdd} 25.003u 0)
VBENB benb 0 PWL(0 {vdd} 5u {vdd} 5.003u 0 25u 0 25.003u {vdd})
.model dclx d(is=1e-14)
IBB 0 ibb 10u
DCB ibb vclx dclx
IBC 0 ibc 10u
DCC ibc vclx dclx
IBP 0 ibp 10u
DCP ibp vclx dclx
VCLX vclx 0 {vdd}
CPAD ibp 0 1p
XA IBIAS ben benb VREF eaa pwa rpa ssa pra dta xa_ipre bga VIN 0 aw_bias
XB ibb ben benb VREF eab pwb rpb ssb prb dtb xb_ipre bgb VIN 0 aw_bias
XC ibc ben benb VREF eac pwc rpc ssc prc dtc xc_ipre bgc VIN 0 aw_bias
XP ibp ben benb VREF eap pwp rpp ssp prp dtp xp_ipre bgp VIN 0 aw_bias
* IB_PROT (aw_prot's unit) and IB_DT (aw_dt's) of each instance held as its IB_SS, and read
VEAA eaa 0 1.0
VPWA pwa 0 1.0
VRPA rpa 0 1.0
VSSA ssa 0 1.0
VPRA pra 0 1.0
VDTA dta 0 1.0
VEAB eab 0 {vdd-1}
VPWB pwb 0 {vdd-1}
VRPB rpb 0 {vdd-1}
VSSB ssb 0 {vdd-1}
VPRB prb 0 {vdd-1}
VDTB dtb 0 {vdd-1}
VEAC eac 0 0.5
VPWC pwc 0 0.5
VRPC rpc 0 0.5
VSSC ssc 0 0.5
VPRC prc 0 0.5
VDTC dtc 0 0.5
VEAP eap 0 1.0
VPWP pwp 0 1.0
VRPP rpp 0 1.0
VSSP ssp 0 1.0
VPRP prp 0 1.0
VDTP dtp 0 1.0
.control
save v(ibias) v(ibb) v(ibp) i(vin) i(veaa) i(vpwa) i(vrpa) i(vssa) i(veab) i(vpwb) i(vrpb) i(vssb)
+ i(veac) i(vpwc) i(vrpc) i(vssc) i(veap) i(vpra) i(vprb) i(vprc) i(vdta) i(vdtb) i(vdtc)
tran 5n 40u 0 5n
* currents sunk by each output: a 1.0 V, b VIN - 1 V, c 0.5 V (uA with BEN high, nA with BEN low)
foreach o ea pw rp ss pr dt
  foreach k a b c
    meas tran on avg i(v$o$k) from=15u to=24u
    meas tran off avg i(v$o$k) from=30u to=39u
    let on_ua_$o$k = -on*1e6
    let off_na_$o$k = -off*1e9
    print on_ua_$o$k off_na_$o$k
  end
end
meas tran ib_pin_off_v avg v(ibias) from=2u to=4.5u
meas tran ib_pin_on_v avg v(ibias) from=15u to=24u
meas tran ibp_pin_off_v avg v(ibp) from=2u to=4.5u
meas tran ib_pin_off2_v avg v(ibias) from=30u to=39u
* the wake: A with the bench's source, P with 1 pF on the pin
foreach k a p
  meas tran fin avg i(vea$k) from=15u to=24u
  meas tran pk min i(vea$k) from=5u to=10u
  let outside = time*(abs(i(vea$k)/fin - 1) gt 0.01)
  meas tran tlast max outside from=5u to=24u
  let wake_peak_ratio_$k = pk/fin
  let wake_t99_us_$k = tlast*1e6 - 5
  meas tran at1 find i(vea$k) at=6u
  let wake_ratio_1us_$k = at1/fin
  print wake_peak_ratio_$k wake_t99_us_$k wake_ratio_1us_$k
end
meas tran iin_on avg i(vin) from=15u to=24u
meas tran iin_off avg i(vin) from=30u to=39u
let vin_on_ua = -iin_on*1e6
let vin_off_na = -iin_off*1e9
print vin_on_ua vin_off_na ib_pin_off_v ib_pin_on_v ibp_pin_off_v ib_pin_off2_v
.endc
.end
