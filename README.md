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
 RUN ─► aw_seq ─ bias_en ─► aw_ls ────────┼─► BEN ──► aw_bias ─► IB_EA, IB_PWM, IB_RAMP (10 uA), IB_SS (2.5 uA)
 CLK ─►  (RTL) ─ sw_en ───► aw_ls ────────┼─► SWEN ─► aw_ss release, aw_dt enable, VC preset off
               ─ clk_vin ─► aw_ls ────────┼─► CLKH ─► aw_ramp ─► RAMP ─┐  BLANK ─► aw_dt
 PG ◄─         ◄─ ss_done ◄─ aw_ls: 2 VDDD inverters, weak pull-down ◄┼── SSDONE ◄─ aw_ss (SS past 1.25 VREF, buffered)
               ◄─ bias_ok ◄─ aw_ls down path ◄──────────────────────────┼── BGOOD ◄─ aw_bias (IBIAS/4 into 400 k against VREF)
                                   aw_ls: outputs forced low without VDDD ┼   aw_prot: clock-loss timer (BLANK-reset) gates SWEN, discharges SS
 VREF 0.6 V ──────────────────────────────┼─► aw_core = aw_ea + aw_comp + aw_ss ─► VC ─► aw_pwm ─► PWM ─► aw_dt ─► aw_drv ─► SW
 VOUT sense ──────────────────────────────┼─► aw_comp (divider and type III network)   VALLEY (aw_ramp) ─► aw_ea preset and clamp
 IBIAS 10 uA ─────────────────────────────┼─► aw_bias (pin held low in shutdown)      aw_drv: MN held off until continuous conduction (pre-bias start)
```

Levels (`spice/`): `aw_buck` = `aw_analog` + `aw_seq`; `aw_analog` = every analog block;
`aw_core` = `aw_ea` + `aw_comp` + `aw_ss`, the drawn core. How each block works: doc/design.md.

## Results

Every row of the specification, with the extracted core and the rest schematic and the
bench's real sources. "bench" is `make bench` at tt (3.6 V, 27 C) on the circuits of commit
7a6856a, run here on 2026-12-23 (53.8 minutes on 8 cores, 270 core-minutes); the corners
were not run on this design here (a wake-up run takes 30 to 40 minutes on this machine):
the CI run after this commit judges them.

| row | limit | tt (bench) | corners | status |
|---|---|---|---|---|
| vout_accuracy | <= 3 % | 0.05 / 0.17 / 0.39 % (3 mismatch samples) | not run here | met at tt |
| line_regulation | <= 20 mV | 14.71 mV | not run here (19.15 mV at ss_hot before the protections) | met at tt |
| load_step_undershoot | <= 90 mV | 26.65 mV | not run here | met at tt |
| load_step_recovery | <= 20 us | 0 us (never outside 2 %) | not run here | met at tt |
| phase_margin | >= 45 deg | 75.0 deg at 2.7 V (fc 59.5 kHz), 74.2 deg at 5.0 V (fc 100.2 kHz) | not run here | met at tt |
| wake_time | <= 150 us | 116.86 us (10 mA), 116.82 us (200 mA) | ss_hot 200 mA: 137.1 us (the model bench's own wake deck, before the BLANK-reset timer) | met at tt |
| wake_overshoot | <= 3 % | 0 % | not run here | met at tt |
| shutdown_current | <= 5 uA at 5.0 V, 85 C | 0.161 uA (tt process) | not run here | met at tt |
| quiescent_current | <= 300 uA | 174.3 uA | tt only | met |
| model_wake_match | <= 10 % | 4.12 % | ss_hot 0.64 % (model helper run) | met at tt |
| sequencer_bench | = 0 | 0 failures (604 checks, RTL and gates) | no corner | met |
| sequencer_setup_slack | >= 0 ns | 497.87 ns (ss_n40C_1v60, routed, 5 % derate) | slow and fast in one run | met |
| sequencer_hold_slack | >= 0 ns | 0.108 ns (ff_n40C_1v95, the clock gate's enable) | slow and fast in one run | met |
| sequencer_drc | = 0 | 0 markers (kit KLayout deck) | - | met |
| sequencer_lvs | = 0 | 0 mismatches (Magic, netgen) | - | met |
| efficiency (stretch) | >= 85 % | 95.8 % (model); 95.77 % on transistors (`eff`) | - | met |
| load_step_recovery_fast (stretch) | <= 5 us | 0 us | not run here | met at tt |

The flow's figures are from `signoff sim signoff/aarwake.toml flow` (no corner); the model's
ss_hot figure from a run of the model bench's decks. Protections (design review R9 to R11,
D1), as project rows: CLK stopped high or low at ss_cold, 200 mA: switches off 1.0 to 1.5 us
after the last edge, VOUT 1.057 to 1.822 V, |I(L)| <= 0.39 A, PG low 1.8 to 2.3 us after the
last edge (`clkloss`, this design); the other protection rows were run on the first form of
the timer (doc/design_review.rst). Nothing is out of reach by three attempts; the open items
are in `signoff/pending` (printed by `make test`).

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
Planted faults (tests/faults, applied to a copy): `ea_tail_on_vbn` (iq), `nwell_ring_close`
(DRC), `drv_gn_pullup_on_gnd` (efficiency on transistors: 81.3 % in a trial),
`seq_pg_without_raw_ss_done` (the sequencer's bench: 20 failures in a trial).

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
