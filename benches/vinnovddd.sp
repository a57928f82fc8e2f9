vinnovddd.sp: VIN ramped 0 to 5 V with VDDD at 0 V
* ------------------------------------------------------------------------------------------
* ---- design review R11 and D1: VDDD and the sequencer's outputs at 0 V, VIN 0 to 5.0 V in
*      10 us at the cell, 30 us after; aw_analog with its filter and 10 mA of resistive load
.include ../spice/aw_analog.spice
.include plant.spice
.include sources.spice
vin   CELL 0 pwl(0 0 10u 5.0)
vdd0  VDDD0 0 0
* the sequencer's outputs, unpowered: 0 V through the driver's resistance
rben  VDDD0 BIAS_EN {r_logic}
rswen VDDD0 SW_EN {r_logic}
rclk  VDDD0 CLK_VIN {r_logic}
xdut  VIN 0 VDDD0 SW VOUT VREF IBIAS BIAS_EN SW_EN CLK_VIN SS_DONE BIAS_OK aw_analog
vil   SW swl 0
xf    swl VOUT 0 aw_filter
rload VOUT 0 180
* ---- aw_ls alone on a source of its own (the same ramp), VDDD at 0 V and VDDD up, inputs
*      low: its whole VIN current, the VDDD-good detector's included
vl0   CELL0 0 pwl(0 0 10u 5.0)
xls0  0 0 0 sd0 bo0 ben0 benb0 swen0 swenb0 clkh0 0 0 VDDD0 CELL0 0 aw_ls
vl1   CELL1 0 pwl(0 0 10u 5.0)
xls1  0 0 0 sd1 bo1 ben1 benb1 swen1 swenb1 clkh1 0 0 VDDD CELL1 0 aw_ls
.save v(SW) v(VOUT) i(vin) i(vl0) i(vl1) v(VIN) v(xdut.BEN) v(xdut.SWEN) v(xdut.CLKH) v(xdut.GP) v(xdut.GN)
.tran 5n 40u
.options method=gear reltol=1e-3 abstol=1p acct
* ---- the outputs forced low over the ramp and once VIN is past 2.3 V (5 us), SW static,
*      currents over the last 10 us (VIN settled at 5.0 V)
.meas tran ben_max max v(xdut.BEN) from=0 to=40u
.meas tran swen_max max v(xdut.SWEN) from=0 to=40u
.meas tran clkh_max max v(xdut.CLKH) from=0 to=40u
.meas tran ls_out_max_v param='max(max(ben_max, swen_max), clkh_max)'
.meas tran ben_late max v(xdut.BEN) from=5u to=40u
.meas tran swen_late max v(xdut.SWEN) from=5u to=40u
.meas tran clkh_late max v(xdut.CLKH) from=5u to=40u
.meas tran ls_out_late_v param='max(max(ben_late, swen_late), clkh_late)'
.meas tran sw_max_v max v(SW) from=0 to=40u
.meas tran sw_min_v min v(SW) from=0 to=40u
.meas tran vout_min_v min v(VOUT) from=0 to=40u
.meas tran gn_max max v(xdut.GN) from=0 to=40u
.meas tran gp_drive max par('v(VIN) - v(xdut.GP)') from=12u to=40u
.meas tran gate_drive_v param='max(gn_max, gp_drive)'
.meas tran i_in avg i(vin) from=30u to=40u
.meas tran iin_ua param='-i_in*1e6'
.meas tran i_l0 avg i(vl0) from=30u to=40u
.meas tran i_l1 avg i(vl1) from=30u to=40u
.meas tran ls_vddd0_ua param='-i_l0*1e6'
.meas tran ls_vdddup_ua param='-i_l1*1e6'
.end
