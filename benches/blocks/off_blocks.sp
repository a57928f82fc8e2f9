off_blocks.sp: shutdown current of each block (design review R1)
* ------------------------------------------------------------------------------------------
.include ../sources.spice
.include ../plant.spice
vin   CELL 0 {vdd}
vrun  RUND 0 0
rrun  RUND RUN {r_logic}
vclk  CLKD 0 pulse(0 {vddd} 0.5u {t_edge} {t_edge} {0.5u - t_edge} 1u)
vclkg clkgate 0 pwl(0 1 20u 1 20.001u 0)
vclkh clkhold 0 pwl(0 0 35u 0 35.001u 1)
bclk  CLKG 0 v = v(CLKD)*v(clkgate) + {vddd}*v(clkhold)
rclk  CLKG CLK {r_logic}
* the sequencer, as in spice/aw_buck.spice
.model aw_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aw_seq.vvp"]
.model aw_to_d adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model aw_to_a dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.5n t_fall=0.5n)
aadc [CLK RUN SS_DONE BIAS_OK] [d_clk d_run d_ssdone d_bias_ok] aw_to_d
aseq [d_clk d_run d_ssdone d_bias_ok] [d_bias_en d_sw_en d_clk_vin d_pg] aw_seq_rtl
adac [d_bias_en d_sw_en d_clk_vin d_pg] [BIAS_EN SW_EN CLK_VIN PG] aw_to_a
* one supply source a block
vs_ls   VIN VIN_LS 0
vd_ls   VDDD VDDD_LS 0
vs_bias VIN VIN_BIAS 0
vs_core VIN VIN_CORE 0
vs_ramp VIN VIN_RAMP 0
vs_pwm  VIN VIN_PWM 0
vs_dt   VIN VIN_DT 0
vs_drv  VIN VIN_DRV 0
vs_prot VIN VIN_PROT 0
xls   BIAS_EN SW_EN CLK_VIN SS_DONE BIAS_OK BEN BENB SWEN SWENB CLKH SSDONE BGOOD VDDD_LS VIN_LS 0 aw_ls
xbias IBIAS BEN BENB VREF IB_EA IB_PWM IB_RAMP IB_SS IB_PROT IB_DT xbias_ipre BGOOD VIN_BIAS 0 aw_bias
xcore VOUT VREF VC SS SSDONE VALLEY VALLEY xcore_fb xcore_n1 IB_EA IB_SS BEN BENB SWEN SWENB VIN_CORE 0 aw_core
xramp CLKH RAMP BLANK VALLEY VREF IB_RAMP BEN BENB VIN_RAMP 0 aw_ramp
xpwm  VC RAMP PWM IB_PWM BEN BENB VIN_PWM 0 aw_pwm
xprot BLANK SWEN BGOOD SS SWENQ IB_PROT BEN BENB VREF VIN_PROT 0 aw_prot
xdt   PWM BLANK SWENQ SSDONE GP GN DP DN IB_DT VIN_DT 0 aw_dt
xdrv  DP DN SW GP GN VIN_DRV 0 aw_drv
xf    SW VOUT 0 aw_filter
rload VOUT 0 180
.save i(vin) i(vddd) i(vs_ls) i(vd_ls) i(vs_bias) i(vs_core) i(vs_ramp) i(vs_pwm)
+ i(vs_dt) i(vs_drv) i(vs_prot) v(IBIAS) v(CLK) v(CLKH) v(SW)
.tran 5n 50u
.options method=gear reltol=1e-3 abstol=1p
.meas tran ls_run avg i(vs_ls) from=10u to=20u
.meas tran ls_low avg i(vs_ls) from=25u to=35u
.meas tran ls_high avg i(vs_ls) from=40u to=50u
.meas tran lsd_run avg i(vd_ls) from=10u to=20u
.meas tran lsd_low avg i(vd_ls) from=25u to=35u
.meas tran lsd_high avg i(vd_ls) from=40u to=50u
.meas tran bias_run avg i(vs_bias) from=10u to=20u
.meas tran bias_low avg i(vs_bias) from=25u to=35u
.meas tran bias_high avg i(vs_bias) from=40u to=50u
.meas tran core_run avg i(vs_core) from=10u to=20u
.meas tran core_low avg i(vs_core) from=25u to=35u
.meas tran core_high avg i(vs_core) from=40u to=50u
.meas tran ramp_run avg i(vs_ramp) from=10u to=20u
.meas tran ramp_low avg i(vs_ramp) from=25u to=35u
.meas tran ramp_high avg i(vs_ramp) from=40u to=50u
.meas tran pwm_run avg i(vs_pwm) from=10u to=20u
.meas tran pwm_low avg i(vs_pwm) from=25u to=35u
.meas tran pwm_high avg i(vs_pwm) from=40u to=50u
.meas tran dt_run avg i(vs_dt) from=10u to=20u
.meas tran dt_low avg i(vs_dt) from=25u to=35u
.meas tran dt_high avg i(vs_dt) from=40u to=50u
.meas tran drv_run avg i(vs_drv) from=10u to=20u
.meas tran drv_low avg i(vs_drv) from=25u to=35u
.meas tran drv_high avg i(vs_drv) from=40u to=50u
.meas tran prot_run avg i(vs_prot) from=10u to=20u
.meas tran prot_low avg i(vs_prot) from=25u to=35u
.meas tran prot_high avg i(vs_prot) from=40u to=50u
.meas tran vin_run avg i(vin) from=10u to=20u
.meas tran vin_low avg i(vin) from=25u to=35u
.meas tran vin_high avg i(vin) from=40u to=50u
.meas tran vddd_run avg i(vddd) from=10u to=20u
.meas tran vddd_low avg i(vddd) from=25u to=35u
.meas tran vddd_high avg i(vddd) from=40u to=50u
.meas tran clkh_first_v max v(CLKH) from=0 to=2u
.meas tran clkh_max_v max v(CLKH) from=2u to=50u
.meas tran clk_pp_v pp v(CLK) from=10u to=20u
.meas tran ibias_pin_v avg v(IBIAS) from=10u to=20u
.meas tran sw_max_v max v(SW) from=10u to=50u
* nA drawn from each supply (a zero-volt source's current flows into its block); the sums
* count VIN and VDDD together, from the bench's own sources (the row's quantity)
.meas tran ls_run_na param='ls_run*1e9'
.meas tran ls_low_na param='ls_low*1e9'
.meas tran ls_high_na param='ls_high*1e9'
.meas tran lsvddd_run_na param='lsd_run*1e9'
.meas tran lsvddd_low_na param='lsd_low*1e9'
.meas tran lsvddd_high_na param='lsd_high*1e9'
.meas tran bias_run_na param='bias_run*1e9'
.meas tran bias_low_na param='bias_low*1e9'
.meas tran bias_high_na param='bias_high*1e9'
.meas tran core_run_na param='core_run*1e9'
.meas tran core_low_na param='core_low*1e9'
.meas tran core_high_na param='core_high*1e9'
.meas tran ramp_run_na param='ramp_run*1e9'
.meas tran ramp_low_na param='ramp_low*1e9'
.meas tran ramp_high_na param='ramp_high*1e9'
.meas tran pwm_run_na param='pwm_run*1e9'
.meas tran pwm_low_na param='pwm_low*1e9'
.meas tran pwm_high_na param='pwm_high*1e9'
.meas tran dt_run_na param='dt_run*1e9'
.meas tran dt_low_na param='dt_low*1e9'
.meas tran dt_high_na param='dt_high*1e9'
.meas tran drv_run_na param='drv_run*1e9'
.meas tran drv_low_na param='drv_low*1e9'
.meas tran drv_high_na param='drv_high*1e9'
.meas tran prot_run_na param='prot_run*1e9'
.meas tran prot_low_na param='prot_low*1e9'
.meas tran prot_high_na param='prot_high*1e9'
.meas tran total_run_ua param='-(vin_run + vddd_run)*1e6'
.meas tran total_low_ua param='-(vin_low + vddd_low)*1e6'
.meas tran total_high_ua param='-(vin_high + vddd_high)*1e6'
.end
