Aarwake loop: loop gain from small sines injected into the switching transient
* Row phase_margin. Ten sines at multiples of 20 kHz (20 to 560 kHz, about 0.5 to 4 times
* the crossover at 2.7 and 5.0 V) in series between the filter's output VOUTF and the
* macro's sense pin VOUT, from the operating point at 100 mA. benches/loop_post.py takes
* T = -V(VOUTF)/V(VOUT) at each tone by a single-frequency DFT over 50 us (whole periods of
* every tone) after 60 us of settling, and prints fc_khz, pm_deg and the gain margin.
* Amplitudes fall from 6 mV at 20 kHz to 0.6 mV at 560 kHz: above its zeros the type III
* network's gain is about f/20 kHz, so each tone moves VC by about 10 to 15 mV and all of
* them together keep the duty well inside 0 to 90 % (equal 8 mV tones swung VC by about
* 1 V and saturated the modulator: notes/failures.md).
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
.save v(VOUT) v(VOUTF)
.tran 5n 110u
.options method=gear reltol=1e-3 vntol=10u abstol=1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(VOUT) v(VOUTF)
.endc
.end
