biasloss.sp: IBIAS removed while running
* ------------------------------------------------------------------------------------------
* ---- design review R10: 15 us from the operating point, then the pin left open (the
*      bench's 10 uA taken off in 0.1 us); 25 us after
.param iload=0.01
.param t_off=15u
.param t_ib_off={t_off} t_vddd_off=1 t_clk_stop=1 clk_hold=0
.include prot_running.spice
vin   CELL 0 {vdd}
.save v(VOUT) i(vil) v(xdut.SWENQ) v(xdut.GN) v(xdut.GP) v(VIN) v(BIAS_OK) v(SS_DONE)
.tran 5n {t_off + 25u}
.options method=gear reltol=1e-3 vntol=10u abstol=1n acct
* ---- switches off (SWENQ), PG low (BIAS_OK: the sequencer's pg is pg_q and ss_done and
*      bias_ok), VOUT, the inductor current, the gates from 3 us after the pin opens
.meas tran t_sw when v(xdut.SWENQ)={vdd/2} fall=1 td={t_off}
.meas tran sw_off_us param='(t_sw - t_off)*1e6'
.meas tran t_pg when v(BIAS_OK)={vddd/2} fall=1 td={t_off}
.meas tran pg_low_us param='(t_pg - t_off)*1e6'
.meas tran bias_ok_late_v max v(BIAS_OK) from={t_off + 5u} to={t_off + 25u}
.meas tran vout_min_v min v(VOUT) from={t_off} to={t_off + 25u}
.meas tran vout_max_v max v(VOUT) from={t_off} to={t_off + 25u}
.meas tran vout_at_fault_v find v(VOUT) at={t_off}
.meas tran vout_rise_mv param='(vout_max_v - vout_at_fault_v)*1e3'
.meas tran il_hi max i(vil) from={t_off} to={t_off + 25u}
.meas tran il_lo min i(vil) from={t_off} to={t_off + 25u}
.meas tran il_abs_max_a param='max(il_hi, -il_lo)'
.meas tran gn_max max v(xdut.GN) from={t_off + 3u} to={t_off + 25u}
.meas tran gp_drive max par('v(VIN) - v(xdut.GP)') from={t_off + 3u} to={t_off + 25u}
.meas tran gate_drive_v param='max(gn_max, gp_drive)'
.end
