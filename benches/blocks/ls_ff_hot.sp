* ls_ff_hot.sp -- aw_ls block bench: ff, 85 C, vddd 1.95 V; three instances: XA at VIN 5.0 V,
* XB at VIN 2.7 V, XC at VIN 0 (unpowered VIN, VDDD up: SS_DONE must read low).
* Inputs are ideal VDDD pulses (stand-in for the sequencer's hd cells); SSDONE an ideal VIN pulse
* (stand-in for aw_ss); XC's SSDONE is left to the block's own weak pull-down.
* Loads: 0.5 pF on BEN, BENB, SWEN, SWENB (many block inputs), 0.2 pF on CLKH, 5 fF on SS_DONE.
* Delays from the input's VDDD/2 crossing to the output's VIN/2 crossing. Idle currents averaged
* over windows of a transient with every input at a rail. Run from /tmp/aw_run/power.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.option seed=1
.include /work/main/spice/aw_ls.spice
.param vddd=1.95 vina=5.0 vinb=2.7
VDDA vddda 0 {vddd}
VDDB vdddb 0 {vddd}
VDDC vdddc 0 {vddd}
VINA vina 0 {vina}
VINB vinb 0 {vinb}
VINC vinc 0 0
* BIAS_EN 0.2 to 8.2 us; SW_EN 1.7 to 7.7 us; CLK 1 MHz, 50 %, rising at 0.5 + k us
VBE be 0 PWL(0 0 0.2u 0 0.201u {vddd} 8.2u {vddd} 8.201u 0)
VSE se 0 PWL(0 0 1.7u 0 1.701u {vddd} 7.7u {vddd} 7.701u 0)
VCK ck 0 PULSE(0 {vddd} 0.5u 1n 1n 499n 1u)
* SSDONE high 2.2 to 6.2 us at each instance's VIN
VSDA sda 0 PWL(0 0 2.2u 0 2.201u {vina} 6.2u {vina} 6.201u 0)
VSDB sdb 0 PWL(0 0 2.2u 0 2.201u {vinb} 6.2u {vinb} 6.201u 0)
XA be se ck ssda bena benba swena swenba clkha sda vddda vina 0 aw_ls
XB be se ck ssdb benb benbb swenb swenbb clkhb sdb vdddb vinb 0 aw_ls
XC be se ck ssdc benc benbc swenc swenbc clkhc sdc vdddc vinc 0 aw_ls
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
CC6 ssdc 0 5f
.control
set num_threads=1
save be se ck sda sdb bena benba swena swenba clkha ssda benb benbb swenb swenbb clkhb ssdb ssdc sdc i(vina) i(vinb) i(vdda) i(vddb) i(vddc) i(vsda) i(vsdb)
tran 0.1n 10u 0 0.2n
echo "RESULTS ls_ff_hot.sp (ff, 85 C, vddd 1.95); delays in ns; A = VIN 5.0, B = VIN 2.7"
foreach k 1 2
  if $k = 1
    set n = a
    set vh = 2.5
  else
    set n = b
    set vh = 1.35
  end
  meas tran t1 trig v(be) val=0.975 rise=1 targ v(ben$n) val=$vh rise=1
  meas tran t2 trig v(be) val=0.975 fall=1 targ v(ben$n) val=$vh fall=1
  meas tran t3 trig v(be) val=0.975 rise=1 targ v(benb$n) val=$vh fall=1
  meas tran t4 trig v(be) val=0.975 fall=1 targ v(benb$n) val=$vh rise=1
  meas tran t5 trig v(se) val=0.975 rise=1 targ v(swen$n) val=$vh rise=1
  meas tran t6 trig v(se) val=0.975 fall=1 targ v(swen$n) val=$vh fall=1
  meas tran t7 trig v(se) val=0.975 rise=1 targ v(swenb$n) val=$vh fall=1
  meas tran t8 trig v(se) val=0.975 fall=1 targ v(swenb$n) val=$vh rise=1
  meas tran t9 trig v(ck) val=0.975 rise=5 targ v(clkh$n) val=$vh rise=5
  meas tran t10 trig v(ck) val=0.975 fall=5 targ v(clkh$n) val=$vh fall=5
  meas tran tr5 when v(clkh$n)=$vh rise=5
  meas tran tf5 when v(clkh$n)=$vh fall=5
  meas tran tr6 when v(clkh$n)=$vh rise=6
  meas tran t11 trig v(sd$n) val=$vh rise=1 targ v(ssd$n) val=0.975 rise=1
  meas tran t12 trig v(sd$n) val=$vh fall=1 targ v(ssd$n) val=0.975 fall=1
  let d_ben_r = t1*1e9
  let d_ben_f = t2*1e9
  let d_benb_f = t3*1e9
  let d_benb_r = t4*1e9
  let d_swen_r = t5*1e9
  let d_swen_f = t6*1e9
  let d_swenb_f = t7*1e9
  let d_swenb_r = t8*1e9
  let d_clkh_r = t9*1e9
  let d_clkh_f = t10*1e9
  let clkh_duty_pct = 100*(tf5-tr5)/(tr6-tr5)
  let d_ssdone_r = t11*1e9
  let d_ssdone_f = t12*1e9
  echo "instance $n (output threshold $vh V)"
  print d_ben_r d_ben_f d_benb_r d_benb_f d_swen_r d_swen_f d_swenb_r d_swenb_f d_clkh_r d_clkh_f clkh_duty_pct d_ssdone_r d_ssdone_f
end
* idle: 3.6-3.95 us every enable high and SSDONE high (clock high); 8.6-8.95 us all low but the clock
meas tran ia_hi avg i(vina) from=3.6u to=3.95u
meas tran ia_lo avg i(vina) from=8.6u to=8.95u
meas tran ib_hi avg i(vinb) from=3.6u to=3.95u
meas tran ib_lo avg i(vinb) from=8.6u to=8.95u
meas tran da_hi avg i(vdda) from=3.6u to=3.95u
meas tran da_lo avg i(vdda) from=8.6u to=8.95u
meas tran db_hi avg i(vddb) from=3.6u to=3.95u
meas tran db_lo avg i(vddb) from=8.6u to=8.95u
meas tran pda avg i(vsda) from=3.6u to=3.95u
meas tran pdb avg i(vsdb) from=3.6u to=3.95u
meas tran dc_avg avg i(vddc) from=3.6u to=3.95u
meas tran ssdc_max max v(ssdc) from=0.5u to=10u
meas tran sdc_max max v(sdc) from=0.5u to=10u
let idle_vin_a_hi_na = -ia_hi*1e9
let idle_vin_a_lo_na = -ia_lo*1e9
let idle_vin_b_hi_na = -ib_hi*1e9
let idle_vin_b_lo_na = -ib_lo*1e9
let idle_vddd_a_hi_na = -da_hi*1e9
let idle_vddd_a_lo_na = -da_lo*1e9
let idle_vddd_b_hi_na = -db_hi*1e9
let idle_vddd_b_lo_na = -db_lo*1e9
let pulldown_a_na = -pda*1e9
let pulldown_b_na = -pdb*1e9
let vdddc_vin0_na = -dc_avg*1e9
print idle_vin_a_hi_na idle_vin_a_lo_na idle_vin_b_hi_na idle_vin_b_lo_na idle_vddd_a_hi_na idle_vddd_a_lo_na idle_vddd_b_hi_na idle_vddd_b_lo_na pulldown_a_na pulldown_b_na
echo "instance C (VIN = 0, VDDD up): SS_DONE max, SSDONE max, VDDD current (nA)"
print ssdc_max sdc_max vdddc_vin0_na
.endc
.end
