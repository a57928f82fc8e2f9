ls.sp: aw_ls level shifters at both ends of VIN
* ------------------------------------------------------------------------------------------
.param vin_lo=2.7 vin_hi=5.0
VDDA vddda 0 {vddd}
VDDB vdddb 0 {vddd}
VDDC vdddc 0 {vddd}
VDDD vdddd 0 {vddd}
VINA vina 0 {vdd}
VINB vinb 0 {vin_lo}
VINC vinc 0 {vin_hi}
VIND vind 0 0
* BIAS_EN 0.2 to 8.2 us; SW_EN 1.7 to 7.7 us; CLK 1 MHz, 50 %, rising at 0.5 + k us
VBE be 0 PWL(0 0 0.2u 0 0.201u {vddd} 8.2u {vddd} 8.201u 0)
VSE se 0 PWL(0 0 1.7u 0 1.701u {vddd} 7.7u {vddd} 7.701u 0)
VCK ck 0 PULSE(0 {vddd} 0.5u 1n 1n 499n 1u)
* SSDONE high 2.2 to 6.2 us at each instance's VIN
VSDA sda 0 PWL(0 0 2.2u 0 2.201u {vdd} 6.2u {vdd} 6.201u 0)
VSDB sdb 0 PWL(0 0 2.2u 0 2.201u {vin_lo} 6.2u {vin_lo} 6.201u 0)
VSDC sdc 0 PWL(0 0 2.2u 0 2.201u {vin_hi} 6.2u {vin_hi} 6.201u 0)
XA be se ck ssda boa bena benba swena swenba clkha sda 0 vddda vina 0 aw_ls
XB be se ck ssdb bob benb benbb swenb swenbb clkhb sdb 0 vdddb vinb 0 aw_ls
XC be se ck ssdc boc benc benbc swenc swenbc clkhc sdc 0 vdddc vinc 0 aw_ls
XD be se ck ssdd bod bend benbd swend swenbd clkhd sdd bgd vdddd vind 0 aw_ls
* BGOOD low at A, B, C; left to its weak pull-down at D; BIAS_OK (boa to bod) unloaded
CA1 bena 0 0.5p
CA2 benba 0 0.5p
CA3 swena 0 0.5p
CA4 swenba 0 0.5p
CA5 clkha 0 0.2p
CA6 ssda 0 5f
CB1 benb 0 0.5p
CB2 benbb 0 0.5p
CB3 swenb 0 0.5p
CB4 swenbb 0 0.5p
CB5 clkhb 0 0.2p
CB6 ssdb 0 5f
CC1 benc 0 0.5p
CC2 benbc 0 0.5p
CC3 swenc 0 0.5p
CC4 swenbc 0 0.5p
CC5 clkhc 0 0.2p
CC6 ssdc 0 5f
CD6 ssdd 0 5f
.control
save be se ck sda sdb sdc sdd vddda vina vinb vinc bena benba swena swenba clkha ssda benb benbb swenb swenbb clkhb ssdb benc benbc swenc swenbc clkhc ssdc ssdd
+ i(vina) i(vinb) i(vinc) i(vdda) i(vddb) i(vddc) i(vddd) i(vsda) i(vsdb) i(vsdc)
tran 0.1n 10u 0 0.2n
let vl = v(vddda)[0]/2
let slowest_ns = 0
foreach n a b c
  let vh = v(vin$n)[0]/2
  meas tran t1 trig v(be) val=$&vl rise=1 targ v(ben$n) val=$&vh rise=1
  meas tran t2 trig v(be) val=$&vl fall=1 targ v(ben$n) val=$&vh fall=1
  meas tran t3 trig v(be) val=$&vl rise=1 targ v(benb$n) val=$&vh fall=1
  meas tran t4 trig v(be) val=$&vl fall=1 targ v(benb$n) val=$&vh rise=1
  meas tran t5 trig v(se) val=$&vl rise=1 targ v(swen$n) val=$&vh rise=1
  meas tran t6 trig v(se) val=$&vl fall=1 targ v(swen$n) val=$&vh fall=1
  meas tran t7 trig v(se) val=$&vl rise=1 targ v(swenb$n) val=$&vh fall=1
  meas tran t8 trig v(se) val=$&vl fall=1 targ v(swenb$n) val=$&vh rise=1
  meas tran t9 trig v(ck) val=$&vl rise=5 targ v(clkh$n) val=$&vh rise=5
  meas tran t10 trig v(ck) val=$&vl fall=5 targ v(clkh$n) val=$&vh fall=5
  meas tran tr5 when v(clkh$n)=$&vh rise=5
  meas tran tf5 when v(clkh$n)=$&vh fall=5
  meas tran tr6 when v(clkh$n)=$&vh rise=6
  meas tran t11 trig v(sd$n) val=$&vh rise=1 targ v(ssd$n) val=$&vl rise=1
  meas tran t12 trig v(sd$n) val=$&vh fall=1 targ v(ssd$n) val=$&vl fall=1
  let all_up = vector(10)
  let all_up[0] = t1
  let all_up[1] = t2
  let all_up[2] = t3
  let all_up[3] = t4
  let all_up[4] = t5
  let all_up[5] = t6
  let all_up[6] = t7
  let all_up[7] = t8
  let all_up[8] = t9
  let all_up[9] = t10
  let up_max_$n = vecmax(all_up)*1e9
  let clkh_duty_pct_$n = 100*(tf5-tr5)/(tr6-tr5)
  let down_rise_ns_$n = t11*1e9
  let down_fall_ns_$n = t12*1e9
  let vin_v = 2*vh
  echo "instance $n: VIN $&vin_v V, output threshold $&vh V"
  print up_max_$n clkh_duty_pct_$n down_rise_ns_$n down_fall_ns_$n
end
* idle: 3.6-3.95 us every enable and SSDONE high (clock high); 8.6-8.95 us all low but the clock
meas tran ia_hi avg i(vina) from=3.6u to=3.95u
meas tran ia_lo avg i(vina) from=8.6u to=8.95u
meas tran ib_hi avg i(vinb) from=3.6u to=3.95u
meas tran ib_lo avg i(vinb) from=8.6u to=8.95u
meas tran ic_hi avg i(vinc) from=3.6u to=3.95u
meas tran ic_lo avg i(vinc) from=8.6u to=8.95u
meas tran da_hi avg i(vdda) from=3.6u to=3.95u
meas tran da_lo avg i(vdda) from=8.6u to=8.95u
meas tran pdb avg i(vsdb) from=3.6u to=3.95u
meas tran pdc avg i(vsdc) from=3.6u to=3.95u
meas tran dd_avg avg i(vddd) from=3.6u to=3.95u
meas tran ssdd_max max v(ssdd) from=0.5u to=10u
meas tran sdd_max max v(sdd) from=0.5u to=10u
let idle_vin_a_hi_na = -ia_hi*1e9
let idle_vin_a_lo_na = -ia_lo*1e9
let idle_vin_b_hi_na = -ib_hi*1e9
let idle_vin_b_lo_na = -ib_lo*1e9
let idle_vin_c_hi_na = -ic_hi*1e9
let idle_vin_c_lo_na = -ic_lo*1e9
let idle_vddd_a_hi_na = -da_hi*1e9
let idle_vddd_a_lo_na = -da_lo*1e9
let pulldown_b_na = -pdb*1e9
let pulldown_c_na = -pdc*1e9
let vddd_vin0_na = -dd_avg*1e9
print idle_vin_a_hi_na idle_vin_a_lo_na idle_vin_b_hi_na idle_vin_b_lo_na idle_vin_c_hi_na idle_vin_c_lo_na
print idle_vddd_a_hi_na idle_vddd_a_lo_na pulldown_b_na pulldown_c_na
* instance D (VIN = 0, VDDD up): SS_DONE and SSDONE highest, VDDD current
print ssdd_max sdd_max vddd_vin0_na
.endc
.end
