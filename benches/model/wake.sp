wake.sp: transistor wake-up at 200 mA beside the model
* ------------------------------------------------------------------------------------------
* ---- whole aw_buck from shutdown as benches/wake.sp, one load (1.8 V / iload)
.include header.spice
.include cells.spice
.include levels.spice
.include harness.spice
.param iload=0.2
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
xf    SW VOUT 0 aw_filter
rload VOUT 0 {1.8/iload}
.save v(VOUT) v(PG) v(xdut.xana.SWEN) v(xdut.xana.SS) v(xdut.xana.VC) v(xdut.xana.FB) v(xdut.xana.SSDONE)
* 20 ns step ceiling: 7 % less time than 5 ns (notes/failures.md, "CI over its time")
.tran 20n 160u
.options method=gear reltol=3e-3 vntol=100u abstol=10n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake_tr.dat v(VOUT) v(PG) v(xdut.xana.SWEN) v(xdut.xana.SS) v(xdut.xana.VC) v(xdut.xana.FB) v(xdut.xana.SSDONE)
.endc
.end
