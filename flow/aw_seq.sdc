# ==========================================================================================
# aw_seq.sdc  the sequencer's timing at 1 MHz
# ==========================================================================================

# ---- clock: the bench clock CLK, 1 MHz, 50 % -----------------------------------------------
set period 1000.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ---- on-chip variation: 5 % either way ------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- asynchronous inputs --------------------------------------------------------------------
# run from the pin, ss_done and bias_ok from aw_ls's down path: any phase of clk. A fifth of
# the period late and none early keeps their paths timed; the synchronisers carry the rest.
set async_in [get_ports {run ss_done bias_ok}]
set_input_delay -max [expr {0.2 * $period}] -clock clk $async_in
set_input_delay -min 0.0                      -clock clk $async_in
set_input_transition 1.0 [all_inputs]

# ---- outputs to aw_ls's up path and the PG pin -----------------------------------------------
# pg is also combinational from ss_done and bias_ok: input to output within 0.6 of a period
set sync_out [get_ports {bias_en sw_en pg}]
set_output_delay -max [expr {0.2 * $period}] -clock clk $sync_out
set_output_delay -min 0.0                      -clock clk $sync_out
set_load 0.02 [all_outputs]
