* bias_tt.sp -- aw_bias block bench: tt, 3.6 V, 27 C, mismatch off (tt, no _mm).
* Three instances: XA with every output held at 1.0 V, XB at VIN - 1 V = 2.6 V, XC at 0.5 V
* (the low end of the compliance). Each gets its
* own 10 uA into IBIAS (ideal source plus a diode clamp from IBIAS to VIN: finite compliance).
* BEN high to 20 us, then low (BENB the complement): output currents with BEN high and low,
* VIN current and IBIAS pin voltage, all averaged over transient windows. Run from /tmp/aw_run/power.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option seed=1
.include /work/main/spice/aw_bias.spice
.model dclamp d(is=1e-14 n=1)
.param vdd=3.6
VIN vin 0 {vdd}
VBEN ben 0 PWL(0 {vdd} 20u {vdd} 20.01u 0)
VBENB benb 0 PWL(0 0 20u 0 20.01u {vdd})
IBA 0 iba 10u
DCA iba vin dclamp
IBB 0 ibb 10u
DCB ibb vin dclamp
IBC 0 ibc 10u
DCC ibc vin dclamp
XA iba ben benb eaa pwa rpa ssa vin 0 aw_bias
XB ibb ben benb eab pwb rpb ssb vin 0 aw_bias
XC ibc ben benb eac pwc rpc ssc vin 0 aw_bias
VEA eaa 0 1.0
VPA pwa 0 1.0
VRA rpa 0 1.0
VSA ssa 0 1.0
VEB eab 0 {vdd-1}
VPB pwb 0 {vdd-1}
VRB rpb 0 {vdd-1}
VSB ssb 0 {vdd-1}
VEC eac 0 0.5
VPC pwc 0 0.5
VRC rpc 0 0.5
VSC ssc 0 0.5
.control
set num_threads=1
save iba ibb i(vin) i(vea) i(vpa) i(vra) i(vsa) i(veb) i(vpb) i(vrb) i(vsb) i(vec) i(vpc) i(vrc) i(vsc)
tran 20n 40u
echo "RESULTS bias_tt.sp (tt, 3.6 V, 27 C, mismatch off); currents sunk by each output (uA)"
foreach o vea vpa vra vsa veb vpb vrb vsb vec vpc vrc vsc
  meas tran on avg i($o) from=10u to=19u
  meas tran off avg i($o) from=30u to=39u
  let on_ua = -on*1e6
  let off_na = -off*1e9
  echo "output $o (a: 1.0 V, b: 2.6 V, c: 0.5 V): BEN high (uA), BEN low (nA)"
  print on_ua off_na
end
meas tran iin_on avg i(vin) from=10u to=19u
meas tran iin_off avg i(vin) from=30u to=39u
meas tran vib_on avg v(iba) from=10u to=19u
meas tran vib_off avg v(iba) from=30u to=39u
let vin_on_ua = -iin_on*1e6
let vin_off_ua = -iin_off*1e6
echo "current drawn from VIN (uA; with BEN low the three bench clamps return 30 uA into VIN, so -30); IBIAS pin voltage"
print vin_on_ua vin_off_ua vib_on vib_off
.endc
.end
