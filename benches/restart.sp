Aarwake restart: RUN rising into an output still charged to 1.8 V, no load
* Design review R8 and a second review of the plan, case C1: VOUT charged to 1.8 V, no load
* but the macro's own divider, RUN low from the start (the sequencer in reset, SS
* discharged), RUN high at 2 us. aw_drv's pre-bias mode keeps MN off until a cycle of
* continuous conduction, so the converter starts on MN's body diode; the run goes on until
* the loop has taken over from the soft-start at every corner (first pulses near 110 us at
* the fast corners, 145 us at the slow ones) and then regulates for 10 us or more.
* benches/restart_post.py reads restart.dat and prints il_min_a (lowest inductor current
* after RUN), dip_mv (VOUT at RUN less its lowest value after RUN), when SSDONE rose, when
* the first high-side pulse came and whether MN was enabled.
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
vil   SW swl 0
xf    swl VOUT 0 aw_filter
.ic v(VOUT)=1.8
.save v(VOUT) i(vil) v(xdut.xana.SSDONE) v(xdut.xana.DP) v(xdut.xana.xdrv.pbm)
.tran 5n 158u
.options method=gear reltol=1e-3 vntol=10u abstol=1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(VOUT) i(vil) v(xdut.xana.SSDONE) v(xdut.xana.DP) v(xdut.xana.xdrv.pbm)
.endc
.end
