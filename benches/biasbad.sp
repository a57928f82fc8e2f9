biasbad.sp: wake-up with IBIAS missing or low
* ------------------------------------------------------------------------------------------
* ---- design review R10: RUN at 2 us from shutdown, ibias_ua into the pin (the bench's
*      10 uA less a draw), 23 us after RUN; the sequencer waits for bias_ok (SWEN at 5.5 us
*      after RUN with good bias)
.param ibias_ua=0
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
iibd  IBIAS 0 {10u - ibias_ua*1u}
vil   SW swl 0
xf    swl VOUT 0 aw_filter
* load 1.8 V / 10 mA as a resistor (design review R12)
rload VOUT 0 180
.save v(VOUT) i(vil) v(SW) v(PG) v(xdut.BIAS_OK) v(xdut.xana.BEN) v(xdut.xana.SWEN) v(xdut.xana.SWENQ) v(xdut.xana.DP) v(xdut.xana.DN) v(IBIAS)
.tran 5n 25u
.options method=gear reltol=1e-3 vntol=10u abstol=1n acct
* ---- after RUN: no switching (SWEN, SWENQ, the switch commands DP and DN, SW), VOUT, PG
.meas tran ben_min_v min v(xdut.xana.BEN) from=5u to=25u
.meas tran swen_max_v max v(xdut.xana.SWEN) from=2u to=25u
.meas tran swenq_max_v max v(xdut.xana.SWENQ) from=2u to=25u
.meas tran dp_max max v(xdut.xana.DP) from=2u to=25u
.meas tran dn_max max v(xdut.xana.DN) from=2u to=25u
.meas tran drive_max_v param='max(dp_max, dn_max)'
.meas tran sw_max_v max v(SW) from=2u to=25u
.meas tran vout_max_v max v(VOUT) from=2u to=25u
.meas tran pg_max_v max v(PG) from=2u to=25u
.meas tran bias_ok_max_v max v(xdut.BIAS_OK) from=2u to=25u
.meas tran ibias_pin_v avg v(IBIAS) from=20u to=25u
.end
