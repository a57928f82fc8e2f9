# Aarwake

Aarwake is a synchronous voltage-mode buck converter hard macro for a low-power radio
transceiver, on SKY130 with g5v0d10v5 devices throughout: 1.8 V at up to 200 mA from a 2.7
to 5.0 V cell, 1 MHz forced PWM, a RUN pin for power-down, and wake-up to regulation within
150 us. Phase margin and wake-up are shown on the switching transistors, not on an averaged
model. The Aarwake specification is kept with the project's shared documents, outside this
repository; its locked limits are copied unchanged in `signoff/aarwake.limits.toml`.

Every block is transistors; the core (`aw_ea`, `aw_comp`, `aw_ss`) is drawn in Magic Tcl
(`layout/aw_core.tcl`, 601 x 280 um) and every row runs on its extraction (capacitance only);
the sequencer is RTL run inside the transistor benches through ngspice's d_cosim (Icarus).
The benches feed the macro through real source impedances (`benches/sources.spice`). The
model, the sequencer's flow and the protections R9 to R11 with D1 are not built (see
`signoff/pending`).

## Block diagram

```
 VDDD 1.8 V domain                        |  VIN domain (2.7 to 5.0 V)
 RUN ─► aw_seq ─ bias_en ─► aw_ls ────────┼─► BEN ──► aw_bias ─► IB_EA, IB_PWM, IB_RAMP (10 uA), IB_SS (2.5 uA)
 CLK ─►  (RTL) ─ sw_en ───► aw_ls ────────┼─► SWEN ─► aw_ss release, aw_dt enable, VC preset off
               ─ clk_vin ─► aw_ls ────────┼─► CLKH ─► aw_ramp ─► RAMP ─┐  BLANK ─► aw_dt
 PG ◄─         ◄─ ss_done ◄─ aw_ls: 2 VDDD inverters, weak pull-down ◄┼── SSDONE ◄─ aw_ss (SS past 1.25 VREF, buffered)
 VREF 0.6 V ──────────────────────────────┼─► aw_core = aw_ea + aw_comp + aw_ss ─► VC ─► aw_pwm ─► PWM ─► aw_dt ─► aw_drv ─► SW
 VOUT sense ──────────────────────────────┼─► aw_comp (divider and type III network)   VALLEY (aw_ramp) ─► aw_ea preset and clamp
 IBIAS 10 uA ─────────────────────────────┼─► aw_bias (pin held low in shutdown)      aw_drv: MN held off until continuous conduction (pre-bias start)
```

Levels (`spice/`): `aw_buck` = `aw_analog` + `aw_seq` (RTL through d_cosim);
`aw_analog` = every analog block; `aw_core` = `aw_ea` + `aw_comp` + `aw_ss`, the drawn
core (`layout/aw_core.tcl`, `make layout`). Leaf blocks, one file each with the reason for each size beside the device:
`aw_bias`, `aw_ea`, `aw_comp`, `aw_ss`, `aw_ramp`, `aw_pwm`, `aw_dt`, `aw_drv`, `aw_ls`.
The sequencer is `rtl/aw_seq.sv`, its bench `tb/aw_seq_tb.sv`.

## Results

Every row of the specification, on the extracted core with the rest schematic, with the
bench's real sources, from runs on the design as committed here (2026-12-23, one thread a
run). `signoff sim` names a run of `signoff sim signoff/aarwake.toml BENCH --corner C`.
"CI run" is a `bash .ci/run` on a clean clone of commit 939869b (the same circuits and
benches as now; since then only the wake post script's final value, the benches' time-outs
and documents changed), started while design runs shared the 8 cores and stopped after
45 minutes: its figures are those it had printed. "Final CI run" is the same on a clean
clone of 9b86ec9 (after it only documents, comments and the README changed), started at the
end on a lighter-loaded machine; it had not ended when this was written, and its figures
are the runs it had finished. A corner without a figure below was not run to the end on
this design here.

| row | limit | tt | worst corner run here | run | status |
|---|---|---|---|---|---|
| vout_accuracy | <= 3 % | 0.09 / 0.17 / 0.46 % over 3 mismatch samples (VOUT 1.7984 to 1.8083 V, VREF through 40 kohm) | 0.601 % (ff_hot, sample 1) | `vout`, final CI run, all five corners, 3 samples each | met |
| line_regulation | <= 20 mV | 14.86 mV | 19.15 mV (ss_hot; 0.85 mV of margin) | `line`, final CI run, all five corners | met (ff_cold 9.5, ss_cold 13.3, ff_hot 14.3 mV); the margin at ss_hot is thin |
| load_step_undershoot | <= 90 mV | 26.1 mV | 40.9 mV (ss_hot) | `step`, CI run (939869b), all five corners | met |
| load_step_recovery | <= 20 us | 0 us (never outside 2 %) | 4.98 us (ff_cold) | `step`, CI run | met |
| phase_margin | >= 45 deg | 73.8 deg at 2.7 V (fc 66.7 kHz), 77.8 deg at 5.0 V (fc 100.5 kHz) | 63.0 deg (ff_cold, 2.7 V, fc 54.7 kHz) | `loop`, final CI run: both VIN at every corner but ff_cold 5.0 V (2.7 V: 63.0 to 80.8 deg; 5.0 V: 72.6 deg at ff_hot to 77.8 deg, fc 71.9 to 103.7 kHz) | met where run; ff_cold 5.0 V still running when this was written |
| wake_time | <= 150 us | 115.0 us (10 mA), 115.0 us (200 mA) | 136.0 us (ss_hot, 200 mA) | `wake` at all five corners, both loads | met |
| wake_overshoot | <= 3 % | 0 % | 0.082 % (ff_cold, 10 mA) | same runs | met (ff_cold, design review D5: 0.064 % at 200 mA, wake 89.9 us, PG 11.6 us after VOUT is within 2 %) |
| shutdown_current | <= 5 uA at 5.0 V, 85 C | 0.052 uA (tt process) | 0.110 uA (ff, `benches/blocks/off_blocks.sp`) | `off` at tt; per block at ff_hot and ff_cold | met; the IBIAS pin at 0.021 V |
| quiescent_current | <= 300 uA | 161.1 uA (160.8 from VIN, 0.26 from VDDD) | tt only | `iq` | met |
| model_wake_match | <= 10 % | - | - | no model yet | pending |
| sequencer_bench | = 0 | 0 failures (215 checks) | - | `seq` (`tb/aw_seq_tb.sv`) | met (RTL unchanged) |
| sequencer_setup_slack, _hold_slack, _drc, _lvs | >= 0 ns, = 0 | - | - | no flow yet | pending |
| efficiency (stretch) | >= 85 % | - | - | no model yet | not measured |
| load_step_recovery_fast (stretch) | <= 5 us | 0 us | 4.98 us (ff_cold) | `step`, CI run | met |

The wake figures use `benches/wake_post.py`'s final value, the asymptote of a fitted tail
(the loop's slowest closed-loop pole, tau 12 to 22 us, is still decaying at the end of the
160 us run at the slow corners: the mean of the last 10 us sat up to 15 mV under it). With
the earlier final value (that mean) the same waveforms give 113.9 to 129.0 us at tt and the
slow corners. Wake events
at tt: BEN 1.5 us, SWEN 5.5 us, SS at VREF 83.9 us, SSDONE 107.3 us, PG 116.5 us (1.5 us
after VOUT stays within 2 %); SSDONE at SS = VREF + 168 mV, FB within 12 mV of VREF at
SS = VREF + 49 to 95 mV (handover, R4); duty headroom against BLANK at ss_hot, 200 mA:
15.8 points (R5).

The project's own rows: `restart_no_sink` and `restart_no_dip` (review R8, case C1): met at
tt, ss_cold, ff_hot and ff_cold, at 2.7 and 5.0 V: lowest I(L) -1.6 to -6.2 mA (limit
-0.3 A), dip 0.04 to 0.05 mV (limit 36 mV), MN held off by aw_drv's pre-bias mode until
continuous conduction (`restart`, eight runs); `pg_low_without_vin` (R6, case C3): met: PG 0 V with VIN at 0 V (`pgvin`, tt);
`dead_time_positive`, `no_gate_overlap`, `duty_limit` (30 fixed-seed mismatch samples at
tt, ss_hot, ff_cold, `dtdrv`): least dead time 3.18 ns, gates at least 0.44 V from
overlapping, highest duty 89.65 % (limit 90 %) (doc/mismatch.md).

Drawn core (`signoff run signoff/aw_core.toml`): DRC clean in KLayout and Magic, LVS 85
devices and 14 ports matched, extraction 5034 fF of wiring, 601.0 x 280.3 um
(168,480 um2); the planted layout fault (an N-well guard ring too close) is caught by DRC.
Layout, DRC, LVS and extraction take about a minute together.

Run times on one core with other runs beside it: `wake` 5 to 14 min, `restart` 7.7 to 12 min,
`vout` 3 to 6, `loop` 2.5 to 4, `line` 3.5 to 6, `step` 2 to 3, `dtdrv` 35 to 60 s a sample,
`off`, `iq`, `pgvin` under a minute. The whole `signoff run` adds 90 `dtdrv` samples and
eight `restart` runs to the first cut's set: by count about 300 core-minutes, so about 40 to
45 minutes on 8 cores (over the 30 minutes planned; the CI's limit is 120).

![wake-up at tt](doc/wake_tt.png)
![load step at tt](doc/step_tt.png)
![loop gain at tt](doc/loop_tt.png)
![the drawn core](doc/aw_core_layout.png)

The three plots are the first cut's, written by `doc/plots.py` from that run's waveforms;
they are not redrawn for this design yet. The loop reading at the fast corners is settled in
`doc/loop_reading.md` (design review D6). Block figures are in `doc/blocks.md`, crossings
outside the locked corners in `doc/crossings.md`, mismatch in `doc/mismatch.md`, the review
table in `doc/design_review.rst`.

## Two commands

On a fresh machine of this project's kind (ngspice 45 with d_cosim, Icarus Verilog 13,
Magic, netgen, KLayout, `signoff`, the SKY130 kit under `$PDK_ROOT`; Python 3 with numpy,
scipy and matplotlib, which `.ci/run` installs):

    make bench                 # the main job: the layout drawn, then every transistor bench at tt (3.6 V, 27 C), as a table
    make test                  # the tests: the layout drawn, both signoff runs, then signoff/pending

`make bench CORNER=ss VIN=2.7 TEMP=-40` runs the same at another point (CORNER is tt, ss,
ff or a locked corner name; VIN 2.7 to 5.0 V; TEMP -40 to 85 C; anything else is refused
with an error before anything is simulated). `make wake` and `make loop VIN=2.7` run one
bench; `make seq` the sequencer's RTL bench; `make layout` draws the core into
`build/layout/aw_core.gds`; `make block BLOCK=aw_dt CORNER=ss_hot` runs one block's benches.
`make model` and `make datasheet` say "not built yet" and fail. `bash .ci/run` installs
what it uses and runs `make test`.

## Sign-off

`signoff` is a tool this project needs (`signoff help`); it judges what the project has
built and builds nothing. `make test` runs `signoff run signoff/aarwake.toml` and
`signoff run signoff/aw_core.toml`. The last line of each decides: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means every failing item is on the pending list `signoff/pending`
(printed by `make test`); SIGNOFF FAIL or ERROR fails CI. `signoff/aarwake.toml` includes
the locked limits and adds the cells (the drawn `aw_core` with its layout, the other leaf
blocks as schematics), one bench for each transistor row, the sequencer's bench `seq`, the
project's own rows (`restart`, `pgvin`, and the dead-time rows on `dtdrv` with 30 mismatch
samples), the block benches with no row (run only by `signoff sim` and `make block`), and
the planted circuit fault `ea_tail_on_vbn` (the EA's tail source gated from the wrong bias
line in schematic and layout alike, caught by `quiescent_current`).
`signoff/aw_core.toml` judges the drawn core alone: DRC, LVS, extraction and the locked
shutdown row, with the planted layout fault `nwell_ring_close` (caught by DRC).

## Benches

| bench | what it runs | figure |
|---|---|---|
| `benches/vout.sp` | `aw_analog` from the operating point at 10 mA, 100 us settling, mean over 20 periods; fixed-seed mismatch (3 samples) | `vout.error_pct` |
| `benches/line.sp` | 100 mA, VIN 2.7 V then 5.0 V in one transient | `line.delta_mv` |
| `benches/step.sp` + `step_post.py` | 20 to 200 mA step after 40 us at 20 mA | `step.undershoot_mv`, `step.recovery_us` |
| `benches/loop.sp` + `loop_post.py` | ten sines (20 to 560 kHz) injected between the filter and VOUT in the switching transient, DFT over whole periods | `loop.pm_deg`, `fc_khz`, gain margin |
| `benches/loop_split.sp` + `loop_split_post.py` | the same tones, the loop split at VC (no row; design review D6) | `loopsplit.vc_lead_deg_*`, `vc_ripple_mv` |
| `benches/wake.sp` + `wake_post.py` | whole `aw_buck` with its sequencer from shutdown, RUN at 2 us, resistive loads | `wake.settle_us`, `wake.overshoot_pct`, events, PG against the band, handover, duty headroom |
| `benches/off.sp` | `aw_buck`, RUN low, CLK running, 20 us average | `off.iin_ua`, IBIAS pin |
| `benches/iq.sp` | `aw_buck` running, VOUT sense held at 1.9 V, 20 us average | `iq.iq_ua` |
| `benches/restart.sp` + `restart_post.py` | RUN into an output charged to 1.8 V, no load (review R8, case C1) | `restart.il_min_a`, `restart.dip_mv` |
| `benches/pg_novin.sp` | VIN at 0 V, VDDD and RUN high (review R6, case C3) | `pgvin.pg_max_v` |
| `benches/blocks/*.sp` | one corner-free deck a block (no row except `dtdrv`) | doc/blocks.md |

The steady-state benches share `benches/running.spice` (the sequencer's running state and
the operating point); the benches of the whole macro share `benches/macro.spice` (aw_buck
with its clock and RUN); both take the bench's own sources from `benches/sources.spice`,
each through its real impedance: the cell through 0.1 ohm with 10 uF (10 mohm ESR) at VIN,
CLK, RUN and the sequencer's outputs through 200 ohm with 1 ns edges, VREF through 40 kohm,
IBIAS from a source with finite compliance. `benches/plant.spice` is the bench's filter
(4.7 uH with 0.1 ohm, 10 uF with 10 mohm). `benches/blocks/loop_design.py` sizes the type III
network from the full loop gain at every corner.

## Changes to the plan

- The ramp current is a fixed mirror of IBIAS (5 uA into 4.0 pF of MIM), not VREF over a
  resistor matched to R1 (design review R3): the second review of the plan (case C2) showed,
  and `benches/blocks/loop_design.py` agrees, that with the zeros below crossover a ramp
  that tracks RC makes the crossover go as RC squared.
- MN is no longer held off until SSDONE (review R8): `aw_drv`'s pre-bias mode keeps it off
  after any idle spell until one period ends in continuous conduction, so a start into a
  charged output runs on MN's body diode and cannot sink current (case C1), and a start
  from 0 V has MN on within the first microseconds of the ramp. SSDONE now gates only PG.
- SSDONE trips at SS = 1.25 VREF (a buffered ratio of VREF, equal res_high_po units), not
  at VREF + 0.25 uA x 400 kohm (design review D2, D3): about VREF + 168 mV, 73 mV over the
  worst handover.
- `aw_ls` is the whole crossing between domains: three up-shifters and the down path for
  SSDONE (two thick inverters on VDDD with a weak pull-down, case C3).
- aw_bias gives each block its own sink: 10 uA to aw_ea, aw_pwm and aw_ramp, 2.5 uA to aw_ss;
  the IBIAS pin is held near GND in shutdown (design review D4).

## Files

`spice/` blocks and levels; `layout/` the drawn core's Magic Tcl and its Python driver;
`benches/` decks and post scripts; `benches/blocks/` block benches; `rtl/`, `tb/` the
sequencer; `signoff/` the configurations, the locked limits copies and `pending`;
`tests/faults/` the planted faults; `doc/` the review table (`design_review.rst`), block,
crossing and mismatch tables, the loop reading, plots and the layout picture;
`notes/failures.md` each design failure (symptom, cause, fix).
