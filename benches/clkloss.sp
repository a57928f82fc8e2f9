clkloss.sp: CLK stopped high or low while running
* ------------------------------------------------------------------------------------------
* ---- design review R9 and D1: 10 us from the operating point, then CLK held for 50 us
.param iload=0.01 hold=0
.param t_last={10u - 0.5u*hold}
*   the last clock edge: falling at 10 us (held low) or rising at 9.5 us (held high)
.param t_clk_stop={t_last + 0.25u} clk_hold={hold} t_vddd_off=1 t_ib_off=1
.include prot_running.spice
vin   CELL 0 {vdd}
.save v(VOUT) i(vil) v(SS_DONE) v(xdut.SWENQ) v(xdut.GN) v(xdut.GP) v(VIN) v(xdut.SS)
.tran 5n {t_last + 50u}
.options method=gear reltol=1e-3 vntol=10u abstol=1n acct
* ---- from the last edge: switches off (SWENQ), PG low (SS_DONE: the sequencer's pg is
*      pg_q and ss_done and bias_ok), VOUT, the inductor current, the gates after the trip
.meas tran t_trip when v(xdut.SWENQ)={vdd/2} fall=1 td={t_last}
.meas tran trip_us param='(t_trip - t_last)*1e6'
.meas tran t_pg when v(SS_DONE)={vddd/2} fall=1 td={t_last}
.meas tran pg_low_us param='(t_pg - t_last)*1e6'
.meas tran ss_done_late_v max v(SS_DONE) from={t_last + 5u} to={t_last + 50u}
.meas tran ss_late_v max v(xdut.SS) from={t_last + 5u} to={t_last + 50u}
.meas tran vout_min_v min v(VOUT) from={t_last} to={t_last + 50u}
.meas tran vout_max_v max v(VOUT) from={t_last} to={t_last + 50u}
.meas tran vout_at_fault_v find v(VOUT) at={t_last}
.meas tran vout_rise_mv param='(vout_max_v - vout_at_fault_v)*1e3'
.meas tran il_hi max i(vil) from={t_last} to={t_last + 50u}
.meas tran il_lo min i(vil) from={t_last} to={t_last + 50u}
.meas tran il_abs_max_a param='max(il_hi, -il_lo)'
.meas tran gn_max max v(xdut.GN) from={t_last + 2.5u} to={t_last + 50u}
.meas tran gp_drive max par('v(VIN) - v(xdut.GP)') from={t_last + 2.5u} to={t_last + 50u}
.meas tran gate_drive_v param='max(gn_max, gp_drive)'
.end
