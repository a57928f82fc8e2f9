vdddloss.sp: VDDD removed while running
* ------------------------------------------------------------------------------------------
* ---- design review D1: 15 us from the operating point, then VDDD and the sequencer's
*      outputs to 0 V in 1 us; 50 us after
.param iload=0.01
.param t_off=15u
.param t_vddd_off={t_off} t_clk_stop=1 clk_hold=0 t_ib_off=1
.include prot_running.spice
vin   CELL 0 {vdd}
.save v(VOUT) i(vil) v(xdut.SWENQ) v(xdut.GN) v(xdut.GP) v(VIN) v(xdut.BEN) v(xdut.SWEN) v(xdut.CLKH)
.tran 5n {t_off + 50u}
.options method=gear reltol=1e-3 vntol=10u abstol=1n acct
* ---- switches off (SWENQ), VOUT, the inductor current, the gates, the shifters forced low
.meas tran t_sw when v(xdut.SWENQ)={vdd/2} fall=1 td={t_off}
.meas tran sw_off_us param='(t_sw - t_off)*1e6'
.meas tran vout_min_v min v(VOUT) from={t_off} to={t_off + 50u}
.meas tran vout_max_v max v(VOUT) from={t_off} to={t_off + 50u}
.meas tran vout_at_fault_v find v(VOUT) at={t_off}
.meas tran vout_rise_mv param='(vout_max_v - vout_at_fault_v)*1e3'
.meas tran il_hi max i(vil) from={t_off} to={t_off + 50u}
.meas tran il_lo min i(vil) from={t_off} to={t_off + 50u}
.meas tran il_abs_max_a param='max(il_hi, -il_lo)'
.meas tran gn_max max v(xdut.GN) from={t_off + 5u} to={t_off + 50u}
.meas tran gp_drive max par('v(VIN) - v(xdut.GP)') from={t_off + 5u} to={t_off + 50u}
.meas tran gate_drive_v param='max(gn_max, gp_drive)'
.meas tran ben_max max v(xdut.BEN) from={t_off + 20u} to={t_off + 50u}
.meas tran swen_max max v(xdut.SWEN) from={t_off + 20u} to={t_off + 50u}
.meas tran clkh_max max v(xdut.CLKH) from={t_off + 20u} to={t_off + 50u}
.meas tran ls_out_max_v param='max(max(ben_max, swen_max), clkh_max)'
.meas tran t_ben when v(xdut.BEN)={vdd/2} fall=1 td={t_off}
.meas tran ben_low_us param='(t_ben - t_off)*1e6'
.end
