loop.sp: loop gain from tones in the switching run
* ------------------------------------------------------------------------------------------
* ---- plant from the operating point, 100 mA
.param vin_op={vdd}
.include running.spice
vin    CELL 0 {vdd}
iload  VOUTF 0 0.1
* ---- ten tones in series from VOUT (sense) to VOUTF (filter); T = -V(VOUTF)/V(VOUT)
*      6 mV at 20 kHz to 0.6 mV at 560 kHz: each moves VC 10 to 15 mV (equal 8 mV saturated it)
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
.save v(VOUT) v(VOUTF)
* ---- 60 us settling, then 50 us: whole periods of every tone
.tran 5n 110u
* reltol 1e-3: at 3e-3 the tones' phases were noise (notes/failures.md, "CI over its time")
.options method=gear reltol=1e-3 vntol=10u abstol=1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(VOUT) v(VOUTF)
.endc
.end
