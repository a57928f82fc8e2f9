* ------------------------------------------------------------------------------------------
* aw_buck.spice: the macro, aw_analog with aw_seq
* ------------------------------------------------------------------------------------------
* aw_seq's RTL through d_cosim (Icarus); bridges at VDDD levels (corner parameter vddd);
* $ROOT is the project's root, set by signoff
.include aw_analog.spice

.subckt aw_buck VIN GND VDDD SW VOUT RUN CLK VREF IBIAS PG
* a single threshold at VDDD/2: a band between in_low and in_high gives the RTL an
* unknown state on every edge, which it takes as a second clock edge
.model aw_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aw_seq.vvp"]
.model aw_to_d adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model aw_to_a dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.5n t_fall=0.5n)
aadc [CLK RUN SS_DONE BIAS_OK] [d_clk d_run d_ssdone d_bias_ok] aw_to_d
aseq [d_clk d_run d_ssdone d_bias_ok] [d_bias_en d_sw_en d_clk_vin d_pg] aw_seq_rtl
adac [d_bias_en d_sw_en d_clk_vin d_pg] [BIAS_EN SW_EN CLK_VIN PG] aw_to_a
xana VIN GND VDDD SW VOUT VREF IBIAS BIAS_EN SW_EN CLK_VIN SS_DONE BIAS_OK aw_analog
.ends aw_buck
