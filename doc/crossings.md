# Crossings outside the locked corners

The locked corners pair slow transistors with 2.7 V and res and cap high, fast ones with 5.0 V
and res and cap low. A real part can sit at the other pairings. Each block's shortest bench
was run once at six points outside them (the specification's check leaves them out; no row
judges them):

| name | transistors | temperature | VIN | res and cap | vddd | how it was run |
|---|---|---|---|---|---|---|
| X1 | ss | -40 C | 5.0 V | high | 1.6 V | `signoff sim signoff/aarwake.toml BENCH --corner ss_cold --at vdd=5.0` |
| X2 | ff | 85 C | 2.7 V | low | 1.95 V | `signoff sim signoff/aarwake.toml BENCH --corner ff_hot --at vdd=2.7` |
| P1 | ss | -40 C | 2.7 V | low | 1.6 V | plain ngspice, below |
| P2 | ss | 85 C | 2.7 V | low | 1.6 V | plain ngspice, below |
| P3 | ff | 85 C | 5.0 V | high | 1.95 V | plain ngspice, below |
| P4 | ff | -40 C | 5.0 V | high | 1.95 V | plain ngspice, below |

signoff's `--at` does not reach res and cap, so P1 to P4 are the deck that `signoff sim` wrote
for the locked corner (ss_cold, ss_hot, ff_hot, ff_cold), with the kit's passive sections
swapped in its model lines (`parameters_res_high` and `parameters_cap_high` for `_low`, and
`rescap/res_high__cap_high` for `res_low__cap_low`, or the other way), run by `ngspice -b` in
the same folder with signoff's start-up file. Only the decks with a passive device were run
there (`ramp`, `ramp_load`, `core_r2`, `dtdrv`); the other blocks have none, so P1 to P4 are
their locked corners. All runs on 2026-12-23, ngspice-45, schematics except the drawn core
(extracted), but for `dtdrv`, rerun on 2026-12-24 with aw_dt's timed delay (below). `dt` ran
with aw_dt's first cut and aw_drv of commit 4421a7d (the present switches and chains, before
the SW snubber), `drv_rdson` with a later aw_drv with the same switches. `core_r2` ran with the type III network's zeros at
16.6 kHz, before commit 04a165c moved them to 20 kHz, and was not rerun at X1, X2 and P1 to
P4 since (the locked corners' new figures: doc/blocks.md, "aw_core").

## Figures

| block | figure (deck) | target | X1 | X2 | P1 | P2 | P3 | P4 |
|---|---|---|---|---|---|---|---|---|
| aw_bias | IB_EA at 0.5 V (uA) (`bias`) | about 10 | 9.919 | 9.904 | | | | |
| aw_bias | IB_EA at VIN - 1 V (uA) | about 10 | 10.23 | 10.04 | | | | |
| aw_bias | IBIAS pin, BEN low (V) | near GND | 0.015 | 0.029 | | | | |
| aw_bias | wake: within 1 % after, 1 pF pin (us) | < 4 | 0.38 | 0.41 | | | | |
| aw_ea | gm (uS) (`ea_ac`) | >= 250 at tt | 379 | 225 | | | | |
| aw_ea | DC gain (dB) | >= 60 | 78.7 | 71.2 | | | | |
| aw_ea | VIN current (uA) | <= 60 at tt | 65.5 | 55.9 | | | | |
| aw_core | R2 lag up to 2 fc (deg) (`core_r2`) | <= 6 | 5.50 (200 kHz) | 4.09 (120 kHz) | 2.94 (120 kHz) | 4.06 (120 kHz) | **8.48** (200 kHz) | **6.07** (200 kHz) |
| aw_core | R2 gain error up to 200 kHz (dB) | <= 1 | 0.17 | 0.35 | 0.31 | 0.38 | 0.22 | 0.17 |
| aw_ramp | BLANK (ns) (`ramp`) | 80 to 150 | 136.3 | 107.2 | 110.6 | 110.9 | 129.9 | 130.4 |
| aw_ramp | slope (V/us) | 1.333 at tt | 1.145 | 1.490 | 1.439 | 1.465 | 1.186 | 1.170 |
| aw_ramp | VALLEY (V) | 0.7 +-0.05 | 0.699 | 0.697 | 0.699 | 0.698 | 0.697 | 0.698 |
| aw_ramp | VIN current (uA) | <= 40 at tt | 50.1 | 37.5 | 37.3 | 37.5 | 48.6 | 49.5 |
| aw_ramp | buffer phase margin, preset / running (deg) (`ramp_load`) | stable | 113.6 / 82.9 | 121.4 / 123.0 | 127.9 / 129.8 | 117.2 / 118.3 | 143.4 / 148.0 | 105.9 / 79.7 |
| aw_ramp | buffer gain margin, running (dB) | stable | 20.9 | 26.8 | 24.6 | 28.3 | 24.1 | 20.8 |
| aw_ramp | preset: VALLEY error 2 us after BEN (mV) | <= 10 | -0.20 | -0.44 | -0.27 | -0.38 | -2.22 | -0.74 |
| aw_ramp | preset: overshoot of a 10 mV step (%) | | 0.01 | 0.04 | 0.05 | 0.05 | 0.10 | 4.84 |
| aw_dt, aw_drv | dead time a / b (ns) (`dtdrv`) | 5 to 20, > 0 | 9.45 / 10.34 | 8.72 / 10.80 | 9.14 / 10.37 | 10.21 / 12.99 | 9.98 / 10.76 | 9.22 / 9.68 |
| aw_dt, aw_drv | overlap (V) | < 0 | -0.546 | -0.384 | -0.681 | -0.490 | -0.234 | -0.466 |
| aw_ramp, aw_dt | highest duty (%) | <= 90 | 85.46 | 88.41 | 88.03 | 87.90 | 85.99 | 86.08 |
| aw_dt | dead time a / b, stand-in driver (ns) (`dt`) | 5 to 20 | 7.29 / 6.29 | 18.16 / 18.57 | | | | |
| aw_pwm | slowest delay at 20 mV (ns) (`pwm`) | <= 30 | 23.3 | 15.4 | | | | |
| aw_pwm | VIN current, VC above / below RAMP (uA) | <= 80 at tt | 76.3 / 80.4 | 66.7 / 68.3 | | | | |
| aw_drv | MP / MN at 0.2 A (ohm) (`drv_rdson`) | 0.5 / 0.4 at ss_hot | 0.148 / 0.149 | 0.307 / 0.294 | | | | |
| aw_ls | slowest up edge at the point's VIN (ns) (`ls`) | <= 15 | 3.50 | 3.19 | | | | |
| aw_ls | CLKH duty at the point's VIN (%) | about 50 | 50.12 | 50.15 | | | | |

Blank cells: the block has no passive device, so P1 to P4 are its locked corners
(doc/blocks.md). For R2, 2 fc is 120 kHz at 2.7 V and 200 kHz at 5.0 V (doc/blocks.md,
"aw_core"). Misses are in bold.

## What stops working or misses its target

- No block stops working at any of the six points.
- aw_core, design review R2: 8.48 deg (P3) and 6.07 deg (P4) of lag at 200 kHz against 6 deg,
  on top of the locked corners' own misses (doc/blocks.md, "aw_core"). The fast corners at
  5.0 V with res and cap high are the worst; the gain error stays under 0.4 dB. aw_ea and aw_comp are another block
  group's; listed, not mended here (R2_corners).
- aw_dt: with the long-L delay of the first cut the dead time with the real driver fell to
  4.0 ns at X1 and 3.2 ns at P4 (and 3.0 ns at the locked ff_cold, 5.0 V), under the
  architecture's 5 ns target. Mended by a delay set by a bias current (doc/design.md,
  section 10): 8.7 to 13.0 ns at the six points and 7.1 to 14.2 ns over all fifteen points of
  doc/blocks.md ("aw_dt"), the `dtdrv` rows above (run folders exp6/dt/runs/v4_*). The
  stand-in driver's `dt` row is of the first cut (not rerun).
- aw_ramp: the first cut's BLANK and slope moved with VIN by 20 to 25 % (first cut: BLANK
  106 ns at X1 against 132 ns at ss_cold, and the highest duty over 90 % at the fast
  corners); mended by the cascodes (notes/failures.md). The case stays guarded by the row
  `duty_limit` (doc/mismatch.md); at these six points the highest duty is 85.97 to 88.29 %.
- The buffer of VALLEY keeps at least 79.7 deg of phase margin and 20.8 dB of gain margin;
  at X1 and P4 its crossover moves to 29 to 30 MHz (the flat stretch of |T| near 1 lies
  above 0 dB there), still stable.
- aw_ss was not run: its deck `ss_threshold.sp` instantiates aw_ss, which signoff no longer
  supplies since aw_core replaced its three children in the list of cells ("unknown subckt
  aw_ss"). Its designer's to mend.
