Aarwake wake: wake-up from RUN with a resistive load, whole aw_buck with its sequencer
* Rows wake_time and wake_overshoot at loads of 10 and 200 mA (parameter iload), as a
* resistor of 1.8 V / iload: a current source would pull VOUT below 0 V through MN's body
* diode before RUN (design review R12). RUN rises at 2 us from shutdown with VOUT at 0 V.
* benches/wake_post.py reads wake.dat and prints settle_us, overshoot_pct, the events of the
* sequence and PG against the 2 % band (R6, D5), the handover point (R4: FB, SS and the VREF
* pin) and the highest duty against BLANK (R5: the high-side command DP and BLANK). Its tolerances (reltol 3e-3, vntol 100 uV) are looser than the
* steady-state benches' (1e-3, 10 uV): its rows read a 2 % band (36 mV) and a 3 % overshoot,
* and the run must stay near 5 minutes on one core.
.param iload=0.01
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
xf    SW VOUT 0 aw_filter
rload VOUT 0 {1.8/iload}
.save v(VOUT) v(PG) v(xdut.xana.BEN) v(xdut.xana.SWEN) v(xdut.xana.SS) v(xdut.xana.SSDONE) v(VREF) v(xdut.xana.xcore.FB) v(xdut.xana.DP) v(xdut.xana.BLANK)
.tran 5n 160u
.options method=gear reltol=3e-3 vntol=100u abstol=10n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(VOUT) v(PG) v(xdut.xana.BEN) v(xdut.xana.SWEN) v(xdut.xana.SS) v(xdut.xana.SSDONE) v(VREF) v(xdut.xana.xcore.FB) v(xdut.xana.DP) v(xdut.xana.BLANK)
.endc
.end
