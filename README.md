# Aarwake

Aarwake is a synchronous voltage-mode buck converter hard macro for a low-power radio
transceiver, on SKY130 with g5v0d10v5 devices throughout: 1.8 V at up to 200 mA from a 2.7
to 5.0 V cell, 1 MHz forced PWM, a RUN pin for power-down, and wake-up to regulation within
150 us. Phase margin and wake-up are shown on the switching transistors, not on an averaged
model. The Aarwake specification is kept with the project's shared documents, outside this
repository; its locked limits are copied unchanged in `signoff/aarwake.limits.toml`.

This is the first cut: every block is transistors, the sequencer is RTL run inside the
transistor benches through ngspice's d_cosim (Icarus), and the whole circuit works at the
typical corner. Nothing is drawn yet; the model, the sequencer's flow and the protections
R9 to R11 are not built (see `signoff/pending`).

## Block diagram

```
 VDDD 1.8 V domain                        |  VIN domain (2.7 to 5.0 V)
 RUN ─► aw_seq ─ bias_en ─► aw_ls ────────┼─► BEN ──► aw_bias ─► IB_EA, IB_PWM, IB_RAMP (10 uA), IB_SS (2.5 uA)
 CLK ─►  (RTL) ─ sw_en ───► aw_ls ────────┼─► SWEN ─► aw_ss release, aw_dt enable, VC preset off
               ─ clk_vin ─► aw_ls ────────┼─► CLKH ─► aw_ramp ─► RAMP ─┐  BLANK ─► aw_dt
 PG ◄─         ◄─ ss_done ◄─ aw_ls: 2 VDDD inverters, weak pull-down ◄┼── SSDONE ◄─ aw_ss
 VREF 0.6 V ──────────────────────────────┼─► aw_core = aw_ea + aw_comp + aw_ss ─► VC ─► aw_pwm ─► PWM ─► aw_dt ─► aw_drv ─► SW
 VOUT sense ──────────────────────────────┼─► aw_comp (divider and type III network)   VALLEY (aw_ramp) ─► aw_ea preset and clamp
 IBIAS 10 uA ─────────────────────────────┼─► aw_bias                                   SSDONE ─► aw_dt (low-side enable)
```

Levels (`spice/`): `aw_buck` = `aw_analog` + `aw_seq` (RTL through d_cosim);
`aw_analog` = every analog block; `aw_core` = `aw_ea` + `aw_comp` + `aw_ss`, the core to be
drawn. Leaf blocks, one file each with the reason for each size beside the device:
`aw_bias`, `aw_ea`, `aw_comp`, `aw_ss`, `aw_ramp`, `aw_pwm`, `aw_dt`, `aw_drv`, `aw_ls`.
The sequencer is `rtl/aw_seq.sv`, its bench `tb/aw_seq_tb.sv`.

## Results

Every row of the specification. Figures at tt (3.6 V, 27 C, vddd 1.8 V) and the worst over
the four locked corners, all from one `bash .ci/run` on a clean clone of this repository on
2026-12-22 (`signoff run signoff/aarwake.toml`, SIGNOFF OPEN, 15 min 18 s on 8 cores;
figures as printed in its `build/signoff/aarwake/spec`; a second such run after the benches'
shared sources were moved into `benches/sources.spice` and `benches/macro.spice` printed the
same figures in 15 min 52 s). All are on the schematic: nothing
is drawn or extracted yet.

| row | limit | tt | worst corner | run (bench at corner) | status |
|---|---|---|---|---|---|
| vout_accuracy | <= 3 % | 0.18 / 0.24 / 0.44 % (3 mismatch samples) | 0.459 % (ss_cold, sample 3) | `vout` | met |
| line_regulation | <= 20 mV | 11.78 mV (1.8017 V at 2.7 V, 1.8135 V at 5.0 V) | 11.78 mV (tt) | `line` | met |
| load_step_undershoot | <= 90 mV | 34.5 mV | 40.7 mV (ss_hot) | `step` | met |
| load_step_recovery | <= 20 us | 0 us (never outside 2 %) | 3.85 us (ff_hot) | `step` | met |
| phase_margin | >= 45 deg | 72.6 deg at 2.7 V (fc 63.6 kHz), 77.2 deg at 5.0 V (fc 92.9 kHz) | 67.8 deg (ff_hot, 2.7 V, fc 53.9 kHz) | `loop` | met |
| wake_time | <= 150 us | 99.2 us (10 mA), 100.0 us (200 mA) | 118.9 us (ss_hot, 10 mA) | `wake` | met |
| wake_overshoot | <= 3 % | 0.99 % (10 mA), 1.13 % (200 mA) | 2.20 % (ff_hot, 200 mA) | `wake` | met |
| shutdown_current | <= 5 uA at 5.0 V, 85 C | 0.051 uA (tt process) | 0.107 uA (ff) | `off` | met on the schematic; the extracted core is not built (pending) |
| quiescent_current | <= 300 uA | 161.8 uA (161.6 from VIN, 0.26 from VDDD) | tt only | `iq` | met |
| model_wake_match | <= 10 % | - | - | no model yet | pending |
| sequencer_bench | = 0 | 0 failures (215 checks) | - | `seq` (`tb/aw_seq_tb.sv`) | met |
| sequencer_setup_slack, _hold_slack, _drc, _lvs | >= 0 ns, = 0 | - | - | no flow yet | pending |
| efficiency (stretch) | >= 85 % | - | - | no model yet | not measured |
| load_step_recovery_fast (stretch) | <= 5 us | 0 us | 3.85 us (ff_hot) | `step` | met |

The project's own rows, kept from the reviews: `restart_no_sink` and `restart_no_dip`
(review R8, case C1, tt at 5.0 V) are open: at SSDONE MN turns on at zero duty, the inductor
reaches -0.59 A in 1.5 us and VOUT falls 53 mV before ngspice stops at 100.6 us (`restart`);
`pg_low_without_vin` (R6, case C3) is met: PG 0 V with VIN at 0 V (`pgvin`).

Also read at tt in the same run: wake events after RUN: BEN 1.5 us, SWEN 5.5 us, SS at VREF
82.5 us, SSDONE 96.4 us, PG 105.5 us (5.6 to 6.3 us after VOUT is within 2 %); VOUT 0 mV
when RUN rises (R12). At ff_hot, 200 mA, PG rises 2.9 us before VOUT stays within 2 % (the
2.2 % overshoot after SSDONE leaves the band once more): open in `signoff/pending` (R6_ff_hot). Shutdown current at 5.0 V, 85 C: 0.028 to 0.107 uA over the four
processes, with CLK running.

Run times, from the same CI run (8 runs at once on 8 cores, one thread each): `vout` 2.8 to
3.5 min a run, `line` 3.4 to 3.8, `step` 1.7 to 2.1, `loop` 2.2 to 2.6, `wake` 3.5 to 4.1,
`restart` 2.1 (to where it stops), `iq` 0.8, `off` and `pgvin` under 0.4; the whole
`signoff run` 15 min. Every switching run is within the 5 minutes planned. One `wake` run
alone on one core (ff_hot, 10 mA, `signoff sim ... wake --corner ff_hot --at iload=0.01`):
4 min 26 s including signoff's set-up.

![wake-up at tt](doc/wake_tt.png)
![load step at tt](doc/step_tt.png)
![loop gain at tt](doc/loop_tt.png)

The plots are written by `doc/plots.py` from that run's waveforms. In the loop plot the
20 kHz tone at 2.7 V reads 8.8 dB at -51 deg, out of line with its neighbours (the tones
around crossover agree with `benches/blocks/loop_design.py` to a few kHz); the bench's
lowest tone is not trusted yet.

## Two commands

On a fresh machine of this project's kind (ngspice 45 with d_cosim, Icarus Verilog 13,
`signoff`, the SKY130 kit under `$PDK_ROOT`; Python 3 with numpy, scipy and matplotlib,
which `.ci/run` installs):

    make bench                 # the main job: every transistor bench at tt (3.6 V, 27 C), as a table
    make test                  # the tests: the whole signoff run, then signoff/pending

`make bench CORNER=ss VIN=2.7 TEMP=-40` runs the same at another point (CORNER is tt, ss,
ff or a locked corner name; VIN 2.7 to 5.0 V; TEMP -40 to 85 C; anything else is refused
with an error before anything is simulated). `make wake` and `make loop VIN=2.7` run one
bench; `make seq` the sequencer's RTL bench. `make layout`, `make model` and
`make datasheet` say "not built yet" and fail. `bash .ci/run` installs what it uses and
runs `make test`.

## Sign-off

`signoff` is a tool this project needs (`signoff help`); it judges what the project has
built and builds nothing. `make test` runs `signoff run signoff/aarwake.toml`. Its last line
decides: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item is on
the pending list `signoff/pending` (printed by `make test`), SIGNOFF FAIL or ERROR fails CI.
The configuration `signoff/aarwake.toml` includes the locked limits and adds the nine leaf
cells, one bench for each transistor row (`vout`, `line`, `step`, `loop`, `wake`, `off`,
`iq`), the sequencer's bench `seq`, and the project's own rows kept from the reviews
(`restart`, `pgvin`).

## Benches

| bench | what it runs | figure |
|---|---|---|
| `benches/vout.sp` | `aw_analog` from the operating point at 10 mA, 100 us settling, mean over 20 periods; fixed-seed mismatch (3 samples) | `vout.error_pct` |
| `benches/line.sp` | 100 mA, VIN 2.7 V then 5.0 V in one transient | `line.delta_mv` |
| `benches/step.sp` + `step_post.py` | 20 to 200 mA step after 40 us at 20 mA | `step.undershoot_mv`, `step.recovery_us` |
| `benches/loop.sp` + `loop_post.py` | ten sines (20 to 560 kHz) injected between the filter and VOUT in the switching transient, DFT over whole periods | `loop.pm_deg`, `fc_khz`, gain margin |
| `benches/wake.sp` + `wake_post.py` | whole `aw_buck` with its sequencer from shutdown, RUN at 5 us, resistive loads | `wake.settle_us`, `wake.overshoot_pct`, sequence events |
| `benches/off.sp` | `aw_buck`, RUN low, CLK running, 20 us average | `off.iin_ua` |
| `benches/iq.sp` | `aw_buck` running, VOUT sense held at 1.9 V, 20 us average | `iq.iq_ua` |
| `benches/restart.sp` + `restart_post.py` | RUN into an output charged to 1.8 V, no load, 5.0 V (review R8, case C1) | `restart.il_min_a`, `restart.dip_mv` |
| `benches/pg_novin.sp` | VIN at 0 V, VDDD and RUN high (review R6, case C3) | `pgvin.pg_max_v` |

The steady-state benches share `benches/running.spice` (the sequencer's running state and
the operating point); the benches of the whole macro share `benches/macro.spice` (aw_buck
with its clock); both take the bench's own sources from `benches/sources.spice` (VDDD, VREF,
IBIAS with its finite compliance). `benches/plant.spice` is the bench's filter (4.7 uH with
0.1 ohm, 10 uF with 10 mohm). Block benches, one block at one corner,
are in `benches/blocks/`; `benches/blocks/loop_design.py` sizes the type III network from
the full loop gain at every corner.

## Changes to the plan

- The ramp current is a fixed mirror of IBIAS (5 uA into 4.0 pF of MIM), not VREF over a
  resistor matched to R1 (design review R3): the second review of the plan (case C2) showed,
  and `benches/blocks/loop_design.py` agrees, that with the zeros below crossover a ramp
  that tracks RC makes the crossover go as RC squared. The zeros sit at about 16.6 kHz, below
  the 23 kHz filter pole, which keeps the computed margin at ff_hot 2.7 V at 60 deg.
- `aw_ls` is the whole crossing between domains: three up-shifters and the down path for
  SSDONE (two thick inverters on VDDD with a weak pull-down, case C3).
- aw_bias gives each block its own sink: 10 uA to aw_ea, aw_pwm and aw_ramp, 2.5 uA to aw_ss.

## Files

`spice/` blocks and levels; `benches/` decks and post scripts; `benches/blocks/` block
benches; `rtl/`, `tb/` the sequencer; `signoff/` the configuration, the locked limits copy
and `pending`; `doc/review.md` the review table; `notes/failures.md` each design failure
(symptom, cause, fix).
