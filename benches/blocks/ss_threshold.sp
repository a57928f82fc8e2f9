ss_threshold.sp: aw_ss slope and SSDONE threshold
* ------------------------------------------------------------------------------------------
.include ../../spice/aw_ss.spice
vin    VIN 0 {vdd}
vref   VREFS 0 0.6
rref   VREFS VREF 40k
vben   BEN 0 pwl(0 0 1u 0 1.01u {vdd} 200u {vdd} 200.1u 0)
vbenb  BENB 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 200u 0 200.1u {vdd})
vswen  SWEN 0 pwl(0 0 5u 0 5.01u {vdd} 190u {vdd} 190.1u 0)
vswenb SWENB 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 190u 0 190.1u {vdd})
ib     IB 0 pwl(0 2.5u 200u 2.5u 200.1u 0)
xss    SS SSDONE VREF IB BEN BENB SWEN SWENB VIN 0 aw_ss
* aw_pre's tracker holds SS at FB (0 V here) while SWEN is low
xtrk   SS SWENB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.save v(SS) v(SSDONE) v(xss.VTH) i(vin) i(vref)
.tran 0.1u 240u
.options method=gear reltol=1e-4 abstol=1p
.meas tran t02 when v(SS)=0.2 rise=1
.meas tran t06 when v(SS)=0.6 rise=1
.meas tran slope_mv_us param='0.4/(t06 - t02)*1e-3'
.meas tran vth90 find v(xss.VTH) at=90u
.meas tran vth_mv param='(vth90 - 0.6)*1000'
.meas tran ss_trip find v(SS) when v(SSDONE)='vdd/2' rise=1
.meas tran trip_mv param='(ss_trip - 0.6)*1000'
.meas tran t_trip when v(SSDONE)='vdd/2' rise=1
.meas tran trip_us param='(t_trip - 5.01u)*1e6'
.meas tran i_ramp avg i(vin) from=40u to=80u
.meas tran i_ramp_ua param='-i_ramp*1e6'
.meas tran i_done avg i(vin) from=160u to=185u
.meas tran i_done_ua param='-i_done*1e6'
.meas tran i_off avg i(vin) from=220u to=240u
.meas tran i_off_na param='-i_off*1e9'
.meas tran ssdone_early_v max v(SSDONE) from=0 to=80u
.meas tran i_ref avg i(vref) from=10u to=180u
.meas tran iref_na param='-i_ref*1e9'
.end
