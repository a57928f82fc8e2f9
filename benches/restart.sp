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
.save v(VOUT) i(vil) v(xdut.xana.SSDONE) v(xdut.xana.DP) v(xdut.xana.xdrv.pbm)
* ---- on until the loop has taken over at every corner (first pulses 110 to 145 us)
.tran 20n 158u 0 5n
* reltol 3e-3 as vout (notes/failures.md, "CI over its time"); 5 ns step ceiling: across the
* quiet 20 ns steps before the first pulse aw_drv's mode latch jumped state with its inputs
* static (notes/failures.md, "Restart's mode latch jumped at trtol 1")
.options method=gear reltol=3e-3 vntol=10u abstol=1n
.control
* trtol 1, ngspice's own where the sequencer's XSPICE bridges are, over the sign-off's 7: at
* 7 the solution jumped to MN on at 5.0 V with aw_drv's latch inputs static (notes/failures.md,
* "Restart at trtol 7")
set xtrtol=1
run
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(VOUT) i(vil) v(xdut.xana.SSDONE) v(xdut.xana.DP) v(xdut.xana.xdrv.pbm)
.endc
.end
