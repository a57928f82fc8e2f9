prot.sp: aw_prot's clock-loss timer, its gate and its currents
* ------------------------------------------------------------------------------------------
.param t_a=5.5u t_b=6u
vina  vina 0 {vdd}
vinb  vinb 0 {vdd}
vinc  vinc 0 {vdd}
vind  vind 0 {vdd}
vref  vref 0 0.6
vben  ben 0 pwl(0 0 1u 0 1.001u {vdd})
vbenb benb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vsw   swen 0 {vdd}
vbg   bgood 0 {vdd}
vbgd  bgoodd 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
vlo   lo 0 0
vhi   hi 0 {vdd}
vck   ck 0 pulse(0 {vdd} 0.5u 1n 1n 99n 1u)
bcka  clka 0 v = time < {t_a + 0.25u} ? v(ck) : 0
bckb  clkb 0 v = time < {t_b - 0.25u} ? v(ck) : 0
iiba  iba 0 2.5u
iibb  ibb 0 2.5u
iibd  ibd 0 2.5u
xa clka swen bgood ssa swqa iba ben benb vref vina 0 aw_prot
xb clkb swen bgood ssb swqb ibb ben benb vref vinb 0 aw_prot
xc hi lo lo ssc swqc ibc lo hi vref vinc 0 aw_prot
xd ck swen bgoodd ssd swqd ibd ben benb vref vind 0 aw_prot
csa ssa 0 100p
csb ssb 0 100p
csc ssc 0 100p
csd ssd 0 100p
.ic v(xa.D)=0 v(xb.D)=0 v(xd.D)=0
.ic v(ssa)={vdd - 0.5} v(ssb)={vdd - 0.5} v(ssd)={vdd - 0.5}
.tran 2n 12u
.options method=gear reltol=1e-3 abstol=1p
* ---- trip time from the last edge, the timer's peak in normal running, SS discharge
.meas tran t_swa when v(swqa)={vdd/2} fall=1
.meas tran t_swb when v(swqb)={vdd/2} fall=1
.meas tran trip_high_us param='(t_swa - t_a)*1e6'
.meas tran trip_low_us param='(t_swb - t_b)*1e6'
.meas tran d_peak_v max v(xa.D) from=2u to={t_a}
.meas tran margin_ratio param='min(trip_high_us, trip_low_us)/0.5'
.meas tran d_run_peak_v max v(xd.D) from=2u to=7.9u
.meas tran t_ssa when v(ssa)=0.75 fall=1
.meas tran ss_below_us param='(t_ssa - t_swa)*1e6'
.meas tran swqa_run_v min v(swqa) from=2u to={t_a}
.meas tran t_swd when v(swqd)={vdd/2} fall=1
.meas tran bgood_off_ns param='(t_swd - 8u)*1e9'
.meas tran t_ssd when v(ssd)=0.75 fall=1
.meas tran ss_bgood_us param='(t_ssd - 8u)*1e6'
* ---- currents: running (2-5 us, the timer, comparator and edge delay), shutdown (C)
.meas tran ia avg i(vina) from=2u to=5u
.meas tran ic avg i(vinc) from=2u to=12u
.meas tran ia_lost avg i(vina) from=9u to=12u
.meas tran vin_run_ua param='-ia*1e6'
.meas tran vin_lost_ua param='-ia_lost*1e6'
.meas tran vin_off_na param='-ic*1e9'
.meas tran swqc_max_v max v(swqc) from=0 to=12u
.end
