eff.sp: efficiency at 100 mA and the corner's input, on transistors
* ------------------------------------------------------------------------------------------
* ---- plant from the operating point, 100 mA; 40 us settling, then 20 periods
.param vin_op={vdd}
.include running.spice
vin    CELL 0 {vdd}
vsense VOUTF VOUT 0
iload  VOUTF 0 0.1
.save v(VIN) i(vin) v(cinx) v(VDDD) i(vddd) v(VOUTF) v(xf.nl) v(xf.nc)
.tran 20n 60u
* reltol 3e-3, 20 ns step ceiling, as vout (notes/failures.md, "CI over its time")
.options method=gear reltol=3e-3 vntol=10u abstol=1n
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata eff.dat v(VIN) i(vin) v(cinx) v(VDDD) i(vddd) v(VOUTF) v(xf.nl) v(xf.nc)
.endc
.end
