# Mismatch: EA offset, dead time, BLANK and the duty limit

Fixed-seed mismatch samples of the kit's statistical models: each run is one sample (signoff
draws seed N of the section `tt_mm`, `ss_mm` or `ff_mm`, with the corner's passives), 30
samples a corner, `signoff sim signoff/aarwake.toml BENCH --corner C --samples 30 -j 1`, on
2026-12-23, ngspice-45, schematics. Statistics over the 30 samples: mean, sigma (n - 1), least
and greatest. The dead-time tables below are marked with the aw_dt they ran on; aw_drv
with a pre-bias mode since removed (the version before it, commit 4421a7d, the present
switches and chains without the SW snubber, gave the same at tt, ss_hot and ff_cold within
0.15 ns and 0.02 %).

## Rows

Three rows of `signoff/aarwake.toml` hold the dead-time control to the specification over
these samples, at tt, ss_hot and ff_cold (the corner where the dead time and BLANK are
shortest), all from the same `dtdrv` runs:

| row | figure | limit | why it follows from the specification |
|---|---|---|---|
| `dead_time_positive` | `dtdrv.deadtime_min_ns` | >= 0 ns | break-before-make: a synchronous buck must never turn MP on before MN is off, on either edge |
| `no_gate_overlap` | `dtdrv.overlap_v` | <= 0 V | the same, read on the gates over the whole run |
| `duty_limit` | `dtdrv.duty_max_pct` | <= 90 % | the specification's dead-time control with a 90 % maximum-duty limit |

Each run takes 35 to 60 s on one core, so the rows add 90 runs, about 10 minutes of a
`signoff run` on 8 cores.

## Dead time and the duty limit (`dtdrv.sp`)

With aw_dt's timed delay (484ed72, doc/design.md section 10), the rows' 90 samples in the
local CI of a8fcb7d (0.5 ns step ceiling), statistics over each corner's 30:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| least dead time of the four (ns): mean, sigma | 8.153, 0.176 | 10.96, 0.156 | 7.666, 0.177 |
| least dead time: least, greatest sample (ns) | 7.950, 8.696 | 10.68, 11.28 | 7.263, 8.185 |
| overlap (V): greatest sample | -0.458 | -0.489 | -0.428 |
| highest duty (%): mean, sigma | 87.03, 0.29 | 85.27, 0.30 | 88.68, 0.28 |
| highest duty: least, greatest (%) | 86.36, 87.58 | 84.65, 85.82 | 88.10, 89.23 |

Every sample holds all three rows: the least dead time is 7.26 ns (ff_cold), the gates keep
at least 0.43 V from being on together, and the highest duty is 89.23 % (ff_cold). The
mirror's units (W 2, L 4) keep the dead time's sigma under 0.18 ns. The table below is of
aw_dt's first cut, its long-L inverters, before 484ed72.


aw_ramp's BLANK from a 1 MHz clock, aw_dt, and aw_drv's real gates; 0.2 A out of SW. Dead
times a (N off to P on, at BLANK's end) and b (P off to N on, at PWM's fall; a_lim and b_lim
the same edges with PWM held high), the overlap of the gates, BLANK's width and the highest
duty that BLANK allows.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| dead time a (ns): mean, sigma | 6.595, 0.039 | 9.709, 0.113 | 12.89, 0.119 | 4.718, 0.020 | 3.271, 0.016 |
| dead time a: least, greatest (ns) | 6.491, 6.696 | 9.492, 10.00 | 12.65, 13.19 | 4.672, 4.767 | 3.245, 3.318 |
| dead time b (ns): mean, sigma | 7.046, 0.022 | 10.68, 0.050 | 15.02, 0.065 | 4.952, 0.011 | 3.225, 0.009 |
| dead time b: least, greatest (ns) | 7.012, 7.099 | 10.59, 10.79 | 14.90, 15.17 | 4.933, 4.977 | 3.210, 3.245 |
| least dead time of the four (ns), least sample | 6.491 | 9.483 | 12.62 | 4.672 | 3.204 |
| overlap (V): greatest sample | -0.4754 | -0.6785 | -0.4907 | -0.2348 | -0.4430 |
| BLANK (ns): mean, sigma | 121.6, 2.83 | 136.8, 3.64 | 136.3, 2.93 | 106.4, 2.29 | 105.9, 2.84 |
| BLANK: least, greatest (ns) | 116.1, 127.8 | 129.7, 145.2 | 130.8, 142.6 | 102.1, 111.2 | 100.4, 112.4 |
| highest duty (%): mean, sigma | 87.19, 0.28 | 85.36, 0.36 | 85.10, 0.29 | 88.89, 0.23 | 89.09, 0.28 |
| highest duty: least, greatest (%) | 86.56, 87.73 | 84.51, 86.05 | 84.46, 85.65 | 88.41, 89.33 | 88.45, 89.64 |

The table's runs took a 0.1 ns step ceiling; the deck now takes 0.5 ns, where the dead times
read about 0.3 ns lower at tt and 0.6 ns lower at ff_cold (least 2.60 ns), and the highest
duty at ff_cold 89.75 % against 89.64 % (notes/failures.md, "CI over
its time, second try"). The rows run tt, ss_hot and ff_cold; ss_cold and ff_hot were run the same way, to see all five
corners.

With the first cut every sample held all three rows: the least dead time was 3.20 ns
(ff_cold), the gates kept at least 0.23 V (ff_hot) from being on together, and the highest
duty was 89.64 % (ff_cold). Its dead time hardly moved with mismatch (sigma 0.12 ns at
most): it was set by aw_dt's gate delays. BLANK moves by 2.2 to 2.7 % sigma, from the one-shot's comparator and its timing
mirror.

Before the one-shot's comparator was enlarged (W 2 / L 1 pair, W 1 / L 1 mirror), 28 samples
at ff_cold gave BLANK 101.7 ns mean with sigma 3.34 ns and a highest duty of 89.51 % mean,
sigma 0.33 %, greatest 90.11 %: over the limit (notes/failures.md). At tt and ss_hot then:
BLANK sigma 3.64 and 3.93 ns.

What the duty limit leaves at ss_hot, 200 mA: 85.27 % mean, 84.65 % in the worst sample
(timed delay). The architecture's R5 planned for a duty of about 0.83 there; the wake in the
local CI of a8fcb7d needs at most 71.8 % at ss_hot, 200 mA, 12.8 points under the worst
sample (design review R5, closed). BLANK's spread over the corners is the MIM's
+-11.5 %; with one edge at 90 %, the other cannot reach 88 %.

## EA input offset (`ea_offset.sp`)

aw_ea's schematic in a unity-gain loop with a level shift (VC at 1.5 V), SS at 2.0 V (the VREF
input leads); the offset is FB - VREF, systematic and random.

| figure | tt | ss_hot |
|---|---|---|
| offset (mV): mean | -0.059 | -0.282 |
| offset: sigma (mV) | 1.34 | 1.34 |
| offset: least, greatest (mV) | -2.70, 3.62 | -2.86, 3.44 |
| systematic, no mismatch (mV) | 0.150 | -0.058 |

Target (Aarwake architecture, aw_ea): sigma <= 2 mV: met. At the output (times 3), 3 sigma is
12 mV, 0.67 % of 1.8 V, inside the 0.8 % that the VOUT budget gives the EA's offset. No row:
the specification bounds the offset only through `vout_accuracy`, which already runs three
samples of the whole converter. The first cut's 20 instances in one deck (seed 1) gave a mean
of 0.48 mV and sigma 1.40 mV.
