loop_split.sp: loop gain split at VC (design review D6)
* ------------------------------------------------------------------------------------------
* ---- loop bench tones and point; window twice the loop bench's
.param vin_op={vdd}
.include running.spice
vin    CELL 0 {vdd}
iload  VOUTF 0 0.1
vt1  VOUT t1  sin(0 6m 20k)
vt2  t1   t2  sin(0 5m 40k)
vt3  t2   t3  sin(0 4m 60k)
vt4  t3   t4  sin(0 3m 80k)
vt5  t4   t5  sin(0 2.5m 100k)
vt6  t5   t6  sin(0 1.8m 140k)
vt7  t6   t7  sin(0 1.3m 200k)
vt8  t7   t8  sin(0 1m 280k)
vt9  t8   t9  sin(0 0.8m 400k)
vt10 t9   VOUTF sin(0 0.6m 560k)
.save v(VOUT) v(VOUTF) v(xdut.VC) v(xdut.RAMP)
* ---- 70 us settling, 100 us window
.tran 5n 170u
* reltol 1e-3: at 3e-3 the tones' phases were noise (notes/failures.md, "CI over its time")
.options method=gear reltol=1e-3 vntol=10u abstol=1n
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata loop_split.dat v(VOUT) v(VOUTF) v(xdut.VC) v(xdut.RAMP)
.endc
.end
