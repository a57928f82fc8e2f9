wake.sp: wake-up from RUN, whole macro with its sequencer
* ------------------------------------------------------------------------------------------
.param iload=0.01
* ---- RUN at 2 us from shutdown, VOUT at 0 V
.include macro.spice
.include plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 pwl(0 0 2u 0 {2u + t_edge} {vddd})
xf    SW VOUT 0 aw_filter
* load 1.8 V / iload as a resistor: a current source pulls VOUT below 0 V (design review R12)
rload VOUT 0 {1.8/iload}
.save v(VOUT) v(PG) v(xdut.xana.BEN) v(xdut.xana.SWEN) v(xdut.xana.SS) v(xdut.xana.SSDONE) v(VREF) v(xdut.xana.FB) v(xdut.xana.DP) v(xdut.xana.BLANK) v(VIN) v(xdut.xana.GP) v(xdut.xana.GN)
* ---- 160 us; tolerances looser than the steady-state benches': rows read a 2 % band;
*      20 ns step ceiling: 7 % less time than 5 ns (notes/failures.md, "CI over its time")
.tran 20n 160u
.options method=gear reltol=3e-3 vntol=100u abstol=10n
.control
run
rusage all
* power switches' gate-source voltages, kit range 5.5 V (MP: VIN - GP, MN: GN)
let mp_vsg_v = vecmax(v(VIN) - v(xdut.xana.GP))
let mn_vgs_v = vecmax(v(xdut.xana.GN))
let switch_vgs_v = mp_vsg_v
if mn_vgs_v > mp_vsg_v
  let switch_vgs_v = mn_vgs_v
end
print mp_vsg_v mn_vgs_v switch_vgs_v
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(VOUT) v(PG) v(xdut.xana.BEN) v(xdut.xana.SWEN) v(xdut.xana.SS) v(xdut.xana.SSDONE) v(VREF) v(xdut.xana.FB) v(xdut.xana.DP) v(xdut.xana.BLANK)
.endc
.end
