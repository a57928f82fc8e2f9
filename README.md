# Aarwake

Aarwake is a synchronous voltage-mode buck converter hard macro for a low-power radio
transceiver, on SKY130 with g5v0d10v5 devices throughout: 1.8 V at up to 200 mA from a 2.7
to 5.0 V cell, 1 MHz forced PWM from the bench clock, a RUN pin for power-down, and wake-up
to regulation within 150 us. Phase margin and wake-up are shown on switching transistors,
not on an averaged model. The core (error amplifier, type III network, soft-start) is drawn
in Magic Tcl and every macro bench simulates its extraction; the sequencer is SystemVerilog
on sky130_fd_sc_hd, run inside the transistor benches through ngspice's d_cosim and taken
through the stock OpenROAD flow; a real-number SystemVerilog model, fed by block simulations
at each corner, runs the efficiency and load sweeps. The datasheet is doc/datasheet.md.

## Block diagram

```
 VDDD 1.8 V domain                        |  VIN domain (2.7 to 5.0 V)
 RUN ─► aw_seq ─ bias_en ─► aw_ls ────────┼─► BEN ──► aw_bias ─► IB_EA, IB_PWM, IB_RAMP (10 uA), IB_SS, IB_PROT, IB_DT, IB_PRE (2.5 uA)
 CLK ─►  (RTL) ─ sw_en ───► aw_ls ────────┼─► SWEN ─► aw_ss release, aw_dt enable, VC preset off
               ─ clk_vin ─► aw_ls ────────┼─► CLKH ─► aw_ramp ─► RAMP ─┐  BLANK ─► aw_dt
 PG ◄─         ◄─ ss_done ◄─ aw_ls: 2 VDDD inverters, weak pull-down ◄┼── SSDONE ◄─ aw_ss (SS past 1.25 VREF, buffered)
               ◄─ bias_ok ◄─ aw_ls down path ◄──────────────────────────┼── BGOOD ◄─ aw_pre ready ◄─ aw_bias (IBIAS/4 into 400 k against VREF)
                                   aw_ls: outputs forced low without VDDD ┼   aw_prot: clock-loss timer (BLANK-reset) gates SWEN, discharges SS
 VREF 0.6 V ──────────────────────────────┼─► aw_core = aw_ea + aw_comp + aw_ss ─► VC ─► aw_pwm ─► PWM ─► aw_dt ─► aw_drv ─► SW
 VOUT sense ──────────────────────────────┼─► aw_comp (divider and type III network)   VALLEY (aw_ramp) ─► aw_ea clamp
 IBIAS 10 uA ─────────────────────────────┼─► aw_bias (pin held low in shutdown)      aw_pre: SS, N1 and VC (through VP) preset before SWEN;
                                          │                                           its ready term gates BGOOD (forced PWM from the first pulse)
```

Levels (`spice/`): `aw_buck` = `aw_analog` + `aw_seq`; `aw_analog` = every analog block;
`aw_core` = `aw_ea` + `aw_comp` + `aw_ss`, the drawn core; `aw_pre`, the loop preset, is
schematic. How each block works: doc/design.md.

## Results

Every row of the specification, with the extracted core, the rest schematic and the bench's
real sources, from one run: *local CI*, `bash .ci/run` on a clean clone of 3e838ba with an
empty HOME, on this project's 8-core machine on 2026-12-25. It took 2953 s and ended SIGNOFF
PASS for both configurations: 46 of 46 items and 3 of 3 planted faults of
`signoff/aarwake.toml`; DRC, LVS, extraction, 2 of 2 spec items and 1 fault of
`signoff/aw_core.toml`. The commits after it change the step's ringing printout (no row),
the datasheet and the docs. Its cost, bench by bench, is in doc/benches.md (section 3):
20,912 core-seconds of ngspice against the 12,000 aimed at, the longest run 475 s (pending
`ci_time`).

| row | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| vout_accuracy | <= 3 % | 0.51 / 0.23 / 0.14 % (3 mismatch samples) | 0.55 % (ss_hot sample 1) | met |
| line_regulation | <= 20 mV | 6.52 mV | 7.00 mV (ff_hot), read on a tail still moving (pending `line_settle`) | met |
| load_step_undershoot | <= 90 mV | 23.59 mV | 39.12 mV (ff_hot) | met |
| load_step_recovery | <= 20 us | 0 us | 0 us | met |
| phase_margin | >= 45 deg | 66.16 deg at 2.7 V (fc 67.20 kHz), 79.24 deg at 5.0 V (fc 92.70 kHz) | 51.46 deg (ff_cold, 2.7 V) | met |
| wake_time | <= 150 us | 109.96 us (10 mA), 110.00 us (200 mA) | 128.98 us (ss_hot, 200 mA) | met |
| wake_overshoot | <= 3 % | 0.025 % (10 mA), 0.064 % (200 mA) | 0.403 % (ff_cold, 10 mA) | met |
| shutdown_current | <= 5 uA at 5.0 V, 85 C | 0.162 uA | 0.234 uA (ff_hot, ff_cold) | met |
| quiescent_current | <= 300 uA | 176.9 uA | tt only | met |
| model_wake_match | <= 10 % | 4.28 % | 4.33 % (ff_hot); ff_cold 3.42 %, ss_hot 0.96 %, ss_cold 0.59 % | met |
| sequencer_bench | = 0 | 0 failures (RTL and gates) | no corner | met |
| sequencer_setup_slack | >= 0 ns | 497.87 ns (ss_n40C_1v60, routed, 5 % derate) | slow and fast in one run | met |
| sequencer_hold_slack | >= 0 ns | 0.108 ns (ff_n40C_1v95, the clock gate's enable) | slow and fast in one run | met |
| sequencer_drc | = 0 | 0 markers (kit KLayout deck) | - | met |
| sequencer_lvs | = 0 | 0 mismatches (Magic, netgen) | - | met |
| efficiency (stretch) | >= 85 % | 95.59 % (model) | tt only | met |
| efficiency_model (project) | >= 85 % | 95.59 % (`modeleff`) | tt only | met |
| efficiency_transistors (project) | >= 85 % | 95.63 % (`eff`) | tt only | met |
| load_step_recovery_fast (stretch) | <= 5 us | 0 us | 0 us | met |
| rewake_time (project) | <= 150 us | 209.86 us | 293.96 us (ss_hot) | open: pending, `signoff sim rewake` at each corner |
| rewake_overshoot (project) | <= 3 % | 2.094 % | 2.575 % (ss_hot) | met, same runs |

The loop bench's tones sit on odd multiples of 10 kHz over a 100 us window since this run
(design review E5), and read 3 to 7 deg under the old bench's multiples of 20 kHz at the
fast corners (ff_cold, 2.7 V 51.46 against 58.77 deg); the step's ringing at the fast
corners is the closed-loop pair near the filter's resonance, not the crossover's
(doc/loop_reading.md). PG rises 15.5 to 27.7 us after VOUT stays within 2 % of its final
value at every corner and both loads, so design review R6 and D5 hold at all five corners;
the wake's last approach has a time constant of 11.2 to 27.6 us (datasheet). The project's
protection rows (design review R9 to R11, D1) are all met: VOUT 1.031 to 1.851 V with the
clock lost (limit 1.854 V), |I(L)| at most 0.408 A, PG low 1.83 to 2.37 us after the last
clock edge, every switch off. Restart into a charged output (design review C1, `restart`),
with no load but the divider and VOUT at 1.8 V when RUN rises, at tt, ss_cold, ff_hot and
ff_cold, 2.7 and 5.0 V, at the sign-off's trtol 7 and 20 ns steps since aw_drv's mode flags
sit on capacitors (design review E7): lowest I(L) -3.0 to -5.8 mA (limit -0.3 A), dip 0.03
to 0.05 mV. The RUN toggle of design review E7 (`runtoggle`) at 10 mA, RUN low for 20 us
from 40 us into a wake, so that VOUT is at 0.5 to 0.6 V when RUN returns, at tt, ss_cold
and ff_cold: lowest I(L) -0.051 to -0.119 A (the forced-PWM valley once regulating), VOUT
at most 14.05 mV below its value at RUN's fall, second wake 88.83 to 119.00 us. A wake into
a regulated, loaded output (`rewake`: 10 mA, RUN raised 20 us after a shutdown from
regulation, VOUT at 1.78 V when it returns) is not met: the pre-bias mode and the soft-start
from 0 V hold it at 169.84 to 293.96 us (notes/failures.md, "Wake into a charged, loaded
output"). dtdrv over 30 mismatch samples at tt, ss_hot and ff_cold: least dead time
7.45 ns (ff_cold), highest duty 89.22 % (ff_cold; limit 90 %), gates never both on. Out of
reach after three recorded attempts: design review R2's 6 deg at ss_hot (`R2_corners`) and
the 10 us tail of design review E6 (`line_settle`); the other open items are in
`signoff/pending` (printed by `make test`).

![wake-up at tt](doc/wake_tt.png)
![loop gain at tt](doc/loop_tt.png)
![efficiency](doc/eff_tt.png)
![the drawn core](doc/aw_core_layout.png)

## Sign-off

`signoff` is a tool this project needs (`signoff help`); it judges what the project has
built and builds nothing. `make test` runs the measurement code's tests (pytest), draws the
layout, then `signoff run signoff/aarwake.toml` and `signoff run signoff/aw_core.toml`. The
last line of each decides: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every
failing item is on the pending list `signoff/pending`; SIGNOFF FAIL or ERROR fails CI.
Planted faults (tests/faults, applied to a copy): `ea_tail_on_vbn` (iq: 718.9 uA, most of
it the power switches driven every cycle once the amplifier loses VC), `nwell_ring_close`
(DRC), `drv_gn_pullup_on_gnd` (the model's efficiency, row efficiency_model: 83.28 % in a
`signoff sim modeleff` of a copy), `seq_pg_without_raw_ss_done` (the sequencer's bench: 20
failures in a copy). The sign-off's cost, bench by bench, is generated into doc/benches.md
(section 3) from a run's logs by doc/bench_cost.py.

## Files

`spice/` blocks and levels; `layout/` the core's Magic Tcl and driver; `benches/` decks and
post scripts (methods in doc/benches.md), `benches/blocks/` block benches, `benches/model/`
the model bench; `model/` the real-number model; `rtl/`, `tb/` the sequencer and its
benches; `flow/` its OpenROAD flow; `signoff/` configurations, lock copies, `pending`;
`tests/` measurement tests (`tests/cases/` known-answer waveforms) and `tests/faults/`;
`doc/` datasheet (`make datasheet`, from `doc/datasheet.py`), design notes, review table
(`design_review.rst`), block, crossing and mismatch tables; `notes/failures.md` each design
failure (symptom, cause, fix).

## Two commands

On a fresh machine of this project's kind (ngspice 45 with d_cosim, Icarus Verilog 13,
Yosys, OpenROAD with ORFS in `$FLOW_HOME`, Magic, netgen, KLayout, `signoff`, the SKY130 kit
under `$PDK_ROOT`; `.ci/run` installs numpy, scipy, matplotlib and pytest):

    make bench                 # the main job: every transistor bench and the model at tt, as a table
    make test                  # the tests: measurement tests, the layout, both signoff runs, signoff/pending

`make bench CORNER=ss VIN=2.7 TEMP=-40`, `make wake`, `make loop VIN=2.7`, `make model`,
`make seq`, `make flow`, `make layout`, `make block BLOCK=aw_dt CORNER=ss_hot` and
`make datasheet RUN=build/bench` run one part each. `bash .ci/run` installs what it uses and
runs `make test`.
