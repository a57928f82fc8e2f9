step.sp: 20 to 200 mA load step from the operating point
* ------------------------------------------------------------------------------------------
* ---- plant from the operating point, 40 us at 20 mA, then the step (100 ns edge)
.param vin_op={vdd}
.include running.spice
vin    CELL 0 {vdd}
vsense VOUTF VOUT 0
iload  VOUTF 0 pwl(0 0.02 40u 0.02 40.1u 0.2)
.save v(VOUT) v(VIN) v(xdut.GP) v(xdut.GN)
* ---- 40 us after the step
.tran 20n 80u
* reltol 3e-3, 20 ns step ceiling, as vout (notes/failures.md, "CI over its time")
.options method=gear reltol=3e-3 vntol=10u abstol=1n
.control
run
rusage all
* power switches' gate-source voltages, kit range 5.5 V (MP: VIN - GP, MN: GN)
let mp_vsg_v = vecmax(v(VIN) - v(xdut.GP))
let mn_vgs_v = vecmax(v(xdut.GN))
let switch_vgs_v = mp_vsg_v
if mn_vgs_v > mp_vsg_v
  let switch_vgs_v = mn_vgs_v
end
print mp_vsg_v mn_vgs_v switch_vgs_v
set wr_singlescale
set wr_vecnames
wrdata step.dat v(VOUT)
.endc
.end
