rewake.sp: RUN raised again into a regulated output at 10 mA
* ------------------------------------------------------------------------------------------
* ---- RUN low from regulation: the macro in shutdown with VOUT at 1.8 V and the load on,
*      RUN raised 20 us later into the 1.78 V that the load leaves
.param iload=0.01
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 20u 0 {20u + t_edge} {vddd})
vil   SW swl 0
xf    swl VOUT 0 aw_filter
* load 1.8 V / iload as a resistor (design review R12)
rload VOUT 0 {1.8/iload}
.ic v(VOUT)=1.8
.save v(VOUT) i(vil) v(PG) v(xdut.xana.SS) v(xdut.xana.SWEN) v(xdut.xana.SSDONE) v(xdut.xana.FB) v(xdut.xana.VC) v(xdut.xana.DP)
* ---- 180 us from RUN: VOUT is within 2 mV of its final value 80 us after RUN at the slow
*      corners; the final value is fitted over the last 60 us
.tran 20n 200u
.options method=gear reltol=3e-3 vntol=100u abstol=10n
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata rewake.dat v(VOUT) i(vil) v(PG) v(xdut.xana.SS) v(xdut.xana.SWEN) v(xdut.xana.SSDONE) v(xdut.xana.FB) v(xdut.xana.VC) v(xdut.xana.DP)
.endc
.end
