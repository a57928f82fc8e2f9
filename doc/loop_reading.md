# The loop reading at the fast corners (design review D6)

Question: an averaged prediction made apart from the project agreed with `loop` at tt,
2.7 V (fc within 1 %, phase margin within 3 deg) but gave about 12 deg less margin at
ff_hot, 2.7 V (55.6 deg against 67.8 deg from `loop`). Which reading stands?

## Runs

All at 2.7 V, 100 mA, from the operating point, with the bench's real sources
(benches/sources.spice), schematic blocks, one thread each:

| run | what | fc | phase margin |
|---|---|---|---|
| `signoff sim signoff/aarwake.toml loop --corner ff_hot --at vdd=2.7` | the row's bench: ten tones, 50 us window after 60 us | 53.8 kHz | 68.6 deg |
| the same deck with every tone at half amplitude, 170 us run, 100 us window after 70 us (a design copy of `benches/loop.sp` and `loop_post.py`, not committed) | amplitude and window changed | 56.4 kHz | 67.3 deg |
| `signoff sim signoff/aarwake.toml loopsplit --corner ff_hot --at vdd=2.7` (`benches/loop_split.sp`) | the loop bench's tones at full amplitude, 100 us window, T split at VC | 50.5 kHz | 74.8 deg (interpolated from its 40 and 60 kHz tones as `loop_post.py` does) |
| `signoff sim signoff/aarwake.toml loopsplit --corner tt --at vdd=2.7` | the same at tt | 62 kHz | 76 deg |

At ff_hot, 2.7 V the three readings give 67.3 to 74.8 deg and fc 50.5 to 56.4 kHz: the
reading carries about 4 deg of its own spread (the tones are multiples of 20 kHz, so
the modulator's intermodulation products of one pair land on a third tone's bin, and the
window's length changes how much of the settling is left), but every reading is 12 to
19 deg above the averaged 55.6 deg. Above 100 kHz the tones are small
against the switching ripple and their phases scatter by 20 to 40 deg from tone to tone in
every run; they bound the gain margin (at least 19 dB, from the 560 kHz tone) and are not
used for the margin.

## Where the switching reading parts from an averaged one

`loop_split` reads, in the same switching run, the compensator VC/VOUT and the modulator
with the power stage VOUTF/VC (T = -VOUTF/VOUT is their product with the sign):

| tone | VC/VOUT, ff_hot | ideal network at ff (res x0.85, MIM x0.885) | VOUTF/VC, ff_hot | averaged Fm*Gvd, ff_hot |
|---|---|---|---|---|
| 40 kHz | 5.80 dB, -148.1 deg | 5.91 dB, -150.0 deg | -3.00 dB, -133.5 deg | 0.18 dB, -150.4 deg |
| 60 kHz | 8.32 dB, -133.2 deg | 8.21 dB, -133.7 deg | -10.38 dB, -154.6 deg | -8.67 dB, -163.2 deg |
| 80 kHz | 10.37 dB, -126.2 deg | 10.24 dB, -125.2 deg | -16.46 dB, -163.0 deg | -14.26 dB, -167.1 deg |
| 100 kHz | 12.07 dB, -121.9 deg | 11.95 dB, -120.3 deg | -19.78 dB, -161.7 deg | -18.41 dB, -168.8 deg |

(The averaged modulator uses the run's own ramp slope, 1.446 V/us at ff_hot and
1.273 V/us at tt, the filter with its DCR and ESR, and 0.25 ohm of switch resistance; the
ideal network is aw_comp's values at the resistor and MIM corner with an ideal amplifier.)

- The compensator half agrees with the ideal network within 0.2 dB and 2 deg at every
  tone around crossover: aw_ea adds no hidden lag (design review R2) and the network is
  what was designed.
- The modulator half carries a phase lead over the averaged modulator: 16.9, 8.6, 4.1 and
  7.2 deg at 40, 60, 80 and 100 kHz at ff_hot (`vc_lead_deg_*`), 23.1, 5.3, 7.1 and
  10.2 deg at tt, and 1.4 to 2.2 dB less gain. Its cause is VC's ripple: 189 mV peak to
  peak at ff_hot and 198 mV at tt (`vc_ripple_mv`), 13 to 15 % of the ramp. The output
  ripple (the inductor current through the ESR and the capacitor) reaches VC through the
  network's high-frequency gain (about R2/R3 = 80 above the poles), so the comparator sees
  the inductor current's slope beside the ramp: a current-mode-like feedback that an
  averaged model of a voltage-mode loop does not hold. It lowers the modulator's gain
  (steeper effective ramp) and adds lead, both seen here.

## Answer

The transistor reading stands: 67 to 75 deg at ff_hot, 2.7 V, with fc 50 to 56 kHz, from
two tone amplitudes and two windows; the row's own bench reads the low end of that range. An averaged model built from the same network and
plant gives, at 60 kHz, T = 180 - 133.7 - 163.2 = -116.9 deg (63 deg of margin); the
switching run's own halves give -107.8 deg there. The 5 to 9 deg between them near
crossover is the VC ripple's lead, measured above; an averaged prediction that also takes
more delay or less damping reads lower still. The row phase_margin is judged on the
switching transistors, as the specification asks, and its reading is understood: the
compensator as designed, the modulator with a measured ripple lead. The margin that the
averaged model gives without that lead (about 63 deg at ff_hot, 2.7 V) is still above 45 deg.

## The step's ringing beside the margin (design review E5)

`step` prints the damping of its recovery's ringing beside the margin that `loop` reads
(local CI of the commit that README.md names; the margin at the corner's own input):

| corner | ring | ratio of lobes | damping | margin of a second-order loop with it | `loop` margin |
|---|---|---|---|---|---|
| tt, 3.6 V | 15.9 kHz | 0.059 | 0.67 | 63.4 deg | 66.2 deg (2.7 V), 79.2 deg (5.0 V) |
| ff_hot, 5.0 V | 37.3 kHz | 0.395 | 0.28 | 31.6 deg | 73.5 deg |
| ff_cold, 5.0 V | 51.5 kHz | 0.245 | 0.41 | 43.9 deg | 56.9 deg |
| ss_cold, ss_hot, 2.7 V | no decaying ring | - | - | - | 78.7, 87.0 deg |

At the fast corners the two disagree, and the ring is not the crossover's. It rings at 37 to
52 kHz, below the crossover (67 to 71 kHz at 5.0 V) and above the filter's 23 kHz. The
averaged loop (benches/blocks/loop_design.py, 200 mA) has a closed-loop complex pair there,
33 + j45 kHz at both fast corners (56 kHz, damping 0.60): the pair that the filter's double
pole leaves beside the type III zeros, while the crossover's own pole lies far higher. A
20 to 200 mA step excites that pair through the output impedance, so its damping is the
pair's, and a second-order loop's margin read from it says nothing about the margin at
crossover. The switching run damps the pair less than the averaged loop (0.28 to 0.41
against 0.60); the large signal of the step and the VC ripple's lead, which the averaged
loop lacks, were not separated. At the slow corners the undershoot lasts under a period
and the period means show no decaying ring.
