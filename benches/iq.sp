Aarwake iq: controller quiescent current with switching halted
* Row quiescent_current: RUN high from 2 us, the sequencer through its RTL, VOUT's sense
* pin held at 1.9 V (above regulation), so the error amplifier holds VC below the ramp and
* neither switch turns on; SW has no filter, only 1 Mohm to ground. Current from VIN and
* VDDD together, averaged over 20 us after SWEN (the soft-start still charging, the ramp,
* comparator and shifters running at 1 MHz). Bench sources are not counted.
.include macro.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
vout  VOUT 0 1.9
rsw   SW 0 1meg
.save i(vin) i(vddd) v(SW) v(xdut.xana.SWEN)
.tran 5n 40u
.options method=gear reltol=1e-3 abstol=1p
.meas tran i_vin avg i(vin) from=20u to=40u
.meas tran i_vddd avg i(vddd) from=20u to=40u
.meas tran iq_ua param='-(i_vin + i_vddd)*1e6'
.meas tran ivin_ua param='-i_vin*1e6'
.meas tran ivddd_ua param='-i_vddd*1e6'
.meas tran sw_max_v max v(SW) from=20u to=40u
.meas tran swen_v min v(xdut.xana.SWEN) from=20u to=40u
.end
