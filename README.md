# Aarwake

Aarwake is a synchronous voltage-mode buck converter hard macro for a low-power radio
transceiver, on SKY130 with g5v0d10v5 devices throughout: 1.8 V at up to 200 mA from a 2.7
to 5.0 V cell, 1 MHz forced PWM, a RUN pin for power-down, and wake-up to regulation within
150 us. Phase margin and wake-up are shown on the switching transistors, not on an averaged
model. The specification is `../shared/specification.md` (outside this repository); its
locked limits are copied unchanged in `signoff/aarwake.limits.toml`.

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

RESULTS_TABLE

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

The steady-state benches share `benches/running.spice` (the sequencer's running state,
reference, bias, filter and the operating point); `benches/plant.spice` is the bench's
filter (4.7 uH with 0.1 ohm, 10 uF with 10 mohm). Block benches, one block at one corner,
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
and `pending`; `docs/review.md` the review table; `notes/failures.md` each design failure
(symptom, cause, fix).
