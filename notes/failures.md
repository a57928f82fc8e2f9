# Design failures

Each failure met while designing Aarwake: symptom, cause, fix. Block helpers' notes are
merged here under their block group. A limit still missed after three recorded attempts
stays in `signoff/pending` with its best figure.

## Sequencer and benches

### d_cosim saw two clock edges for one
- Symptom: in a first d_cosim run of `aw_seq`, SWEN rose 2 cycles after BEN instead of 4 and
  PG 5 cycles after SS_DONE instead of 10.
- Cause: the adc_bridge had a band between `in_low` and `in_high`; a clock edge crossing it
  went 0, X, 1, and the RTL took both 0-to-X and X-to-1 as rising edges.
- Fix: one threshold at VDDD/2 (`in_low = in_high`) in `spice/aw_buck.spice`.

### The planned matched ramp widens the crossover spread (plan change)
- Symptom: by analysis (a second review of the plan, case 2, checked here with the loop
  equations): with the ramp current set by VREF over a res_high_po unit and a MIM ramp cap,
  the crossover goes as (RC) squared across the corners, not flat.
- Cause: with the compensator's zeros below crossover, its gain near fc is about
  2*pi*f*R2*C3, which already rises with RC; a ramp that tracks 1/(RC) multiplies it again.
- Fix: the ramp current is a fixed mirror of IBIAS into a MIM cap (modulator gain moves only
  with the MIM, +-11.5 %), and the network is sized with the zeros moving
  (`benches/blocks/loop_design.py`). This replaces design review R3's matched ramp.
