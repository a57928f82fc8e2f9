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
real sources, from one run: *local CI*, `bash .ci/run` on a clean clone of 2ecf4f0 with an
empty HOME, on this project's 8-core machine on 2026-12-26. It took 5045 s and ended SIGNOFF
PASS for both configurations: 50 of 50 spec items and 3 of 3 planted faults of
`signoff/aarwake.toml`; DRC, LVS, extraction, 2 of 2 spec items and 1 fault of
`signoff/aw_core.toml`. The commits after it change the docs and the datasheet. Its cost,
bench by bench, is in doc/benches.md (section 3): 32,665 core-seconds of ngspice against the
12,000 aimed at, the longest run 692 s (pending `ci_time`); the same runs took 24,810
core-seconds and 3742 s in the local CI of 571f6ba, and 40,136 core-seconds and 6107 s in
the local CI of 49fb1c0 (SIGNOFF PASS on both, the same figures), on the same machine.

| row | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| vout_accuracy | <= 3 % | 0.23 / 0.59 / 0.30 % (3 mismatch samples) | 0.68 % (ff_hot sample 2) | met |
| line_regulation | <= 20 mV | 3.45 mV | 7.42 mV (ff_hot), read on a tail still moving (pending `line_settle`) | met |
| load_step_undershoot | <= 90 mV | 25.28 mV | 39.42 mV (ff_cold) | met |
| load_step_recovery | <= 20 us | 0 us | 4.97 us (ff_cold) | met |
| phase_margin | >= 45 deg | 76.75 deg at 2.7 V (fc 67.17 kHz), 62.18 deg at 5.0 V (fc 93.28 kHz) | 55.84 deg (ff_cold, 2.7 V) | met |
| wake_time | <= 150 us | 103.90 us (10 mA), 102.08 us (200 mA) | 118.18 us (ss_hot, 200 mA) | met |
| wake_overshoot | <= 3 % | 0.070 % (10 mA), 0.087 % (200 mA) | 0.291 % (ff_hot, 10 mA) | met |
| shutdown_current | <= 5 uA at 5.0 V, 85 C | 0.161 uA | 0.232 uA (ff_hot, ff_cold) | met |
| quiescent_current | <= 300 uA | 180.5 uA | tt only | met |
| model_wake_match | <= 10 % | 0.98 % | 3.28 % (ss_cold); ss_hot 2.44 %, ff_cold 1.36 %, ff_hot 1.15 % | met |
| sequencer_bench | = 0 | 0 failures (RTL and gates) | no corner | met |
| sequencer_setup_slack | >= 0 ns | 497.87 ns (ss_n40C_1v60, routed, 5 % derate) | slow and fast in one run | met |
| sequencer_hold_slack | >= 0 ns | 0.108 ns (ff_n40C_1v95, the clock gate's enable) | slow and fast in one run | met |
| sequencer_drc | = 0 | 0 markers (kit KLayout deck) | - | met |
| sequencer_lvs | = 0 | 0 mismatches (Magic, netgen) | - | met |
| efficiency (stretch) | >= 85 % | 95.59 % (model) | tt only | met |
| efficiency_model (project) | >= 85 % | 95.59 % (`modeleff`) | tt only | met |
| efficiency_transistors (project) | >= 85 % | 95.61 % (`eff`) | tt only | met |
| load_step_recovery_fast (stretch) | <= 5 us | 0 us | 4.97 us (ff_cold) | met |
| rewake_time (project) | <= 150 us | 27.93 us | 27.93 us (tt); 12.71 us at ff_cold | met |
| rewake_overshoot (project) | <= 3 % | 0.109 % | 0.858 % (ss_cold) | met |
| step_switch_vgs (project) | <= 5.5 V | 3.63 V | 5.04 V (ff_hot) | met |
| wake_switch_vgs (project) | <= 5.5 V | 3.64 V (10 mA), 3.63 V (200 mA) | 5.05 V (ff_hot, 200 mA) | met |

The loop bench reads tones on odd multiples of 10 kHz over a 100 us window (design review
E5). Near crossover the phases of neighbouring tones differ by up to 18 deg in one run (tt,
5.0 V: -121.1 deg at 90 kHz, -102.6 deg at 110 kHz), so the margin moves by as much from run
to run while fc stays within 1 kHz (tt in the local CI of 3e838ba: 66.16 and 79.24 deg at
67.20 and 92.70 kHz); the step's ringing at the fast corners is the closed-loop pair near
the filter's resonance, not the crossover's (doc/loop_reading.md). PG rises 16.3 to 28.6 us
after VOUT stays within 2 % of its final value at every corner and both loads, so design
review R6 and D5 hold at all five corners; the wake's last approach has a time constant of
7.9 to 19.1 us (datasheet). The project's protection rows (design review R9 to R11, D1) are
all met: VOUT 1.032 to 1.850 V with the clock lost (limit 1.854 V), |I(L)| at most 0.407 A,
PG low 1.83 to 2.37 us after the last clock edge, every switch off. The power switches' gate-source
voltages (MP: VIN - GP, MN: GN) reach at most 5.05 V over the wake and the load step at
5.0 V, against the kit's 5.5 V for g5v0d10v5 devices (design review F2).

Starts into a charged output, at the sign-off's trtol 7 and 20 ns steps (design review E7);
aw_pre presets SS, C1's far plate and VC between BEN and SWEN, so switching starts in forced
PWM at the output's own duty:
- restart (design review C1, `restart`): no load but the divider, VOUT at 1.8 V when RUN
  rises; tt, ss_cold, ff_hot and ff_cold, 2.7 and 5.0 V: lowest I(L) -0.077 to -0.184 A
  (limit -0.3 A), dip 2.80 to 21.86 mV (limit 36 mV).
- RUN toggle (design review E7, `runtoggle`): 10 mA, RUN low for 20 us from 40 us into a
  wake, VOUT at 0.66 to 0.92 V when RUN returns; tt, ss_cold and ff_cold: lowest I(L)
  -0.055 to -0.132 A, VOUT at most 11.45 mV below its value at RUN's fall, second wake
  60.89 to 107.12 us.
- rewake (design review F1, `rewake`): 10 mA, RUN raised 20 us after a shutdown from
  regulation, VOUT at 1.78 V when it returns; every corner: within 2 % after 12.71 to
  27.93 us, overshoot 0.109 to 0.858 %, VOUT at most 24.26 mV below its value at RUN, lowest
  I(L) -0.061 to -0.138 A.

dtdrv over 30 mismatch samples at tt, ss_hot and ff_cold: least dead time 6.97 ns (ff_cold),
highest duty 89.23 % (ff_cold; limit 90 %), gates never both on. Out of reach after three
recorded attempts: design review R2's 6 deg at ss_hot (`R2_corners`) and the 10 us tail of
design review E6 (`line_settle`); the other open items are in `signoff/pending` (printed by
`make test`).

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
Planted faults (tests/faults, applied to a copy): `ea_tail_on_vbn` (iq: 724.4 uA, most of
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
