off.sp: shutdown current, RUN low, clock running
* ------------------------------------------------------------------------------------------
* ---- macro with RUN low; CLK runs (design review R1)
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 0
xf    SW VOUT 0 aw_filter
* VOUT discharged into a resistor
rload VOUT 0 180
.save i(vin) i(vddd) v(SW)
* ---- VIN and VDDD together, averaged over 20 us; bench sources not counted
.tran 5n 30u
.options method=gear reltol=1e-3 abstol=1p acct
.meas tran i_vin avg i(vin) from=10u to=30u
.meas tran i_vddd avg i(vddd) from=10u to=30u
.meas tran iin_ua param='-(i_vin + i_vddd)*1e6'
.meas tran ivin_ua param='-i_vin*1e6'
.meas tran ivddd_ua param='-i_vddd*1e6'
.meas tran sw_max_v max v(SW) from=10u to=30u
.meas tran ibias_pin_v avg v(IBIAS) from=10u to=30u
.end
