vout.sp: output voltage at 10 mA, with mismatch
* ------------------------------------------------------------------------------------------
* ---- plant from the operating point, 10 mA
.param vin_op={vdd}
.include running.spice
vin    CELL 0 {vdd}
vsense VOUTF VOUT 0
iload  VOUTF 0 0.01
.save v(VOUT) v(SW)
* ---- 100 us to settle (over five loop time constants), 20 periods read
.tran 20n 120u
* reltol 3e-3, 20 ns step ceiling: averages within 0.4 mV of reltol 1e-3 and a 5 ns
* ceiling in 2.2 times less time (notes/failures.md, "CI over its time")
.options method=gear reltol=3e-3 vntol=10u abstol=1n acct
.meas tran vout_avg avg v(VOUT) from=100u to=120u
* mismatch of the EA reaches VOUT through the loop
.meas tran error_pct param='abs(vout_avg - 1.8)/1.8*100'
.meas tran vout_mv param='vout_avg*1000'
.meas tran sw_max max v(SW) from=100u to=120u
.end
