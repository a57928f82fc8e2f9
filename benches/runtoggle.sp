runtoggle.sp: RUN dropped during the soft-start and raised again
* ------------------------------------------------------------------------------------------
* ---- design review E7: a wake from 0 V at 10 mA, RUN dropped 40 us after it rose and
*      raised 20 us later, into the output the first wake left at 0.66 to 0.95 V
.param iload=0.01
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd} 42u {vddd} {42u + t_edge} 0 62u 0 {62u + t_edge} {vddd})
vil   SW swl 0
xf    swl VOUT 0 aw_filter
* load 1.8 V / iload as a resistor (design review R12)
rload VOUT 0 {1.8/iload}
.save v(VOUT) i(vil) v(xdut.xana.SS) v(xdut.xana.DP) v(xdut.xana.BEN)
* ---- 200 us: the slowest second wake (ss_cold) enters its 2 % band at 173 us, and the
*      final value is fitted over the last 30 us
.tran 20n 200u
.options method=gear reltol=3e-3 vntol=100u abstol=10n
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata runtoggle.dat v(VOUT) i(vil) v(xdut.xana.SS) v(xdut.xana.DP) v(xdut.xana.BEN)
.endc
.end
