Aarwake vout: output voltage at 10 mA from the operating point, every corner, with mismatch
* Row vout_accuracy: |VOUT - 1.8 V| in %, the mean over the last 20 switching periods, after
* 100 us (more than five loop time constants) of settling from the operating point. The
* error amplifier's fixed-seed mismatch reaches the output through the loop.
.param vin_op={vdd}
.include running.spice
vin    CELL 0 {vdd}
vsense VOUTF VOUT 0
iload  VOUTF 0 0.01
.save v(VOUT) v(SW)
.tran 5n 120u
.options method=gear reltol=1e-3 vntol=10u abstol=1n
.meas tran vout_avg avg v(VOUT) from=100u to=120u
.meas tran error_pct param='abs(vout_avg - 1.8)/1.8*100'
.meas tran vout_mv param='vout_avg*1000'
.meas tran sw_max max v(SW) from=100u to=120u
.end
