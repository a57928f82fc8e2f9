* aw_buck: the Aarwake macro, aw_analog with the sequencer aw_seq.
* Until aw_seq is synthesised, its RTL (rtl/aw_seq.sv, compiled by `make rtl` to
* build/rtl/aw_seq.vvp) runs here through ngspice's d_cosim (Icarus), bridged at VDDD
* levels; no VDDD current is counted for it (Aarwake architecture, "Between domains").
* The bridges need the parameter vddd (a corner parameter in signoff). $ROOT is the
* project's root; signoff substitutes it.
* Ports:
*   VIN GND VDDD   supplies
*   SW             switch node
*   VOUT           output sense
*   RUN CLK        VDDD logic inputs (RUN asynchronous, CLK 1 MHz)
*   VREF IBIAS     bench reference (0.6 V) and bias (10 uA into the pin)
*   PG             power good, VDDD logic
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
