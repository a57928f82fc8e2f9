restart.sp: RUN into an output charged to 1.8 V
* ------------------------------------------------------------------------------------------
* ---- design review R8, case C1: no load but the divider, RUN at 2 us
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
vil   SW swl 0
xf    swl VOUT 0 aw_filter
.ic v(VOUT)=1.8
.save v(VOUT) i(vil) v(xdut.xana.SSDONE) v(xdut.xana.DP) v(xdut.xana.xdrv.pbm) v(xdut.xana.xdrv.f)
* ---- first pulses 93 to 132 us after RUN over the corners and inputs; 148 us leaves 14
*      periods of the loop after the latest (ss_cold, 2.7 V)
.tran 20n 148u
.options method=gear reltol=3e-3 vntol=10u abstol=1n
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(VOUT) i(vil) v(xdut.xana.SSDONE) v(xdut.xana.DP) v(xdut.xana.xdrv.pbm) v(xdut.xana.xdrv.f)
.endc
.end
