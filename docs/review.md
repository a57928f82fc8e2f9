# Aarwake review table

The project's own table of the faults found in the plan ("Design review of the
architecture", R1 to R12) and in a second review of the plan (issue 4, cases C1 to C3), each
with the run that shows it and its status. A status names what was run; "open" means the
run has not shown the fix yet.

| id | finding (short) | run that shows it | status |
|---|---|---|---|
| R1 | CLK entered VIN ungated; mirror nodes floated with bias off; sequencer's VDDD current uncounted | `off` (benches/off.sp) with CLK running, 5.0 V, 85 C, every process corner | designed in: CLK gated by bias_en in `rtl/aw_seq.sv`; every block clamps its mirror nodes with BEN low. Shown: 0.028 to 0.107 uA from VIN and VDDD together (CI run of 2026-12-22, four process corners at 5.0 V, 85 C). Per-block currents and the run with CLK stopped: not built (pending R1_blocks) |
| R2 | EA specified by GBW alone; C2 taken as VC's parasitic | `benches/blocks/core_r2_tt.sp` (aw_ea + aw_comp, VC loaded by 0.15 pF, more than aw_pwm's 18.5 fF) | shown at tt: -2.9 deg / -0.30 dB at 100 kHz, -5.7 deg / -0.35 dB at 200 kHz against the ideal network; C2 is its own MIM. ss_cold and ff_hot: next issue |
| R3 | crossover moved with the res and cap corners | `step` and `loop` at ss_cold and ss_hot | superseded: the matched ramp is dropped (second review, case C2); fixed-current ramp, network sized with the zeros moving (`benches/blocks/loop_design.py`). Slow corners: next issue |
| R4 | wake budget stopped at SS = VREF; soft minimum | `benches/blocks/ea_follow_{tt,ss_hot,ff_hot}.sp`; `wake` logs BEN, SWEN, SS = VREF, VOUT within 2 % | EA pair in weak inversion; SS runs past VREF + 0.3 V. FB = VREF - 12 mV at SS = VREF + 69 mV (tt), + 91 mV (ss_hot), + 93 mV (ff_hot): over the 80 mV budget at the hot corners (open); `wake` at tt: SS reaches VREF 82.5 us and SSDONE 96.4 us after RUN, VOUT within 2 % at 99.2 to 100.0 us |
| R5 | power switches sized at the best-case corner | `benches/blocks/drv_rdson_ss_{cold,hot}.sp`; `wake` at ss_hot 200 mA | sized at ss_hot: MP 0.347 ohm, MN 0.324 ohm at 0.2 A, 2.7 V, 85 C (limits 0.5, 0.4). Duty headroom at ss_hot: next issue |
| R6 | SSDONE inverted and floating | `wake` logs ssdone_us, pg_us, pg_after_settle_us; `benches/pg_novin.sp` (row pg_low_without_vin: VIN = 0, VDDD and RUN high) | shown at tt: PG 5.6 to 6.3 us after VOUT is within 2 % (wake); PG stays at 0 V without VIN (pgvin). Open at ff_hot, 200 mA: PG 2.9 us before VOUT stays within 2 % (R6_ff_hot in signoff/pending). Non-inverting down path on VDDD with a weak pull-down (C3); PG only after a rising ss_done seen after sw_en (`tb/aw_seq_tb.sv`) |
| R7 | level shifter sized at one corner | `benches/blocks/ls_ss_cold.sp`, `ls_ff_hot.sp`, `ls_tt.sp` | shown: slowest edge 3.50 / 4.24 ns at ss_cold (VIN 5.0 / 2.7 V), 2.37 / 3.19 ns at ff_hot, CLKH duty 50.1 to 50.2 % (limit 15 ns) |
| R8 | restart into a charged output sank current | `benches/restart.sp` (row restart_no_sink, restart_no_dip: RUN into VOUT charged to 1.8 V, no load, tt, 5.0 V) | designed in: MN held off until SSDONE (aw_dt), so nothing sinks before SSDONE (run to 98.5 us: 0 A, VOUT 1.800 V); at SSDONE the fault moves there: case C1, open |
| R9 | a stopped clock removed the ramp reset and the duty limit | CLK held high, then low, for 50 us | pending: clock-loss timer not built |
| R10 | a missing or low bias current was not detected | `wake` with IBIAS 0, 3, 10 uA | pending: bias-good comparator not built |
| R11 | VIN without VDDD left the shifters in their power-up state | VDDD = 0, VIN ramped 0 to 5 V in 10 us | pending: shifter outputs forced low without VDDD not built |
| R12 | current-source load in a bench that starts from shutdown | `wake`: vout_start_mv | designed in: `wake` and `off` load VOUT with 1.8 V / load; shown at tt: VOUT 0 mV when RUN rises |
| C1 | enabling MN at SSDONE with VC wound down sinks current and dips VOUT | `benches/restart.sp` (tt, 5.0 V) | held, still open: with the VC clamp at VALLEY - 0.1 V (aw_ea) VC still starts below the ramp; at SSDONE the inductor reaches -0.59 A in 1.5 us and VOUT falls 53 mV, then ngspice stops at 100.6 us. Attempt 1 (a low-side window widening with SS) fixed the restart but broke light-load regulation after SSDONE and was reverted (notes/failures.md) |
| C2 | the matched ramp widens the crossover spread | `benches/blocks/loop_design.py` (full T(f) with the zeros moving), `loop` | fixed: ramp current fixed from IBIAS into a MIM cap; worst computed margin 60.3 deg (ff_hot, 2.7 V) |
| C3 | an unpowered VIN reads as "done" | `benches/blocks/ls_*.sp` (VIN = 0, VDDD high: SS_DONE at most 14 nV); `benches/pg_novin.sp` | fixed: two thick inverters on VDDD from SSDONE, weak pull-down on SSDONE; PG 0 V with VIN at 0 V (pgvin, tt) |
