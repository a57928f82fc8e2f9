iq.sp: quiescent current, switching halted
* ------------------------------------------------------------------------------------------
* ---- macro woken at 2 us; sense held above regulation, so no switch turns on
.include macro.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
vout  VOUT 0 1.9
rsw   SW 0 1meg
.save i(vin) i(vddd) v(SW) v(xdut.xana.SWEN)
* ---- VIN and VDDD together over 20 us after SWEN; bench sources not counted
.tran 5n 40u
.options method=gear reltol=1e-3 abstol=1p acct
.meas tran i_vin avg i(vin) from=20u to=40u
.meas tran i_vddd avg i(vddd) from=20u to=40u
.meas tran iq_ua param='-(i_vin + i_vddd)*1e6'
.meas tran ivin_ua param='-i_vin*1e6'
.meas tran ivddd_ua param='-i_vddd*1e6'
.meas tran sw_max_v max v(SW) from=20u to=40u
.meas tran swen_v min v(xdut.xana.SWEN) from=20u to=40u
.end
