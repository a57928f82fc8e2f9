pg_novin.sp: VIN absent, VDDD and RUN high
* ------------------------------------------------------------------------------------------
* ---- design review R6, case C3: PG must stay low
.include macro.spice
vin   CELL 0 0
vrun  RUND 0 pwl(0 0 1u 0 {1u + t_edge} {vddd})
rsw   SW 0 1meg
rout  VOUT 0 180
.save v(PG) v(xdut.SS_DONE)
.tran 5n 40u
.options method=gear reltol=1e-3 acct
.meas tran pg_max_v max v(PG) from=1u to=40u
.meas tran ss_done_max_v max v(xdut.SS_DONE) from=1u to=40u
.end
