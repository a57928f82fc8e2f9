Aarwake restart: RUN rising into an output still charged to 1.8 V, no load
* Design review R8 and a second review of the plan, case C1: VOUT charged to 1.8 V, no load
* but the macro's own divider, RUN low from the start (the sequencer in reset, SS
* discharged), RUN high at 5 us. MN is held off until SSDONE; then the loop must take over
* without sinking current or dipping VOUT. benches/restart_post.py reads restart.dat and
* prints il_min_a (lowest inductor current after RUN), dip_mv (VOUT at RUN less its lowest
* value after RUN) and when SSDONE rose.
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 5u 0 {5u + t_edge} {vddd})
vil   SW swl 0
xf    swl VOUT 0 aw_filter
.ic v(VOUT)=1.8
.save v(VOUT) i(vil) v(xdut.xana.SSDONE)
.tran 5n 130u
.options method=gear reltol=1e-3 vntol=10u abstol=1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata restart.dat v(VOUT) i(vil) v(xdut.xana.SSDONE)
.endc
.end
