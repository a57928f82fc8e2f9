Aarwake step: 20 to 200 mA load step from the operating point
* Rows load_step_undershoot and load_step_recovery: 40 us of settling at 20 mA from the
* operating point, the step at 40 us (100 ns edge), 40 us after it. benches/step_post.py
* reads step.dat and prints undershoot_mv and recovery_us.
.param vin_op={vdd}
.include running.spice
vin    CELL 0 {vdd}
vsense VOUTF VOUT 0
iload  VOUTF 0 pwl(0 0.02 40u 0.02 40.1u 0.2)
.save v(VOUT)
.tran 5n 80u
.options method=gear reltol=1e-3 vntol=10u abstol=1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata step.dat v(VOUT)
.endc
.end
