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
.save v(VOUT) i(vil) v(xdut.xana.SSDONE) v(xdut.xana.DP) v(xdut.xana.BEN)
* ---- first pulses 12 to 30 us after RUN over the corners and inputs, once aw_pre's servo
*      is near lock; 100 us leaves the loop 70 periods after the latest
.tran 20n 100u
.options method=gear reltol=3e-3 vntol=10u abstol=1n
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(VOUT) i(vil) v(xdut.xana.SSDONE) v(xdut.xana.DP) v(xdut.xana.BEN)
.endc
.end
