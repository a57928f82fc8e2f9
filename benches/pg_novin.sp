Aarwake pg_novin: VIN absent with VDDD and RUN high, PG must stay low
* Design review R6 and a second review of the plan, case C3: VIN at 0 V, VDDD at the
* corner's level, RUN high from 1 us and the clock running. SSDONE reads "not done" through
* the VDDD-side down path, so the sequencer never raises PG. Prints pg_max_v over 40 us.
.include macro.spice
vin   CELL 0 0
vrun  RUND 0 pwl(0 0 1u 0 {1u + t_edge} {vddd})
rsw   SW 0 1meg
rout  VOUT 0 180
.save v(PG) v(xdut.SS_DONE)
.tran 5n 40u
.options method=gear reltol=1e-3
.meas tran pg_max_v max v(PG) from=1u to=40u
.meas tran ss_done_max_v max v(xdut.SS_DONE) from=1u to=40u
.end
