iq.sp: quiescent current, switching halted
* ------------------------------------------------------------------------------------------
* ---- macro woken at 2 us; sense held above regulation, so the switches stop
.include macro.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
vout  VOUT 0 1.9
rsw   SW 0 1meg
.save i(vin) i(vddd) v(SW) v(xdut.xana.SWEN)
* ---- VIN and VDDD together over 20 us once switching has stopped. aw_pre presets VC for the
*      1.9 V it finds, and the loop winds it below the valley by about 70 us; bench sources
*      not counted
.tran 5n 100u
.options method=gear reltol=1e-3 abstol=1p acct
.meas tran i_vin avg i(vin) from=80u to=100u
.meas tran i_vddd avg i(vddd) from=80u to=100u
.meas tran iq_ua param='-(i_vin + i_vddd)*1e6'
.meas tran ivin_ua param='-i_vin*1e6'
.meas tran ivddd_ua param='-i_vddd*1e6'
.meas tran sw_max_v max v(SW) from=80u to=100u
.meas tran swen_v min v(xdut.xana.SWEN) from=80u to=100u
.end
