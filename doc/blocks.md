# Block benches: measured figures

Each block bench in `benches/blocks/` is one deck for every corner: it has no model line,
temperature or path of its own, runs from `{vdd}` and `{vddd}`, and instantiates the cells by
name. `signoff sim` supplies the models (slow corners with res and cap high, fast with low),
the temperature, the parameters and the cells:

    make block BLOCK=aw_ramp CORNER=ss_hot
    signoff sim signoff/aarwake.toml ramp --corner ss_hot

Each deck is a `[[bench]]` of `signoff/aarwake.toml`. A bench with no row costs `signoff run`
nothing: its spec check lists it as "not run, as no row uses them" and simulates nothing
(checked with a configuration of one rowless bench and one row, `--only spec`: 0 s, no run
folder). Only `dtdrv` has rows: the dead-time control's, over fixed-seed mismatch
(doc/mismatch.md).

Every figure below was printed by the named deck at the named locked corner, run one at a
time with `signoff sim signoff/aarwake.toml BENCH --corner CORNER -j 1` (ngspice-45) on
2026-12-23, on the schematic of each block, except `aw_core`, which is drawn: signoff
simulates its extraction (capacitance only). Crossings outside the locked corners are in
doc/crossings.md, mismatch in doc/mismatch.md. Corners: tt 3.6 V 27 C; ss_cold 2.7 V -40 C;
ss_hot 2.7 V 85 C; ff_hot 5.0 V 85 C; ff_cold 5.0 V -40 C (vddd 1.8 / 1.6 / 1.6 / 1.95 /
1.95 V).

The soft-start `aw_ss` has its own deck, `benches/blocks/ss_threshold.sp`, and its figures
stand in its netlist's header.

## aw_bias

Deck `bias.sp`: instance A on the bench's own IBIAS source (`benches/sources.spice`: 10 uA with
a diode to a rail at VIN), B and C on the same source of their own, P with 1 pF on its pin (a
pad and its ESD diodes). Outputs held at 1.0 V (A, P), VIN - 1 V (B), 0.5 V (C). BEN low
0-5 us, high 5-25 us, low from 25 us. The pin's shutdown state is design review D4: XPD holds
it near GND with BEN low (notes/failures.md).

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| IB_EA at 1.0 V (uA) | 9.997 | 9.993 | 9.998 | 10.001 | 9.995 |
| IB_EA at VIN - 1 V (uA) | 10.060 | 10.028 | 10.032 | 10.208 | 10.232 |
| IB_EA at 0.5 V (uA) | 9.913 | 9.919 | 9.900 | 9.904 | 9.922 |
| IB_SS at 1.0 V (uA) | 2.499 | 2.498 | 2.500 | 2.500 | 2.499 |
| IB_SS at 0.5 V (uA) | 2.478 | 2.480 | 2.475 | 2.476 | 2.480 |
| IB_EA with BEN low (nA) | 0.010 | 0.007 | 0.010 | 0.020 | 0.016 |
| IBIAS pin, BEN high (V) | 1.051 | 1.124 | 1.046 | 0.988 | 1.070 |
| IBIAS pin, BEN low (V) | 0.021 | 0.022 | 0.034 | 0.020 | 0.014 |
| wake: highest output / settled (A) | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| wake: within 1 % after (us, A) | 0.24 | 0.22 | 0.25 | 0.25 | 0.22 |
| wake: highest output / settled (P, 1 pF pin) | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| wake: within 1 % after (us, P) | 0.40 | 0.38 | 0.43 | 0.41 | 0.37 |
| VIN current, BEN low (nA) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

IB_PROT and IB_DT (aw_dt's timed delay, since 484ed72) are units of the same kind as IB_SS;
the deck reads them since then: at tt 2.499, 2.515 and 2.478 uA at 1.0 V, VIN - 1 V and
0.5 V for each, 0.5 to 2.6 pA with BEN low (`signoff sim signoff/aarwake.toml bias --corner
tt`, run folder exp7/bias_chk; the other corners not rerun).

IB_PWM and IB_RAMP print the same as IB_EA (equal units). Before XPD (the same deck with the
committed aw_bias): the pin at 4.136 V (tt) and 5.409 V (ff_hot) with BEN low, and with 1 pF
on the pin every output rose to 9.4 times (tt) and 16.9 times (ff_hot) its settled value as
BEN rose, for less than 0.2 us; with the bench's source alone (no pin capacitance) the charge
was too small to show (1.000).

The `off` bench (`benches/off.sp`, the whole macro, RUN low) prints the pin in shutdown as
`ibias_pin_v` (V, `signoff sim signoff/aarwake.toml off --corner C`, at 5.0 V as its row asks):

| corner, temperature | ff_hot, 85 C | ss_hot, 85 C | tt, 85 C | ff_cold, -40 C | ss_cold, -40 C |
|---|---|---|---|---|---|
| IBIAS pin (V) | 0.0197 | 0.0223 | 0.0209 | 0.0135 | 0.0149 |
| off.iin_ua (uA) | 0.1102 | 0.0288 | 0.0523 | 0.0157 | 0.0127 |

The -40 C runs add `--at temp=-40` (the row's own point is 85 C).

## aw_ea (a part of the drawn core)

Decks `ea_ac.sp`, `ea_follow.sp`, `ea_preset.sp`, `ea_offset.sp` (the EA's schematic, which
they include). Targets (Aarwake architecture, "Blocks"): gm >= 250 uS, DC gain >= 60 dB,
<= 60 uA, offset sigma <= 2 mV.

| figure | deck | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| gm at 1 kHz (uS) | ea_ac | 272 | 311 | 225 | 246 | 349 |
| DC gain (dB) | ea_ac | 74.4 | 68.1 | 69.0 | 71.4 | 72.3 |
| output resistance (Mohm) | ea_ac | 51 | 34 | 54 | 28 | 26 |
| output capacitance (pF) | ea_ac | 0.028 | 0.029 | 0.029 | 0.028 | 0.027 |
| gm / (2 pi (C_out + 0.15 pF)) (MHz) | ea_ac | 243 | 277 | 200 | 220 | 313 |
| VIN current, IB's 10 uA included (uA) | ea_ac | 58.4 | 58.6 | 56.7 | 66.3 | 68.4 |
| VIN current, BEN low (nA) | ea_ac | 0.05 | 0.03 | 0.05 | 0.15 | 0.06 |
| SS - VREF where FB = VREF - 12 mV (mV) | ea_follow | 68.8 | 46.7 | 91.1 | 87.4 | 44.3 |
| FB - VREF at SS = VREF (mV) | ea_follow | -36.1 | -29.5 | -42.2 | -41.5 | -28.8 |
| FB - VREF at SS = 1.0 V (mV) | ea_follow | 0.34 | 0.18 | 0.20 | 1.02 | 0.87 |
| VC with BEN low (V) | ea_preset | 1.5e-8 | 5.9e-9 | 1.2e-7 | 2.9e-7 | 9.4e-9 |
| VC preset, VALLEY 0.7 V (V) | ea_preset | 0.677 | 0.668 | 0.661 | 0.680 | 0.681 |
| VC held by the clamp (V) | ea_preset | 0.599 | 0.610 | 0.582 | 0.589 | 0.610 |
| VIN - VC at the top of the range (V) | ea_preset | 0.000 | 0.000 | 0.002 | 0.047 | 0.014 |
| systematic offset, no mismatch (mV) | ea_offset | 0.150 | -0.126 | -0.058 | 0.721 | 0.592 |

The first cut's header quoted, at tt: gm 272 uS, 74.4 dB, 51 Mohm, 0.028 pF, 243 MHz, 58.4 uA,
0.05 nA; FB = VREF - 12 mV at SS = VREF + 69 mV (tt), + 91 mV (ss_hot), + 93 mV (ff_hot,
now 87.4 mV); preset 0.677 V, clamp 0.599 V; offset over 20 samples in one deck, sigma
1.40 mV (now 30 fixed-seed samples a corner, doc/mismatch.md).

## aw_core: design review R2 at the corners

Deck `core_r2.sp`: the drawn core (extracted), VC loaded by aw_pwm's input, against the same
aw_comp driven by an ideal amplifier, 10 kHz to 3 MHz. Limit of review R2: phase lag <= 6 deg
and gain error <= 1 dB up to 2 fc. In the first table 2 fc is the specification's nominal
crossover doubled: 120 kHz at the 2.7 V corners, 200 kHz at the 5.0 V corners and 160 kHz
at tt's 3.6 V; the second table takes each point's own crossover.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| worst lag up to 120 kHz (deg) | 3.86 | **3.86** | **5.24** | 3.76 | 2.63 |
| worst lag up to 160 kHz (deg) | **5.27** | 5.26 | 7.13 | 5.15 | 3.65 |
| worst lag up to 200 kHz (deg) | 6.71 | 6.70 | 9.09 | **6.56** | **4.67** |
| worst gain error up to 200 kHz (dB) | 0.26 | 0.21 | 0.26 | 0.33 | 0.27 |
| lag at 50 kHz (deg) | 1.37 | 1.41 | 2.01 | 1.27 | 0.75 |
| lag at 100 kHz (deg) | 3.16 | 3.16 | 4.32 | 3.06 | 2.12 |
| lag at 1 MHz (deg) | 38.8 | 34.5 | 42.4 | 41.1 | 30.4 |
| gain error at 1 MHz (dB) | -2.22 | -2.56 | -3.85 | -1.67 | -0.80 |

The figure that applies at each corner under the nominal crossovers is in bold; read that
way only ff_hot misses the 6 deg (by 0.56 deg at 200 kHz), read at each point's own
crossover (second table) tt at 5.0 V and ss_hot miss instead (open: R2_corners). The first cut's figure (schematic, 0.15 pF on VC, tt) was 5.7 deg
at 200 kHz; the extracted wiring adds about 1 deg there.

Read instead up to twice each point's own crossover (fc from the `loop` runs of the local CI
of aea2581; `core_r2` at both inputs of every corner on aece4f2's deck with read points added
at each 2 fc, run folders exp5/r2_*), the budget misses at tt, 5.0 V and at ss_hot, not at
ff_hot:

| corner, VIN | fc (kHz) | 2 fc (kHz) | worst lag up to 2 fc (deg) |
|---|---|---|---|
| tt, 2.7 V | 59.5 | 119 | 3.98 |
| tt, 5.0 V | 100.2 | 200 | **6.31** |
| ss_cold, 2.7 V | 86.0 | 172 | 5.66 |
| ss_cold, 5.0 V | 98.2 | 196 | 5.26 |
| ss_hot, 2.7 V | 83.6 | 167 | **7.30** |
| ss_hot, 5.0 V | 109.3 | 219 | **8.20** |
| ff_hot, 2.7 V | 50.9 | 102 | 3.37 |
| ff_hot, 5.0 V | 71.5 | 143 | 4.53 |
| ff_cold, 2.7 V | 53.0 | 106 | 2.51 |
| ff_cold, 5.0 V | 70.1 | 140 | 3.12 |

At fc itself, the point that the phase-margin budget takes, the lag is at most about 4 deg
(ss_hot, 5.0 V, 109 kHz: 3.77 deg up to 106 kHz, 4.27 deg up to 119 kHz); the gain error
stays within 0.36 dB up to 200 kHz. The loop's phase margin, read on the switching
transistors with this core, is 65.6 to 82.7 deg (open: R2_corners).

The tables above are of the network with its zeros at 16.6 kHz. With the zeros at 20 kHz
(04a165c: R2 six units of 80 kohm, C1 and C3 nine MIM units), `core_r2` on the extracted core
read up to 120, 160 and 200 kHz at tt and the fast corners and up to 240 kHz in 10 kHz steps
at the slow ones (run folders exp6/r2_*, exp6/r2b_*), taken at each 2 fc of the local CI of
a8fcb7d (interpolated between the read points):

| corner, VIN | fc (kHz) | 2 fc (kHz) | worst lag up to 2 fc (deg) |
|---|---|---|---|
| tt, 2.7 V | 66.6 | 133 | 4.08 |
| tt, 5.0 V | 92.4 | 185 | 5.35 |
| ss_cold, 2.7 V | 87.8 | 176 | 5.32 |
| ss_cold, 5.0 V | 91.4 | 183 | 4.66 |
| ss_hot, 2.7 V | 89.9 | 180 | **7.28** |
| ss_hot, 5.0 V | 99.5 | 199 | **6.75** |
| ff_hot, 2.7 V | 53.5 | 107 | at most 3.59 (up to 120 kHz) |
| ff_hot, 5.0 V | 72.2 | 144 | 4.14 |
| ff_cold, 2.7 V | 53.7 | 107 | at most 2.59 (up to 120 kHz) |
| ff_cold, 5.0 V | 74.6 | 149 | 3.10 |

At the old network's own 2 fc points the new one reads 0.5 to 0.7 deg less (ss_hot, 5.0 V
7.46 against 8.20 deg at 219 kHz; tt, 5.0 V 5.80 against 6.31 at 200 kHz); only ss_hot
still misses (R2_corners, three attempts: notes/failures.md). The loop's phase margin in
that run is 58.8 to 80.3 deg.

## aw_ramp

Decks `ramp.sp` (the ramp with the first cut's 30 pF preset load), `ramp_load.sp` (the VALLEY
buffer with its real load, design review D7) and `dtdrv.sp` (BLANK against aw_dt and aw_drv,
which are as committed). The ramp and timing currents are cascoded and the one-shot's
comparator is four times larger (notes/failures.md): slope and BLANK no longer move with VIN,
and the highest duty stays under 90 % with mismatch. Targets: valley 0.7 V +-50 mV, 1.333 V/us,
BLANK 80 to 150 ns, highest duty <= 90 %, <= 40 uA at tt.

| figure | deck | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| BLANK width (ns) | ramp | 121.4 | 136.6 | 136.5 | 105.9 | 105.8 |
| ramp slope (V/us) | ramp | 1.309 | 1.141 | 1.162 | 1.496 | 1.477 |
| ramp peak (V) | ramp | 1.851 | 1.688 | 1.707 | 2.037 | 2.021 |
| VALLEY (V) | ramp | 0.698 | 0.699 | 0.698 | 0.697 | 0.698 |
| VALLEY peak-to-peak, BLANK edges (mV) | ramp | 16.9 | 12.0 | 8.6 | 22.5 | 24.8 |
| RAMP - VALLEY at the end of BLANK (mV) | ramp | 2.9 | 3.9 | 6.4 | 2.1 | 1.4 |
| VIN current, IB's 10 uA included (uA) | ramp | 39.3 | 37.4 | 37.6 | 48.7 | 49.6 |
| VIN current, BEN low (nA) | ramp | 0.49 | 0.24 | 0.58 | 1.87 | 0.43 |
| 30 pF preset: VALLEY error 2 us after BEN (mV) | ramp | 9.4 | 20.8 | 22.7 | 0.2 | 0.7 |
| real preset load: VALLEY error 2 us after BEN (mV) | ramp_load | -0.43 | -0.21 | -0.31 | -1.50 | -0.82 |
| real preset load: VC - VALLEY as SWEN rises (mV) | ramp_load | -22.6 | -29.3 | -37.3 | -30.8 | -23.2 |
| buffer loop, preset on: crossover (MHz) | ramp_load | 2.06 | 5.28 | 1.54 | 1.76 | 3.32 |
| buffer loop, preset on: phase margin (deg) | ramp_load | 133.7 | 148.9 | 132.9 | 123.7 | 138.1 |
| buffer loop, preset on: gain margin (dB) | ramp_load | 28.1 | 25.9 | 28.7 | 29.4 | 25.8 |
| buffer loop, SWEN high: crossover (MHz) | ramp_load | 2.22 | 20.29 | 1.65 | 1.85 | 3.64 |
| buffer loop, SWEN high: phase margin (deg) | ramp_load | 136.5 | 110.0 | 135.4 | 125.4 | 141.5 |
| buffer loop, SWEN high: gain margin (dB) | ramp_load | 24.6 | 23.1 | 26.4 | 25.7 | 22.0 |
| buffer loop: DC loop gain (dB) | ramp_load | 58.3 | 58.6 | 55.9 | 58.7 | 61.5 |
| 10 mV step on VREF: overshoot, SWEN high (%) | ramp_load | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| 10 mV step on VREF: overshoot, preset on (%) | ramp_load | 0.06 | 0.30 | 0.33 | 0.05 | 0.06 |
| BLANK width with aw_dt and aw_drv (ns) | dtdrv | 121.6 | 136.8 | 136.4 | 106.5 | 105.9 |
| highest duty that BLANK allows (%) | dtdrv | 87.20 | 85.35 | 85.10 | 88.90 | 89.09 |

Design review D7: with its real load the buffer is stable at every corner, with at least
110 deg of phase margin and 22 dB of gain margin; no change was needed. Its nulling resistor
was sized for 30 pF, so with the real 2 to 6 pF the zero sits below crossover and |T| runs
flat near 1 (about 0.4 to 1 dB at ss_cold) up to the output pole: the crossover is the last
0 dB crossing, at 1.5 to 5 MHz, and at ss_cold the flat part lies just above 0 dB, which
moves it to 20 MHz with 110 deg.

The preset target (ramp_preset, "VALLEY brings 30 pF within 17 mV (ss_cold) and 19 mV
(ss_hot) in 2 us, target 10 mV") is met with the real load: VALLEY is within 1.5 mV of its
settled value 2 us after BEN at every corner. The 30 pF target was wrong: VC's node holds
only about 0.3 pF to ground (C2 0.25 pF to FB, the comparator's 13 to 22 fF, the EA's output,
the wiring), while C1 (16.4 pF since the zeros moved to 20 kHz; 23.6 pF when this was run) sits behind
R2 (480 kohm; 400 kohm then), so in 2 us the preset switch passes about 1.75 uA into C1
(tau 9.4 us then, 7.9 us now), not the charge of 30 pF at once. What is left as SWEN rises
is VC 23 to 37 mV below VALLEY: that current through the preset switch's on-resistance, and
the EA pulling against the switch (aw_ea). VC then starts below the ramp's valley, at zero
duty, as the soft-start wants. The first cut's 30 pF case stays in `ramp.sp` for comparison.

First cut, same decks before the cascodes (tt / ss_cold / ss_hot / ff_hot): BLANK 111.9 /
132.0 / 130.2 / 89.2 ns, slope 1.320 / 1.139 / 1.146 / 1.558 V/us, VIN current 39.8 / 37.9 /
38.0 / 49.8 uA; highest duty 88.2 / 85.9 / 85.7 / 90.6 % (90.8 % at ff_cold). The first
cut's slope rose about 25 % from 2.7 to 5.0 V (ss_cold: 1.139 to 1.425 V/us; ff_hot: 1.448 to
1.558 V/us); now it holds within 0.5 %, so the modulator gain no longer falls as VIN rises.
The loop's crossover with this ramp is in README, "Results" (`loop`); it was not rerun
here.

## aw_pwm

Deck `pwm.sp`: delay from VC crossing RAMP to PWM at VIN/2 for a step from 100 mV on the other
side to 20 mV past RAMP (RAMP held at 0.6, 1.3, 2.2 V), and after a 1.333 V/us ramp crosses
VC = 1.3 V. Target: <= 30 ns at 20 mV, <= 80 uA at tt.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| rise, RAMP 0.6 V (ns) | 14.9 | 11.7 | 15.6 | 14.2 | 13.5 |
| fall, RAMP 0.6 V (ns) | 22.3 | 13.8 | 18.5 | 22.2 | 26.7 |
| rise, RAMP 1.3 V (ns) | 8.8 | 7.2 | 9.1 | 10.8 | 8.4 |
| fall, RAMP 1.3 V (ns) | 9.6 | 7.7 | 9.4 | 11.9 | 9.0 |
| rise, RAMP 2.2 V (ns) | 8.8 | 9.8 | 14.1 | 10.7 | 8.3 |
| fall, RAMP 2.2 V (ns) | 9.5 | 10.3 | 12.7 | 11.7 | 8.7 |
| fall after the ramp crosses 1.3 V (ns) | 12.7 | 11.0 | 12.1 | 14.5 | 12.2 |
| VIN current, VC above / below RAMP (uA) | 67.5 / 69.4 | 60.5 / 63.3 | 66.1 / 67.6 | 74.3 / 75.9 | 70.1 / 73.2 |
| VIN current, BEN low (nA) | 6.1 | 4.5 | 7.1 | 8.7 | 5.4 |
| input capacitance at VC (fF) | 18.5 | 13.1 | 20.2 | 21.8 | 15.3 |

The first cut's ss decks used res and cap typical; this block has no passive, so its figures
at tt, ss_cold and ss_hot are those of the header it had.

## aw_dt

Decks `dt.sp` (aw_dt with a stand-in driver of about 10 ns into 40 pF) and `dtdrv.sp` (aw_dt
with the real aw_drv and aw_ramp's BLANK, 0.2 A out of SW). Dead time from one gate crossing its
threshold to the other's; the thresholds are Vgs of a diode-connected replica switch at
100 nA * W/L, read in the same run. a: N off to P on (BLANK's end); b: P off to N on (PWM's
fall, or BLANK's start when PWM is held high). Target: 5 to 20 ns each edge, no overlap.

With the timed delay (doc/design.md, section 10), `dtdrv` at the locked corners at both ends
of the input, and at the crossed corners P1 to P4 (doc/crossings.md), one run each,
`signoff sim signoff/aarwake.toml dtdrv` (P1 to P4 as that page says), 2026-12-24, run
folders exp6/dt/runs/v4_*:

| point | dead time a / b (ns) | a / b, PWM held high (ns) | overlap (V) | BLANK (ns) | highest duty (%) |
|---|---|---|---|---|---|
| tt, 3.6 V | 8.23 / 8.98 | 8.92 / 9.70 | -0.474 | 121.5 | 86.98 |
| tt, 2.7 V | 9.36 / 11.07 | 9.54 / 11.08 | -0.527 | 121.1 | 86.95 |
| tt, 5.0 V | 9.26 / 9.93 | 9.02 / 9.87 | -0.381 | 120.4 | 87.06 |
| ss_cold, 2.7 V | 9.72 / 11.05 | 9.53 / 11.35 | -0.680 | 136.8 | 85.38 |
| ss_cold, 5.0 V (X1) | 9.45 / 10.34 | 9.59 / 10.44 | -0.546 | 136.3 | 85.46 |
| ss_hot, 2.7 V | 11.02 / 13.96 | 11.11 / 14.20 | -0.493 | 136.4 | 85.26 |
| ss_hot, 5.0 V | 10.49 / 12.15 | 10.57 / 12.10 | -0.350 | 136.5 | 85.31 |
| ff_hot, 2.7 V (X2) | 8.72 / 10.80 | 8.48 / 10.84 | -0.384 | 107.4 | 88.41 |
| ff_hot, 5.0 V | 8.58 / 9.40 | 8.52 / 9.46 | -0.237 | 106.2 | 88.55 |
| ff_cold, 2.7 V | 7.48 / 8.76 | 7.14 / 8.72 | -0.583 | 106.9 | 88.59 |
| ff_cold, 5.0 V | 7.87 / 8.26 | 7.96 / 8.71 | -0.444 | 105.6 | 88.69 |
| P1 | 9.14 / 10.37 | 9.14 / 10.59 | -0.681 | 110.7 | 88.03 |
| P2 | 10.21 / 12.99 | 10.17 / 12.87 | -0.490 | 110.9 | 87.90 |
| P3 | 9.98 / 10.76 | 10.05 / 10.74 | -0.234 | 130.1 | 85.99 |
| P4 | 9.22 / 9.68 | 8.89 / 9.78 | -0.466 | 130.6 | 86.08 |

The dead time holds 7.14 to 14.20 ns over all fifteen points; the long-L delay before it gave
2.80 to 15.12 ns (3.0 ns at ff_cold, 5.0 V and 2.8 ns at P4: notes/failures.md, aw_dt item
11). `dt.sp` with the stand-in driver: 13.07 / 13.59 ns at tt and 10.16 / 10.64 ns at
ff_hot; VIN current 4.27 uA switching at 1 MHz and 2.50 uA static at tt (6.82 and 2.50 uA
at ff_hot), the static part being IB_DT's 2.5 uA, drawn only while BEN is high. Both
switches stay off with SWEN low (GP at VIN, GN under 0.4 mV, `dt`). Mismatch: doc/mismatch.md.

## aw_drv

Decks `drv_rdson.sp` (0.2 A through each switch, read at the end of a 1 us transient),
`drv_sw.sp` (1 MHz into the filter at 0.2 A, ideal DP and DN with 15 ns gaps, Gear
integration) and `drv_leak.sp` (both off, SW held at 0 V then 1.8 V). Targets (R5): MP <=
0.5 ohm, MN <= 0.4 ohm at ss_hot; leakage of MP and MN <= 2 uA at ff_hot. Figures of the
aw_drv at commit 4421a7d: the present switches and chains, without the SW snubber (320 ohm,
45 pF). `drv_rdson` and `drv_leak` are read with SW held, where the snubber carries no DC
current; `drv_sw`'s edges and charge were not rerun with it.

| figure | deck | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| MP on-resistance at 0.2 A (ohm) | drv_rdson | 0.217 | 0.247 | 0.347 | 0.192 | 0.138 |
| MN on-resistance at 0.2 A (ohm) | drv_rdson | 0.207 | 0.209 | 0.324 | 0.204 | 0.142 |
| DP to GP on / off (ns) | drv_sw | 1.18 / 1.02 | 1.24 / 1.33 | 1.58 / 1.54 | 1.11 / 0.85 | 0.91 / 0.73 |
| DN to GN on / off (ns) | drv_sw | 1.11 / 0.82 | 1.35 / 1.05 | 1.67 / 1.21 | 0.99 / 0.70 | 0.82 / 0.61 |
| GP fall / rise, 10-90 % (ns) | drv_sw | 0.90 / 0.59 | 0.93 / 0.64 | 1.25 / 0.82 | 0.89 / 0.49 | 0.70 / 0.34 |
| GN rise / fall, 10-90 % (ns) | drv_sw | 1.35 / 0.31 | 1.59 / 0.32 | 2.02 / 0.43 | 1.18 / 0.31 | 0.93 / 0.24 |
| charge from VIN into the chains a cycle (nC) | drv_sw | 0.263 | 0.180 | 0.186 | 0.398 | 0.392 |
| both gates on (ns in 5 cycles) | drv_sw | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| SW lowest (V) | drv_sw | -1.03 | -1.03 | -0.93 | -1.05 | -1.10 |
| GN highest while MN is off (V) | drv_sw | 0.27 | 0.18 | 0.22 | 0.38 | 0.34 |
| input capacitance at DP / DN (fF) | drv_sw | 20.1 | 18.6 | 19.1 | 21.4 | 21.1 |
| from VIN, SW at 0 V (uA) | drv_leak | 0.001 | 0.000 | 0.007 | 0.095 | 0.015 |
| from VIN, SW at 1.8 V (uA) | drv_leak | 0.001 | 0.000 | 0.006 | 0.067 | 0.001 |
| into SW from its source, SW at 1.8 V (uA) | drv_leak | -0.004 | 0.000 | -0.056 | -0.244 | 0.000 |

`drv_sw` runs at a duty of 1.8 V / VIN + 20 ns (the first cut's decks: 700 ns at ss_hot, now
687 ns), so its ss_hot charge reads 0.186 nC against the header's 0.187 nC.

## aw_ls

Deck `ls.sp`: instance A at the corner's VIN, B at 2.7 V, C at 5.0 V, D unpowered (VIN = 0,
VDDD up), all at the corner's vddd. Loads 0.5 pF on BEN, BENB, SWEN, SWENB, 0.2 pF on CLKH.
Delays from VDDD/2 to VIN/2. Target (R7): every up edge within 15 ns at both ends of VIN.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| slowest up edge at 2.7 V (ns) | 3.50 | 4.24 | 4.54 | 3.19 | 2.72 |
| slowest up edge at 5.0 V (ns) | 2.63 | 3.50 | 3.55 | 2.37 | 2.05 |
| slowest up edge at the corner's VIN (ns) | 2.93 | 4.24 | 4.54 | 2.37 | 2.05 |
| CLKH duty at 2.7 / 5.0 V (%) | 50.16 / 50.10 | 50.18 / 50.12 | 50.20 / 50.13 | 50.15 / 50.10 | 50.13 / 50.08 |
| SSDONE to SS_DONE, rise / fall (ns) | 0.14 / 0.65 | 0.42 / 0.86 | 0.39 / 0.81 | 0.00 / 0.59 | -0.03 / 0.58 |
| SSDONE pull-down at 5.0 V (nA) | 277 | 164 | 137 | 372 | 537 |
| idle from VIN at 5.0 V (nA) | 0.62 | 0.55 | 1.72 | 6.56 | 0.19 |
| idle from VDDD (nA) | 1.85 | 0.70 | 0.49 | 1.49 | 2.61 |
| VIN = 0: SS_DONE highest (V) | 7.3e-9 | 7.2e-9 | 1.2e-8 | 1.4e-8 | 5.0e-9 |
| VIN = 0: VDDD current (nA) | 0.24 | 0.13 | 0.16 | 0.86 | 0.36 |

The down path's delays run from SSDONE at VIN/2 to SS_DONE at VDDD/2, so a VIN-side edge that
is still rising can already have tripped the VDDD inverter (the -0.03 ns at ff_cold). The
pull-down flows only while SSDONE is high (running), never in shutdown.

## Shutdown current by block (design review R1)

Deck `off_blocks.sp`: the blocks of aw_analog, each with its own zero-volt source from VIN
(aw_ls also from VDDD), the core as one drawn block, the sequencer's RTL through d_cosim, the
bench's sources, RUN low, VOUT on 180 ohm. CLK runs 0-20 us, stays low 20-35 us and high
35-50 us; currents averaged over 10-20, 25-35 and 40-50 us (nA, drawn).

| block | tt, CLK running | ff_hot, CLK running | ff_hot, stopped low | ff_hot, stopped high | ff_cold, CLK running |
|---|---|---|---|---|---|
| aw_ls from VIN | 59.54 | 126.40 | 126.40 | 126.40 | 182.12 |
| aw_ls from VDDD | 0.045 | 1.380 | 1.380 | 1.380 | 0.026 |
| aw_bias | 0.021 | 0.041 | 0.041 | 0.041 | 0.030 |
| aw_core | 0.103 | 0.595 | 0.595 | 0.595 | 0.141 |
| aw_ramp | 0.081 | 1.400 | 1.400 | 1.400 | 0.111 |
| aw_pwm | 0.073 | 0.718 | 0.718 | 0.718 | 0.104 |
| aw_prot | 0.047 | 1.310 | 1.310 | 1.310 | 0.047 |
| aw_dt | 0.149 | 3.261 | 3.261 | 3.261 | 0.179 |
| aw_drv | 0.78 | 96.80 | 96.80 | 96.80 | 14.75 |
| VIN and VDDD together (uA) | 0.0609 | 0.2319 | 0.2319 | 0.2319 | 0.1975 |

Run on 2026-12-24 with aw_dt's timed delay (`signoff sim signoff/aarwake.toml off_blocks
--corner tt,ff_hot,ff_cold`, run folder exp7/dt_off); without it aw_dt read 0.082 and 2.599
nA at tt and ff_hot, the rest the same. aw_ls's VIN current is its VDDD-good detector (design
review R11: 32 PMOS of W 0.42, L 20 against an NMOS on VDDD), drawn whenever VDDD is up;
the table before the protections (0.104 nA at tt, 6.5 nA at ff_hot) had no detector, and
the detector accounts for the rise of `off` from 0.028 to 0.107 uA then to 0.126 to 0.231 uA
(110 nA - 6.5 + 126.4 = 230 nA at ff_hot).

The clock costs nothing on the VIN side: the sequencer holds CLK_VIN low with RUN low, and
every block draws the same with CLK running or stopped. The sequencer's own VDDD current is not counted until it is synthesised (RTL).
CLKH rises once, to VIN, at 1.0 us, at the RTL's first clock edge after time zero, and stays
at most 10 nV from 2 us on. The IBIAS pin sits at 0.0209 V (tt), 0.0197 V (ff_hot),
0.0135 V (ff_cold).

## aw_ss (a part of the drawn core)

Moved from the netlist's header; runs as named, on the schematic of aw_ss, VREF through
40 kohm:

```
Measured (ngspice-45 through signoff sim, schematic; benches/blocks/ss_threshold.sp,
  VREF through 40 kohm; benches/blocks/ss_loop.py):
  nominal   slope mV/us  VTH-VREF mV  SSDONE at SS-VREF mV  after SWEN us  VIN uA ramp/done
  tt        7.71         149.6        168.9                 99.6           4.54 / 4.79
  ss_cold   6.79         149.8        166.4                 112.8          4.51 / 4.76
  ss_hot    6.77         149.7        168.5                 113.3          4.52 / 4.76
  ff_hot    8.89         149.5        171.4                 86.7           4.58 / 4.83
  ff_cold   9.00         150.4        169.1                 85.4           4.60 / 4.85
  30 fixed-seed mismatch samples (signoff --samples 30), SSDONE at SS - VREF:
    tt 168.3 mV mean, sigma 1.95, 164.3 to 171.2; ff_hot 170.8, sigma 1.96, 166.6 to 173.8;
    ff_cold 168.4, sigma 1.98, 164.3 to 171.4 (VTH alone: sigma 1.64 mV at tt).
    Slope at tt: 7.71 mV/us mean, sigma 0.167.
  VREF's DC current under 1 pA at every corner; BEN low: 26 to 71 pA from VIN; SSDONE
    <= 20 uV before SS reaches VTH (no glitch at BEN or SWEN).
  A1 loop gain (cut at XMA1's gate, double injection): phase margin 69.0 deg (tt), 74.1
    (ss_cold), 71.3 (ss_hot), 64.7 (ff_hot), 66.7 (ff_cold); crossover 112 to 205 kHz;
    gain margin >= 15.8 dB; DC loop gain 64 to 71 dB.
```

## aw_pre: the loop preset

Benches `pre_loop.py` (a command bench on aw_pre, aw_core, aw_bias, aw_ramp and aw_pwm) and
`pre_servo.sp` with `pre_servo_post.py`. Both hold the whole preset path together with BEN
high and SWEN low. aw_bias sinks IB_PRE from 10 uA into IBIAS (the bench's source with its
diode clamp), the drawn aw_core (its extraction) brings the 100 pF soft-start capacitor,
aw_ss's 0.75 uA, C1 and aw_ea's preset switches, and aw_pwm's inputs load VC. VOUT is held
through 0.1 ohm, VREF is 0.6 V through 40 kohm, VIN is the corner's vdd and the logic inputs
come through 200 ohm. Runs: `signoff sim signoff/aarwake.toml pre_loop pre_servo --corner C`
(schematics, the extracted core), 2026-12-25.

### Loop gains

Each amplifier's loop is cut at its inverting gate (XTS in the tracker, XNN in the follower,
XAM in the servo op-amp) in a copy of aw_pre from the netlist, and read by Middlebrook's
double injection as in `ss_loop.py`. Each amplifier also follows FB, and its output reaches
FB again, N1 through R2, VC through C1 and C2, and SS through aw_ea and VC. That loop is
positive. It stays under 0.5 with all three amplifiers closed, but with one of them open it
is well over 1, so the cut system has poles in the right half plane and the margin read at
the gate means nothing: with the gate alone cut, the phase of the tracker and of the servo
rises through 180 deg between 1 and 20 kHz at ss_cold. The bench
therefore moves aw_pre's FB gates (XTF, XNF, XAP, XRF) to a node that is held at FB's DC and
grounded for AC while each amplifier is cut, and reads the loop through FB on its own at
those gates with all three closed. That loop must stay under 0 dB at every frequency. Three
stable amplifier loops and a loop through FB under 0 dB make the whole stable.

The integrator has no DC feedback without switching. A 1 TH inductor from VC to Y, with a
level shift, holds VC where the duty gives VOUT (VALLEY plus the ramp's slope, measured in
the same run, for VOUT/VIN of the period) and is open above 1 Hz. The bench fails if VC ends
more than 20 mV from that value, because the servo then sits at a rail. Charged outputs of
0.6, 1.2, 1.7 and 1.8 V put FB at 0.2 V, 0.4 V, VREF - 33 mV and VREF.

| loop | VOUT (V) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| tracker: crossover, phase margin | 0.6 | 194 kHz, 91.1 deg | 204 kHz, 90.8 deg | 195 kHz, 91.5 deg |
| tracker | 1.2 | 193 kHz, 90.4 deg | 205 kHz, 90.3 deg | 191 kHz, 90.5 deg |
| tracker | 1.7 | 78 kHz, 91.1 deg | 97 kHz, 90.8 deg | 69 kHz, 91.6 deg |
| tracker: highest loop gain | 1.8 | -71.4 dB | -71.6 dB | -70.0 dB |
| follower: crossover, phase margin | 0.6 | 349 kHz, 104.3 deg | 368 kHz, 110.0 deg | 349 kHz, 103.5 deg |
| follower | 1.2 | 355 kHz, 104.6 deg | 389 kHz, 122.3 deg | 355 kHz, 102.7 deg |
| follower | 1.7 | 355 kHz, 105.6 deg | 5.76 MHz, 132.6 deg | 356 kHz, 102.9 deg |
| follower | 1.8 | 354 kHz, 105.9 deg | 6.83 MHz, 126.4 deg | 355 kHz, 103.0 deg |
| servo op-amp: crossover, phase margin | 0.6 | 682 kHz, 102.0 deg | 712 kHz, 105.7 deg | 697 kHz, 100.0 deg |
| servo op-amp | 1.2 | 684 kHz, 102.0 deg | 720 kHz, 106.5 deg | 701 kHz, 99.7 deg |
| servo op-amp | 1.7 | 684 kHz, 102.0 deg | 752 kHz, 108.6 deg | 701 kHz, 99.7 deg |
| servo op-amp | 1.8 | 680 kHz, 101.7 deg | 764 kHz, 108.8 deg | 697 kHz, 99.4 deg |
| servo op-amp: gain margin | 0.6 to 1.8 | 35.1 to 38.0 dB | 22.2 to 29.4 dB | 41.2 to 44.9 dB |
| loop through FB: highest gain | 0.6 to 1.8 | -11.7 to -11.8 dB | -8.7 to -11.8 dB | -11.6 to -11.8 dB |
| VC less its target | 0.6 to 1.8 | 1.2 to 3.4 mV | 1.1 to 2.8 mV | 1.3 to 4.6 mV |
| ramp slope, measured | | 1.319 V/us | 1.144 V/us | 1.526 V/us |

Neither the tracker's nor the follower's phase reaches -180 deg below 1 GHz, so they have no
gain-margin point. The loop through FB peaks near 180 deg, at 0.2 to 6 kHz, except at
ss_cold, 1.7 V (47 kHz, 165 deg). At 1.8 V, with FB at VREF, the tracker has no loop: its
copy balances only with FB under VREF, so SS runs up to 1.27 to 1.56 V, where XTS is off.
At ss_cold, 1.7 and 1.8 V, the follower crosses over in the MHz range. VC then sits at 1.42
to 1.46 V, where the preset switches are tens of kohm even with their PMOS, so C1's far plate
is free above a few hundred kHz and |T| stays at 2.8 to 5.7 dB from 0.1 to 2 MHz before it
crosses with 126 to 133 deg.

### The servo switching

`pre_servo.sp` raises BEN at 2 us and holds SWEN low, with a 1 MHz clock into CLKH through
200 ohm, for 120 us. `pre_servo_post.py` takes ready as BGOOD's last rise (high from there to
the end of the run) and reads VC there, and reads the settled state over the last 10
periods. P's duty counts PWM high with BLANK low, each at VIN/2. The last column adds
`--at vout_held=1.81`, FB 3.3 mV over VREF, where aw_ea's output is free and sinks.

| figure | tt | ss_cold | ff_hot | ss_cold, 1.81 V |
|---|---|---|---|---|
| BGOOD rising edges after BEN | 1 | 1 | 1 | 1 |
| time from BEN to ready (us) | 11.23 | 19.39 | 6.06 | 20.44 |
| VC at ready (V) | 1.2928 | 1.4153 | 1.1805 | 1.4146 |
| VC at ready less settled (mV) | -55.1 | -42.9 | -47.4 | -47.7 |
| N1 - FB at ready (mV) | 11.1 | 7.5 | 20.3 | 7.1 |
| SS at ready (V) | 0.874 | 1.007 | 0.728 | 1.073 |
| VC settled (V) | 1.3479 | 1.4582 | 1.2279 | 1.4623 |
| VC within 10 mV of settled, period means (us after BEN) | 17.7 | 40.8 | 9.3 | 38.8 |
| VC's highest period mean over settled (mV) | 0.0 | 20.1 | 0.1 | 16.3 |
| xb peak to peak, settled (mV) | 87.2 | 40.8 | 163.2 | 40.6 |
| xb - FB, settled (mV) | 0.74 | 0.57 | 0.99 | 0.53 |
| P's duty, settled / VOUT over VIN (%) | 50.47 / 50.00 | 67.33 / 66.67 | 36.33 / 36.00 | 67.69 / 67.04 |

The ready flag sets on the first period in which xb's peak passes the comparator's
threshold, while xb's mean over a period is still 34 mV (ss_cold) to 80 mV (ff_hot) under
FB. VC is then 43 to 55 mV short of its settled value, 3 to 4 % of duty.
