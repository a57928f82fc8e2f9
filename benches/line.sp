line.sp: line regulation, 2.7 V then 5.0 V, 100 mA
* ------------------------------------------------------------------------------------------
* ---- plant from the operating point at 2.7 V, 100 mA
.param vin_op=2.7
.include running.spice
* 60 us at 2.7 V, 20 us ramp, 60 us at 5.0 V
vin    CELL 0 pwl(0 2.7 60u 2.7 80u 5.0)
vsense VOUTF VOUT 0
iload  VOUTF 0 0.1
.save v(VOUT) v(xdut.FB)
* reltol 3e-3, 20 ns ceiling: within 1 mV of 1e-3 and 5 ns at tt and ss_hot, in a quarter
* of the time (notes/failures.md, "CI over its time, third try")
.tran 20n 140u
.options method=gear reltol=3e-3 vntol=10u abstol=1n
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata line.dat v(VOUT) v(xdut.FB)
.endc
.end
