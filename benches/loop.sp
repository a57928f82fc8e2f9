loop.sp: loop gain from tones in the switching run
* ------------------------------------------------------------------------------------------
* ---- plant from the operating point, 100 mA
.param vin_op={vdd}
.include running.spice
vin    CELL 0 {vdd}
iload  VOUTF 0 0.1

* ---- tones in series from VOUT (sense) to VOUTF (filter); T = -V(VOUTF)/V(VOUT)
* Odd multiples of 10 kHz, all below 500 kHz: over a 100 us window every tone is orthogonal
* to the others, and the even-order products of two tones and the switching sidebands
* (1 MHz - f) land between them. Each amplitude moves VC by about 10 to 15 mV.
vt1  VOUT t1  sin(0 5m   10k)
vt2  t1   t2  sin(0 5.4m 30k)
vt3  t2   t3  sin(0 4.4m 50k)
vt4  t3   t4  sin(0 3.4m 70k)
vt5  t4   t5  sin(0 2.7m 90k)
vt6  t5   t6  sin(0 2.3m 110k)
vt7  t6   t7  sin(0 1.9m 130k)
vt8  t7   t8  sin(0 1.7m 150k)
vt9  t8   t9  sin(0 1.5m 170k)
vt10 t9   t10 sin(0 1.4m 190k)
vt11 t10  t11 sin(0 1.3m 210k)
vt12 t11  t12 sin(0 1.0m 290k)
vt13 t12  VOUTF sin(0 0.8m 410k)
.save v(VOUT) v(VOUTF)

* ---- 40 us settling, then the 100 us window
* reltol 2e-3 and a 20 ns ceiling: margins within 2.4 deg of 1e-3 with a 5 ns ceiling, and
* lower, in half the time; at 3e-3 the tones above crossover scatter by 2 dB
.tran 20n 140u
.options method=gear reltol=2e-3 vntol=10u abstol=1n
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(VOUT) v(VOUTF)
.endc
.end
