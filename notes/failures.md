# Design failures

Each failure met while designing Aarwake: symptom, cause, fix. The block groups' notes are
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

### Steady-state benches hung from their operating point
- Symptom: `vout` at tt had not finished after 10 minutes; a 3.4 us run showed VOUT
  falling to 0.84 V and the inductor starting at -3.5 A.
- Cause: the operating point is solved with the switches in a DC state; with SSDONE high
  (SS initialised past VREF + 0.3 V) MN was on at DC, so the inductor was a short from the
  forced VOUT to ground, and the transient began at amperes, then stalled on the first
  hard turn-off.
- Fix: `benches/running.spice` also holds MN's gate low while the operating point is
  solved; the inductor then starts near 0 A. A 10 us run then took about 10 s.

### The loop bench read nonsense at low frequencies
- Symptom: `loop` at tt gave |T| near 0 dB at 20 kHz with phases jumping by 100 degrees from
  tone to tone, and no single crossover, at both 2.7 and 5.0 V.
- Cause: the ten tones had equal amplitudes (2 mV, then 8 mV). Above its zeros the type III
  network's gain is about f/20 kHz (28 at 560 kHz), so the high tones swung VC by up to
  1 V and the modulator saturated: the loop was no longer small-signal. The settling left
  from the operating point also leaked into the low tones.
- Fix: amplitudes that fall with frequency (6 mV at 20 kHz to 0.6 mV at 560 kHz, each
  moving VC by 10 to 15 mV), 60 us of settling before the window, and a straight line
  fitted over the window taken off each waveform before the DFT.

### The restart bench started from 0 V
- Symptom: the first `restart` run (tt, 5.0 V) reported no dip and -0.13 A, but its
  waveform showed VOUT at 0 V from the first microsecond: it measured a wake from zero.
- Cause: the deck also set `.ic` on the filter capacitor's ESR node to 1.8 V, which left
  the capacitor itself at 0 V.
- Fix: only VOUT is initialised; the ESR node finds 0 V by itself.

### Case C1, attempt 1: a low-side window that widens with SS (reverted)
- Symptom (before): `restart` at tt, 5.0 V, no load, VOUT charged to 1.8 V: at SSDONE
  (98.5 us) MN turned on at zero duty, the inductor current reached -0.59 A in 1.5 us and
  VOUT fell 53 mV by 100.6 us, where ngspice stopped with "timestep too small" at MN's
  turn-off. The VC anti-windup clamp (VALLEY - 0.1 V) alone does not prevent it.
- Attempt: a second aw_pwm compared RAMP with SS and allowed MN only while RAMP < SS, so
  MN's on-time widened from zero over about 160 us after SSDONE (a fourth 10 uA bias leg).
- Result: `restart` passed (-0.078 A, dip 24 mV, but VOUT still falling 0.8 mV/us at the end
  of the run), but `wake` at tt, 10 mA settled to 1.875 V, not 1.8 V: with MN mostly off the
  converter stays in discontinuous conduction after SSDONE, where the duty must fall from
  about 0.55 to about 0.2 and the loop moves VC only at its integrator's rate.
- Cause: the window trades the restart's negative current for light-load regulation for as
  long as it is closing; 160 us is far longer than the loop can bridge.
- Next: a window that opens within a few loop time constants (20 to 30 us) or VC preset
  to the duty of the charged output at SSDONE. Case C1 stays open in `signoff/pending`.

### Wake runs over the planned 5 minutes
- Symptom: in the first whole CI run, each `wake` run took 7.2 to 9.2 minutes (8 runs at
  once); one run alone at ff_hot, 10 mA, took 5 min 12 s even after the run was cut to
  150 us with reltol 2e-3.
- Cause: before SSDONE MN is held off, so after each MP pulse the switch node rings with
  the inductor and the switches' junction capacitance (about 10 MHz, lightly damped): about
  760 accepted time points a microsecond against 320 in the steady-state benches. Slower
  driver edges did not help (tried on a 20 us run: 29 s against 27 s).
- Fix: RUN at 2 us, 140 us in all, reltol 3e-3 and vntol 100 uV for this bench only (its
  rows read a 2 % band): 3.5 to 4.1 minutes a run in the last CI run, 4 min 26 s alone
  (ff_hot, 10 mA); against the run before, the figures moved by at most 0.3 us and 0.06 %.

## Core: aw_ea, aw_comp, aw_ss

1. EA gm 197 uS instead of about 280 uS (ea_ac_tt.sp).
   Symptom: after the input pair got its own well on the tail, gm fell and supply read 48 uA.
   Cause: the NMOS sinks had been shrunk to W=17 with the VBN diode unchanged: 15.6 uA of
   sink against 15.3 uA of input current left 0.24 uA in the cascodes, starving the output.
   Fix: sinks W=23 (9.6x the 2.1 uA diode, DIBL included): 20.7 uA, 5.4 uA in each cascode;
   gm 272 uS, 58.4 uA. Cascode current is a difference of two mirrored currents: check it at
   the ss and ff corners.
2. EA cascode currents 13 uA instead of 5 uA, supply 67 uA (first ea_ac_tt.sp run).
   Cause: bias PMOS of W=2 and W=1.5 next to a W=10 diode read 25 to 30 % high (narrow-width
   effect), and the 10:1 NMOS ratio read 10.3:1 (the diode sits at Vds 1 V, the sinks at 0.33 V).
   Fix: sizes set from the simulated currents, not from W ratios.
3. Follower bench (R4) stuck: FB held at 0.60 V with SS at 0.4 V, 27 mV error at SS 1.0 V.
   Cause: the anti-windup clamp did its job: with FB = VC the output sat below VALLEY - 0.1 V
   and the clamp sourced 7 uA into VC.
   Fix: the follower decks set VALLEY to 0.2 V (in the converter VC never equals FB).
4. Offset bench: a `setseed` + `mc_source` loop in one ngspice-45 run lost its vectors and then
   the circuit ("incomplete or empty netlist").
   Fix: 20 instances of aw_ea in one tt_mm deck (each device of each instance draws its own
   mismatch); seed fixed at 1.
5. Review R2 phase lag 7.0 deg at 200 kHz (2 fc at 5.0 V) with R units of 60 k (core_r2_tt.sp).
   Cause: the EA's loop gain around the network is gm times the network's impedance level;
   at 200 kHz it was about 8.
   Fix: network impedance x4/3 (80 k units: R1 480 k, R2 400 k; C1, C3 a quarter smaller):
   5.7 deg and 0.35 dB at 200 kHz, and 11 pF less MIM.
6. loop_design.py first scaled the modulator gain by 1/cap_factor; the ramp's amplitude goes as
   1/C, so the gain goes as C (x1.115 at slow). Fixed before values were chosen.

## Timing path: aw_ramp, aw_pwm, aw_dt

Each: symptom, cause, fix. Figures are from the named block bench (ngspice-45, run in
one run folder for the block group).

### aw_pwm
1. Output stuck near mid-rail, 117 uA, PWM not rising at RAMP 0.6 V (pwm_tt.sp, first topology).
   Cause: both input pairs' drains were tied straight to the summing node OUT; once OUT passed
   a tail node the input device conducted backwards, so OUT was clamped between the NMOS tail
   (about 0.4 V) and the PMOS tail (about 2.3 V) and never swung to the inverter's trip point.
   Fix: each pair made a symmetric OTA (three mirrors), only mirror outputs on OUT: rail to rail.
2. 106 uA and no PWM fall at 0.6 V with -20 mV (pwm_tt.sp, second topology).
   Cause: L = 0.5 um mirrors gave too little gain; at 20 mV OUT sat mid-rail, the first
   inverter conducted through, and an offset of over 20 mV showed at 0.6 V.
   Fix: mirrors at L = 1 um; idle current now taken at +-100 mV (67.5 / 69.4 uA).
3. 12 uA VIN current with BEN low (bench fault). Cause: the bench's ideal 10 uA IB sink kept
   sinking through the BEN clamp; the real aw_bias stops. Fix: the sink is switched off with BEN.

### aw_ramp
4. RAMP started 130 mV below the valley; VALLEY spiked to 0.46 and 0.86 V on every BLANK edge
   (ramp_tt.sp). Cause: the reset switch's gate edges inject into VALLEY, which sees only about
   100 fF to ground (the ramp cap floats on the high-impedance RAMP node). Fix: half-size dummy
   switches driven by BLANK inverted on both sides of the switch, and 1.9 pF MIM on VALLEY:
   RAMP - VALLEY at the ramp start 3.1 mV at tt.
5. Ramp slope 1.43 V/us, peak 2.15 V (ramp_tt.sp). Cause: the 1:2 mirror gives about 5.3 uA at the
   ramp node and 2 x 900 um^2 MIM is 3.7 pF. Fix: 3 x 650 um^2 (4.0 pF): 1.320 V/us at tt.
6. VALLEY 107 mV high 2 us after BEN with the 30 pF preset load (ramp_tt.sp). Cause: while the
   output slewed up, the stage-1 output sat at 0 V and the 1.9 pF Miller cap charged to about
   -0.5 V; recharging it after the crossing let VALLEY overshoot by 0.2 V. Fix: Cc 1.0 pF with
   Rz 125 kohm (zero kept on the 30 pF output pole), PMOS load 12.5 -> 15 uA; current kept under
   40 uA by gating the one-shot's charge current with BLANK, a 1.25 uA one-shot comparator and a
   0.46 uA divider. Now 7.5 mV at tt; still 17 mV (ss_cold) and 19 mV (ss_hot): open.
7. BLANK 82 ns at tt with a 0.67 pF timing cap (ramp_tt.sp). Cause: comparator and gates add
   only about 7 ns, less than assumed. Fix: 0.91 pF: 112 ns tt, 132 ns ss_cold, 89 ns ff_hot.
8. Bench: measures at the last time point (at=28u) failed "out of interval" and ngspice then
   skipped the print line. Fix: read at 27.9 us; every printed figure checked in the log.

### aw_dt
9. Dead times 4.1 ns and 2.3 ns with a 3 ns stand-in driver (dt_tt.sp, first cut). Cause: the
   GPS sense inverter tripped below MP's threshold, and the logic added only about 1 ns, so the
   dead time was the driver's delay alone. Fix: stronger high-trip sense inverter and a 4 ns
   long-L inverter in each sense path; stand-in driver slowed to a first estimate of ~10 ns:
   11.5 / 10.9 ns at tt.
10. Bench: the PWM source's PWL was built out of time order; ngspice interpolated PWM slowly
    from high to low over 1.6 us and a dead time was measured at the wrong edge. Fix: points
    built in time order.
11. Dead time 2.8 to 15.1 ns over the locked corners at both inputs and the crossings P1 to
    P4 with the real driver (`dtdrv`), under the architecture's 5 ns at 5.0 V (tt 4.39,
    ff_cold 2.97, X1 3.59, P3 4.39, P4 2.80 ns). Cause: the long-L inverters' delay and the
    weak sensing devices' both shrink with fast transistors and a high VIN, and the long-L
    gates load the sensing node at 2.7 V. A longer L scales both ends alike (pending
    `crossings_dead_time`).
    Tried (attempt 1, block benches only, not yet in the macro; a patch of aw_dt, aw_bias,
    aw_analog and five decks kept beside the run folders exp6/dt): a timed delay after each
    sensing inverter, 10 uA (4 units of a PMOS mirror of a new 2.5 uA IB_DT output of aw_bias)
    into 13 fF of MIM plus about 10 fF of its own node, tripped by an inverter near VIN/2,
    reset at once, held reset with SWEN low; minimum-size gates on the sensing nodes. `dtdrv`
    read 7.14 to 14.20 ns at the ten locked points and P1 to P4, overlap at most -0.234 V,
    highest duty at most 88.69 %; 30 samples at ff_cold: least 7.26 ns, highest duty
    89.23 %. It costs 2.5 uA from VIN while BEN is high and about 0.7 to 2.1 uA of switching
    current (`dt.sp`: +3.2 uA at tt, +4.6 uA at ff_hot, 5.0 V); shutdown within 1 nA of
    before (`off_blocks`). On the way: the VIN-side switches kicked the shared IB by tens of
    mV for over 10 ns and doubled the delay (0.6 pF of PMOS gate on IB, 46 mV peak to peak
    left); W 2 / L 1 mirror units gave 0.67 ns sigma (W 2 / L 4: 0.18 to 0.25 ns).
    In the macro (484ed72), `signoff sim` at tt (run folders exp7/dt_*): wake
    at 200 mA 109.87 us, overshoot 0.142 % (109.89 us, 0.072 % before); restart at 5.0 V
    -5.9 mA, 0.04 mV; eff 95.58 % (95.59); iq 176.86 uA (174.3); clkloss at ss_cold, 200 mA
    met; the model bench at ss_hot 0.79 % wake error; off_blocks: aw_dt 0.149 nA at tt and
    3.26 nA at ff_hot, 5.0 V with BEN low. Kept; every row in the CI named in README.md.

## Power path: aw_drv, aw_ls, aw_bias

1. Shoot-through check read a false 66 mA (drv_sw_tt.sp).
   Symptom: min(I_MP, I_MN) peaked at 66 mA at MP turn-on.
   Cause: the kit's switch `id` includes the body-diode current; MN's body diode was still
   carrying the inductor current (GN at 0 V) while MP turned on: diode commutation, not
   both channels on.
   Fix: shoot-through read on the gates instead (both gates past 0.8 V of drive at once):
   0 ns over five cycles.

2. Every SW edge had about 18 V/ns and GN was lifted to 0.66 V through MN's Cgd (first sizing,
   equal-strength final stages). Cause: final pull-down of GP (turns MP on) as strong as the
   pull-up; MN held off by a final NMOS of 256 um only. Fix: MP turn-on stage halved to 512 um,
   GN hold-off stage doubled to 512 um, MN turn-on stage halved to 256 um: GN peak while off
   0.27 V at tt (drv_sw_tt.sp). Not yet run at ff_hot, where the threshold is lowest.

3. Level-shifter delays measured at the wrong output threshold (ls_ss_cold.sp, ls_ff_hot.sp).
   Symptom: "vector a is not available" warnings; the VIN 5.0 instance used the 1.35 V threshold.
   Cause: `if $n eq 'a'` in ngspice compares vectors, not strings; the else branch always ran.
   Fix: loop over numbers (`foreach k 1 2`, `if $k = 1`) and set the name and threshold there;
   the threshold is echoed with each instance's figures.

4. SSDONE weak pull-down drew 0.57 uA at ff, 85 C, vddd 1.95 (two 0.42/20 NMOS in series);
   not "well under 1 uA". Fix: three in series: 0.37 uA (ls_ff_hot.sp), 0.16 uA at ss_cold.

5. drv_sw_ff_hot.sp stopped at its first time step ("tran simulation(s) aborted", every
   measure out of interval). Cause: `uic` with VIN stepping to 5.0 V at t = 0 and every node
   at 0 V (only the inductor current and output voltage given). Fix: VIN ramps from 0 over
   100 ns in all three switching decks; figures at tt unchanged to the third digit.

6. aw_bias output lost 2.6 % at the 0.5 V end of the compliance (9.74 uA) with a W 2 / L 8
   unit: too much overdrive for 2.5 uA per unit. Fix: W 6 / L 8 units: 9.91 uA at 0.5 V,
   10.06 uA at 2.6 V (bias_tt.sp).

7. drv_sw_tt.sp first run had the second dead time at 45 ns, not 15 ns: DN's pulse width
   was written per - ton - 4 dt - 3 tr. Fix: per - ton - 2 dt - 3 tr (both gaps 15 ns).

8. The SW sense pass device XBSP overstressed its gate oxide at 5.0 V (design review F2).
   Symptom: over a wake at 10 mA and the 20 to 200 mA step, whole macro with the extracted
   core, VIN - SW reached 6.18 V at ff_cold and 6.11 V at ff_hot; XBSP (the pre-bias
   detector's pass NMOS) had its gate on VIN and its source on SW, and the kit gives
   g5v0d10v5 devices 0 to 5.5 V from gate to source.
   Cause: SW falls to -0.8 to -1.2 V on MN's body diode in every dead time after MP turns
   off, so the source went below GND with the gate at VIN; the netlist's comment covered only
   the devices after the pass gate, and no row compared a device's terminals with the kit's
   range.
   Fix: XBSP went with aw_drv's pre-bias mode and its detector in eecf78e (F1); SW now meets
   only MP's and MN's drains and the snubber. The rows step_switch_vgs and wake_switch_vgs
   read the switches' gate-source voltages (VIN - GP, GN) at every corner: 5.035 to
   5.046 V at ff_hot and ff_cold (`signoff sim` step and wake, both loads).

## Drawn core

### PMOS rows broke the N-well spacing rules
- Symptom: Magic's rules found 16 nwell.2a and 30 nwell.8 errors (N-well spacing under 1.27 um
  and 2.0 um) between the PMOS devices of the error amplifier's bias row.
- Cause: the N-well painted over a row of PMOS on VIN to join their own wells covered only the
  height common to all of them (the smallest device), so the wells of the taller devices kept
  1 um notches above and below it.
- Fix: the row's well is the bounding box of all its devices' wells (`rowwell` in
  `layout/aw_core.tcl`).

### A MIM bus's via stack under the metal-3 minimum area
- Symptom: 24 met3.6 errors (metal-3 area under 0.24 um2) on the spines.
- Cause: where a MIM bus drops from metal 4 to its metal-2 spine, the metal 3 between via3 and
  via2 was only the two vias' enclosures.
- Fix: a 0.8 um by 0.6 um metal-3 pad at each such stack.

### A MIM bus's via stack on another net's track
- Symptom: the script's own check stopped the first full build: VOUT's bus (C3's bottom
  plate) landed on its spine at the height of a track of VC that runs past that spine.
- Cause: the MIM block was placed at a fixed height, without regard to the rows' tracks.
- Fix: the block sits at the lowest height, in steps of 0.1 um, where no bus's via stack
  touches another net's track; the check stays in the script.

### The soft-start changed under the layout
- Symptom: `signoff extract` refused the layout: XMPD, XMPO, XMPTA, XMPLA, XMPTB, XMPLB were
  W=2 L=16 units in the schematic and W=1 L=8 in the layout.
- Cause: spice/aw_ss.spice (design review D2 version) enlarged its PMOS units while the
  layout was being drawn.
- Fix: the unit size is set once in the script (`SUW`, `SUL`); the stack was redrawn and the
  match rerun.

## Block benches, crossings and mismatch

### The ramp's slope and BLANK moved with VIN
- Symptom: `ramp.sp` at ss_cold gave BLANK 132 ns and a slope of 1.139 V/us at 2.7 V, but
  106 ns and 1.425 V/us at 5.0 V (ff_hot: 89 ns at 5.0 V, 101 ns at 2.7 V). The highest duty
  (`dtdrv.sp`) was 90.6 % at ff_hot and 90.8 % at ff_cold, over the 90 % duty limit.
- Cause: the ramp and timing currents were plain L = 2 um PMOS mirrors; their Vsd follows VIN
  (up to 4.3 V at 5.0 V against the diode's 1 V), and channel-length modulation added up to a
  quarter to the current.
- Fix: a cascode on the ramp source (gate 0.3 V below the diode's, from 30 kohm under the diode)
  and, for the timing source, the switch itself made the cascode (its gate goes to that bias,
  not to 0 V, while BLANK is high). Slope and BLANK then move under 1 % from 2.7 to 5.0 V.
  The timing capacitor went from 0.91 to 0.83 pF and the ramp capacitor from 4.0 to 3.7 pF:
  BLANK 101 to 131 ns, highest duty 85.7 to 89.5 % over the five corners (before the next fix).

### One mismatch sample went over the 90 % duty limit
- Symptom: `dtdrv.sp` at ff_cold, 28 fixed-seed samples: highest duty 89.51 % mean, sigma
  0.33 %, one sample at 90.11 %; BLANK sigma 3.3 ns (3.3 %).
- Cause: the one-shot's comparator had a W 2 / L 1 PMOS pair and W 1 / L 1 NMOS mirror; their
  offset against the 0.6 V threshold was a large share of BLANK's spread.
- Fix: pair W 4 / L 2, mirror W 2 / L 2 (four times the area). The larger comparator is about
  5 ns slower; with the timing capacitor at 0.83 pF, BLANK is 106 ns at ff_cold and the
  highest duty 89.1 % there (85.1 % at ss_hot). A first try with 0.87 pF as well gave
  84.5 % at ss_hot for 88.6 % at ff_cold: more margin to the limit than needed, taken from the
  duty headroom at ss_hot.

### A cascode with a switch below it shortened BLANK
- Symptom: with a separate cascode between the timing mirror and its switch, BLANK fell to
  73 ns at ff_hot, 5.0 V (from 89 ns), while it held at 2.7 V.
- Cause: with the switch off, the node between cascode and switch rose to VIN; at each BLANK
  start its charge (the wide cascode's junction and gate) went into the 0.9 pF timing cap, a
  step that grew with VIN.
- Fix: no separate cascode; the switch's gate swings between VIN and the cascode bias, so the
  switch is the cascode and nothing is left charged to VIN.

### IBIAS floated to the bias source's compliance in shutdown (design review D4)
- Symptom: `bias.sp`: the IBIAS pin at 4.14 V (tt) and 5.41 V (ff_hot) with BEN low; with
  1 pF on the pin (a pad and its ESD diodes) every bias output rose to 9.4 times (tt) and 16.9
  times (ff_hot) its settled value as BEN rose, for under 0.2 us.
- Cause: BEN low opened the pin's only path, so the source's 10 uA charged the pin up to its
  clamp, and that charge went into the mirror's gate when BEN rose.
- Fix: XPD in aw_bias, an NMOS from the pin to GND on BENB: the pin sits at 14 to 34 mV in
  shutdown, the source's current goes to GND (none from VIN), and the outputs rise without
  overshoot, within 1 % in 0.22 to 0.25 us (0.37 to 0.43 us with the 1 pF pin).
- A first reading of the same case gave a 19 us tail; that was the trapezoidal rule ringing
  (see "bias.sp crawled" below), not the circuit.

### Dead-time bench: the thresholds' DC sweep did not finish at ss_cold
- Symptom: `dtdrv.sp` at ss_cold had not finished after 10 minutes.
- Cause: the replica switches' thresholds were found by a DC sweep, and every one of its 1000
  points solved the whole switching circuit again, with gmin stepping at ss_cold. A servo on
  the replicas' gates (a B source) then stopped the transient at 3.4 ns (timestep too small).
- Fix: diode-connected replicas at 100 nA * W/L, read at the transient's operating point:
  35 to 60 s a run at every corner.

### The stand-in driver overstated the dead time
- Symptom: `dt.sp` (inverter chains of about 10 ns into 40 pF) gave 11.5 / 10.9 ns at tt and
  6.1 / 5.8 ns at ff_hot; with the real aw_drv (`dtdrv.sp`) they are 6.6 / 7.1 ns at tt,
  4.7 / 5.0 ns at ff_hot and 3.3 / 3.2 ns at ff_cold, under the 5 ns target.
- Cause: aw_drv's chains turn the gates in about 1 ns, not 10; the dead time is aw_dt's own
  sensing and logic.
- Fix: none yet in aw_dt (not this block group's); never below zero, no overlap of the gates
  (`dtdrv.sp`, 30 mismatch samples, doc/mismatch.md). Kept open for aw_dt.

### Block decks lost aw_ea when the core became one drawn cell
- Symptom: `ea_ac`, `ea_follow`, `ea_preset`, `ea_offset` stopped with "unknown subckt aw_ea".
- Cause: signoff/aarwake.toml now lists aw_core in place of aw_ea, aw_comp and aw_ss, and a
  deck only gets the listed cells.
- Fix: the EA decks include spice/aw_ea.spice themselves; decks of the core include aw_core,
  which signoff replaces by its extraction.

### bias.sp crawled at ff, 85 C, 2.7 V
- Symptom: `bias.sp` had not finished after 5 minutes at ff_hot with VIN at 2.7 V (a crossing);
  its first microsecond alone took 40 s, against 5 s for the whole run at tt.
- Cause: the trapezoidal rule rang on the pins that XPD holds near GND in shutdown (an ideal
  current source into an NMOS in triode), and the time step collapsed.
- Fix: `.options method=gear` in that deck: 0.5 s for the same microsecond.

### drv_sw stopped at ff_cold
- Symptom: `drv_sw.sp` at ff_cold: "timestep too small" at 9.4 us, at GP.
- Cause: the trapezoidal rule rang on GP's edge with the switch node.
- Fix: `.options method=gear` in that deck; the tt figures are unchanged.

### The VALLEY buffer's first transient started from the AC's operating point
- Symptom: `ramp_load.sp`'s first run measured the VC preset from a C1 already charged.
- Cause: a source with both a dc value and a PWL starts the transient from its dc value, and
  the dc values were those of the AC test (BEN high).
- Fix: dc values are the shutdown state, the transient runs first, and the AC tests follow
  with `alter`.

## Loop reading and integration

### The loop reading at ff_hot, 2.7 V disagreed with an averaged prediction (design review D6)
- Symptom: `loop` read 67.8 deg where an averaged prediction made apart gave 55.6 deg.
- Cause: not a bench fault. `benches/loop_split.sp` reads, in the same switching run, the
  compensator VC/VOUT (within 0.2 dB and 2 deg of the ideal network) and the modulator with
  the power stage VOUTF/VC, which leads the averaged modulator by 4 to 17 deg at 40 to
  100 kHz: VC carries 189 mV of ripple (the output ripple through the network's
  high-frequency gain), a current-mode-like feedback that an averaged voltage-mode model
  lacks. The reading itself spreads by about 4 deg with tone amplitude and window (tones on
  multiples of 20 kHz share intermodulation bins).
- Fix: none to the design; the answer stands in doc/loop_reading.md. The bench's tones are
  not moved off harmonic relations yet.

### fc_2v7, attempt 1: the crossover at 2.7 V sits above the specified 55 kHz
- Symptom: `loop` at tt reads 66.7 kHz at 2.7 V (first cut: 63.6 kHz) and 92.9 kHz at 5.0 V
  (first cut), against "near 55 kHz" and "near 100 kHz".
- Cause: with a -1 slope fc would go as VIN (ratio 1.85); the measured ratio is 1.46. The VC
  ripple that leads the modulator (above) also lowers its gain, more at 5.0 V where the
  inductor ripple is twice as large, so one network cannot put both ends on the specified
  figures: lowering R2 by 14 % would bring 2.7 V to about 57 kHz and 5.0 V to about 80 kHz.
- Fix: none yet; the network is drawn. Listed as fc_2v7 with its best figure.
- Since: the zeros' move to 20 kHz (04a165c, made for line_settle, not for this item) and
  aw_dt's timed delay (484ed72) put tt at 66.6 kHz (2.7 V) and 92.4 kHz (5.0 V) in the
  local CI of a8fcb7d, a ratio of 1.39; the same reasoning holds.

### The loop bench's tones shared bins (design review E5)
- Symptom: the ten tones on multiples of 20 kHz, read over 50 us, gave margins that moved by
  up to 8 deg between two CIs with only aw_dt changed (tt, 5.0 V: 71.47 and 78.52 deg), and
  nothing between the 20 and 40 kHz tones, where the filter resonates.
- Cause: the sum and difference of two multiples of 20 kHz is a third one, so the
  modulator's intermodulation of one pair fell on another tone's bin, and the window held
  one period of the lowest tone.
- Fix: thirteen tones on odd multiples of 10 kHz (10 to 210 kHz, 290 and 410 kHz) over a
  100 us window after 40 us. Every second-order product and every switching sideband
  1 MHz - f then lands on an even multiple, between the tones. At tt, 2.7 V (run folders
  build/me/r/x_lp1_tt_27 and x_lp2_tt_27 of this machine, `signoff sim` with the new deck
  at each tolerance): fc 66.5 kHz and 71.9 deg at reltol 1e-3 with a 5 ns ceiling, the
  tones above crossover within 0.3 dB and 2 deg of the averaged loop model. Reading the
  same run from 20 or 30 us instead of 40 us moved the margin by 2.0 and 0.2 deg, so 40 us
  of settling stays. The 10 kHz tone, one period in the window and a fifth of it on VOUT,
  read 9.5 dB and -45 deg against the model's 14.8 dB and -58 deg; it is not used.
- Tolerance: one run at 1e-3 and 5 ns took 756 s with eight simulations on the machine
  (over the 12 minutes a run may take). At ff_cold, 2.7 V, the least margin of the CI:
  1e-3 and 5 ns 54.3 kHz and 55.19 deg in 678 s, 2e-3 and 20 ns 52.6 kHz and 52.78 deg in
  334 s (run folders x_lp1_ff_cold_fc27, x_lp2_ff_cold_fc27); at tt, 2.7 V 67.0 kHz and
  70.24 deg in 312 s. At 3e-3 the tones above crossover scattered by 2 dB (tt, 2.7 V:
  -6.1, -5.8, -8.2, -7.8 dB at 110 to 170 kHz) and fc read 79.7 kHz; trapezoidal
  integration at 1e-3 read 68.4 kHz and 72.4 deg in 354 s. The bench runs at 2e-3 with a
  20 ns ceiling: within 2.4 deg of 1e-3, reading lower. The new tones read 3.6 deg under
  the old ones' 58.77 deg at ff_cold, 2.7 V.
- At 5.0 V (run folders build/me/r/loop50, x_lp1b/x_lp1c/x_lp2b_ss_hot_sh50): tt 92.7 kHz
  and 79.24 deg; ss_hot 112.1 kHz and 90.94 deg at 2e-3 and 20 ns, against 110.4 kHz and
  87.15 deg at 1e-3 and 5 ns, 113.6 kHz and 83.51 deg at 1e-3 and 20 ns, 106.3 kHz and
  83.29 deg at 2e-3 and 5 ns. Every setting gives the same uneven phase at ss_hot, 5.0 V
  (-111, -93 to -96 and -97 deg at 90, 110 and 130 kHz), so that shape is the circuit's,
  not the solver's: a third-order product of odd multiples of 10 kHz is again an odd
  multiple (2 x 50 + 10 = 110 kHz), and the modulator is least linear at 5.0 V where VC's
  ripple is largest. The margin's reading moves by up to 4 deg with where the crossover
  falls among such tones; every reading is far above 45 deg. The gain margin was read at
  the 10 kHz tone at tt, 5.0 V (-264.8 deg there): loop_post.py now looks for -180 deg past
  crossover only.

### The switch node's edges fall inside one time step
- Symptom: `vout` at tt (reltol 3e-3, 20 ns ceiling, run folder build/me/r/x_eg20_tt):
  after the first microseconds SW crosses VIN/2 in a single 20 ns step at every edge, with
  no time point on the edge; GN falls, GP falls and SW rises from 0.012 to 3.607 V within
  one step, so the dead time and the body diode's conduction are not resolved. The
  trapezoidal rule at the same settings (x_et20_tt) crossed in one step too and then rang
  from step to step (SW 3.605, 3.619, 3.604 V).
- Cause: the comparator's and the drivers' edges are internal, so no breakpoint falls on
  them, and at trtol 7 with these tolerances the truncation error of one long step across
  the edge is accepted: Newton lands on the state after the edge.
- Consequence: the averages that the rows read (VOUT, the duty through the loop) hold,
  since the loop closes around the quantised duty, but each edge's timing is rounded to the
  step grid. That rounding is the noise floor of the loop bench's tones (2e-3 against 1e-3
  above). The efficiency bench runs at the same settings, so its dead-time losses are
  likely not resolved either (not checked apart; its 95.58 % agrees with the model's,
  which carries them as a term).
- Fix: none yet; resolving every edge would take a step ceiling near 1 ns, about ten
  times the sign-off's time. The dead-time rows are read by `dtdrv` with a 0.5 ns ceiling.

### vout from a preset that follows the MIM corner (not kept)
- Tried: running.spice's VC preset scaled by the ramp's slope at the kit's MIM corner
  (1.333 V/us x 2 fF/um2 / sw_cap_mim_ca, 94 mV lower at cap high), and `vout` cut from
  120 to 80 us, read over 60 to 80 us.
- Seen: without mismatch at ss_cold, 2.7 V both presets met within 0.1 mV by 70 to 80 us
  (1804.7 and 1804.8 mV; run folders build/me/r/x_vo_ss_cold_sc, x_vc_ss_cold_sc), and the
  first excursion fell from +53 to +21 mV. With mismatch at ss_hot (samples 1 and 2, the
  same draws in both decks: an identical deck with the old preset repeated the old figures
  to 0.1 mV, x_vo2_ss_hot_sh1) the two starts did not meet within 120 us: sample 1 read
  1790.3 mV at 110 to 120 us from the old preset (the CI's 0.57 %) and 1803.6 mV from the
  new one, with VC 30 mV apart at 80 us; sample 2 1795.0 against 1801.3 mV. The 80 us deck
  read 0.12 to 0.32 % at ss_hot against the CI's 0.57 %.
- Cause: not found. Some state of the mismatched converter at ss_hot outlasts 120 us, so
  the figure depends on where the run starts; the loop's slow pole (13 to 19 us) does not
  explain it.
- Not kept: the two figures differ by more than the bench's 0.1 % resolution, so the
  shorter deck is not equivalent. `vout` keeps its 120 us and the formula preset; the open
  state is noted under `line_settle` and E6.
### The loop's slow closed-loop tail (design review E6)
- Symptom: on the 2.7 to 5.0 V ramp of `line` (20 us, 100 mA) VOUT rose 110.4 mV at tt and
  101.7 mV at ss_hot, came within 5 mV of its settled value 70.6 us after the ramp's start at
  tt and not before the run's end at ss_hot, with a tail of 12.7 and 18.4 us (run folders
  build/runs/line_old_tt and line_old_ss_hot, 226cb30 with line_post.py of 1641527). `wake` at
  ss_hot, 200 mA still moved 6.6 mV in its last 10 us, tail 16.4 us (build/runs/wake_old_ssh_200).
- Cause: on the root locus the segment from the integrator's pole to the lower type III zero
  holds one closed-loop pole, so the tail is slower than that zero. The zeros sat at 20 kHz
  and fall to 15.9 kHz at the slow corner (res_high_po and MIM both high, x0.79), and with
  9 to 26 dB of loop gain at 20 kHz the pole stayed near half of it: loop_design.py puts it at
  8.5 kHz (18.7 us) at ss, 10.4 kHz at tt, 2.7 V.
- Attempt 1 (drawn on a branch, not kept yet): both zeros above the filter's 23 kHz, R2C1 27.4 kHz and
  (R1+R3)C3 25.6 kHz (C1 nine units to four, C3 nine to seven), R2 six units to ten so that
  the crossover rises with them (126 kHz asymptotic at 5.0 V, tt), R3 and C2 resized to hold
  both poles at 1.6 MHz. loop_design.py: tail 12.5 us at ss (18.8), 10.2 us at tt, 2.7 V,
  worst PM 44.3 deg at ff_hot, 2.7 V (52.4). Transistors, extracted core, `signoff sim`
  (run folders build/runs/*_new_*, old figures from the CI of a8fcb7d or *_old_*):

  | bench, point | before | after |
  |---|---|---|
  | line tt: peak, within 5 mV, tail | 110.4 mV, 70.6 us, 12.7 us | 62.5 mV, 51.5 us, 8.9 us |
  | line ss_hot: peak, within 5 mV, tail | 101.7 mV, over 80 us, 18.4 us | 59.0 mV, 62.2 us, 12.3 us |
  | line regulation tt, ss_hot | 6.47, 6.96 mV | 2.14, 0.89 mV |
  | wake ss_hot 200 mA: tail, settled | 16.4 us, 128.0 us | 10.4 us, 120.1 us |
  | wake ff_cold 2.7 V 10 mA: tail, settled | 9.3 us, 92.3 us | 7.7 us, 88.2 us |
  | loop tt 2.7 V, 5.0 V | 74.1, 78.5 deg | 66.0, 68.9 deg |
  | loop ff_cold 2.7 V, 5.0 V | 58.8, 68.7 deg | 49.9, 62.2 deg |
  | loop ff_hot 2.7 V | 63.9 deg | 58.1 deg |
  | loop ss_hot 2.7 V | 80.3 deg | 69.9 deg |
  | crossover tt 2.7 V, 5.0 V | 66.6, 92.4 kHz | 88.6, 113.5 kHz |
  | step ff_hot, ss_hot undershoot | 36.7, 33.7 mV | 36.4, 20.7 mV |
  | step ff_hot recovery | 3.87 us | 0 |

  The zeros' corner spread is the limit: the ff corners lose the phase that ss gains in
  tail (ff_cold, 2.7 V at 49.9 deg is under the 51 deg design target, over the 45 deg row),
  and the crossover at 2.7 V moves further from the specified 55 kHz (fc_2v7). The EA's lag
  at the same frequency is 0.4 to 0.6 deg less (R2 heavier), but twice the new crossover is
  higher: `core_r2` at ss_hot, 2.7 V reads 7.67 deg at 200 kHz (8.21 before), with 2 fc now
  234 kHz.
- Attempt 2 (loop_design.py only): plain type III sets, zeros 20 to 40 kHz apart or together,
  the 5.0 V asymptotic crossover 97 to 190 kHz, three loads, five corners. A tail of 10 us
  at every corner needs a crossover of 85 to 265 kHz (zeros 30 and 30 kHz, 190 kHz at 5.0 V)
  with a model PM of 46 deg; the model reads 4 to 10 deg under the transistors, but a
  crossover near a quarter of the switching frequency at ss, 5.0 V and the EA's lag at twice
  it (R2_corners) rule it out. Not drawn.
- Attempt 3 (model only): the zero pair made complex. With an ideal amplifier a pair at
  23 kHz with damping 0.8 and a 125 kHz crossover gives 9.8 us and 54.8 deg at every corner.
  Made as a bridged-T in the input branch (R1 bridged by two equal MIMs with a resistor of
  0.64 R1 from their middle to GND, the T's own pole cancelled by R2C1), loop_design.py's
  network with the EA gives 14.0 us at ss, and a load step computed from it still shows that
  mode (21 us from 20 to 60 us after the step at ss_hot): the cancelled pole stays in the
  response. Not drawn.
- Left open: 12.3 us at ss_hot (line) against 10 us, 10.4 us on the wake there. The zeros
  move x0.79 to x1.33 with the corners while the crossover goes as res x cap^2 and VIN, so a
  tail under 10 us at ss costs the margin at ff. An input feedforward of the ramp would cut the crossover's VIN
  spread.
- Why attempt 1 is not in the sign-off yet: its ff_cold, 2.7 V margin of 49.9 deg was read
  with the old tones at reltol 1e-3. The bench's new tones read 3.6 deg lower at that
  point and its 2e-3 another 2.4 deg lower (E5 entry above), which puts the row at about
  44 deg against 45. The network stays as drawn until a placement keeps ff_cold's margin
  on the new bench; `line_settle` and `prot_settle` stay listed.

### A whole sign-off run beside design runs did not end in time
- Symptom: a `bash .ci/run` on a clean clone, started while six design simulations shared
  the 8 cores, had printed only `step` and four `loop` runs after 45 minutes.
- Cause: the run now holds about 300 core-minutes (five corners, eight `restart` runs of 7 to
  12 minutes, 90 `dtdrv` mismatch samples); with twelve to eighteen simulations on 8 cores
  each took two to three times its time alone, and the benches' 10-minute time-outs would
  have failed `wake` and `vout` runs.
- Fix: the switching benches' time-outs are 20 minutes (nothing simulated changed); the
  whole run is to be made on an idle machine. The run was stopped, its figures kept.

## Wake-up handover

Figures from `signoff sim` on the schematic blocks with the drawn core's extraction, unless a
block bench is named.

### The SSDONE threshold followed the resistor corner and loaded VREF (design review D2, D3)
- Symptom (first cut): SSDONE at VREF + 94 mV mean, sigma 8.2 mV, 77 to 108 mV (20 samples,
  ff_hot), where aw_ea reaches FB = VREF - 12 mV only at SS = VREF + 93 mV; 0.25 uA out of VREF.
- Cause: the offset was a current through 400 k of res_high_po on top of VREF, not a ratio,
  and its current came out of VREF.
- Fix: VTH = 1.25 VREF from amplifier A1 with equal res_high_po units (one over four), VREF on
  a gate only; comparator A2 between SS and VTH. SSDONE at SS = VREF + 168.3 mV, sigma 1.95 mV
  (tt, 30 fixed-seed samples), + 170.8 mV, sigma 1.96 (ff_hot), + 168.4 mV, sigma 1.98
  (ff_cold); VREF's current under 1 pA; A1's phase margin 64.7 to 74.1 deg over the five
  corners (`benches/blocks/ss_threshold.sp`, `benches/blocks/ss_loop.py`).

### SSDONE pulsed high when BEN rose (first draft of the new aw_ss)
- Symptom: SSDONE at VIN for about 1 us right after BEN, SS at 0 V (scratch transient, tt).
- Cause: A2's gain stage came out of power-down while VTH was still rising from 0 V.
- Fix: A2's output held off while SWEN is low (y to VIN, x2 to GND); SSDONE now stays under
  40 uV until the trip.

### The restart stopped ngspice at MN's turn-off (case C1)
- Symptom: `restart` at tt, 5.0 V: "timestep too small", node cinx, at 108.607 us, 1.45 us
  after SSDONE, I(L) at -0.53 A.
- Cause: MN turned off with 0.53 A flowing back into SW: SW rose 4.4 V in 0.15 ns (about 18 pF
  of junctions) onto MP's body diode, to VIN + 1.2 V, with GP coupled 0.58 V above VIN; Newton
  failed right there. The same turn-off in a deck of aw_drv alone (-0.55 A, the bench's VIN
  network) runs through, SW peaking at 6.49 V.
- Fix: no driver edge or tolerance changed: the 0.5 A reverse current is the fault (below).
  In forced PWM at no load MN turns off at about -0.12 A, which every steady-state bench runs.

### Case C1, attempt 2: a window after SSDONE cannot meet the dip row (analysis)
- Into a charged, unloaded output the converter does not switch before SSDONE (VC 0.665 V,
  under the 0.7 V valley). Forced PWM needs VC = 0.7 V + 1.333 V/us x VOUT/VIN: 0.48 V more
  at 5.0 V, 0.89 V more at 2.7 V.
- aw_comp's integrator is 1/(R1 C1) = 1/(480 k x 23.6 pF) = 8.8e4 /s, so VOUT's error must
  integrate to 5.5 us V (5.0 V) or 10 us V (2.7 V): 150 us and 280 us of handover inside the
  36 mV dip, against the 20 to 30 us proposed. The derivative term (about 8 us x dVOUT/dt)
  lends VC only while VOUT is falling. A VC preset would need aw_ea and the duty VOUT/VIN to
  within a few %, against the ramp's +-11.5 % (MIM).
- The same step, smaller, is design review D5: at 200 mA MN's enable at SSDONE replaces the
  body diode's 0.7 V drop (duty about 0.1 less). With the D2 threshold, later than the first
  cut's, `wake` at ff_cold, 200 mA gave 4.06 % overshoot (3.26 % before) and PG 7.8 us
  before VOUT stayed within 2 %.

### Case C1, fix: pre-bias mode in aw_drv
- MN stays off after a start until an N window in which SW never rose (continuous
  conduction on MN's body diode); aw_dt's N request no longer waits for SSDONE, and SSDONE
  only gates PG. A start into a charged, light output runs in discontinuous conduction and
  cannot sink; a start from 0 V reaches continuous conduction within the first microseconds
  of the ramp, so MN is on long before the ramp ends.
- `wake` at ff_cold, 200 mA: overshoot 0.114 % (from 4.06 %), PG 11.6 us after VOUT stays
  within 2 %.

### The pre-bias latch shared a node with the GP chain
- Symptom: in the first restart run with the mode, PBM fell during every P pulse and rose
  again.
- Cause: the latch's NAND stack node was named p1, the GP chain's first node.
- Fix: the mode's internal stack nodes renamed pk1 to pk8.

### A slow RC edge fed two gates: a false end-of-window pulse enabled MN
- Symptom: `restart` at tt, 5.0 V, 158 us: MN enabled at 132.6 us in discontinuous conduction,
  I(L) -1.76 A, dip 55 mV, then ngspice stopped.
- Cause: the 30 ns delay DND, a 100 k / 0.3 pF edge, drove both the end-of-window NAND3 and
  the reset of the window's flag F; with 20 to 35 ns P pulses it fell slowly through both
  thresholds, so F was reset while the NAND3 still saw DND high (a stimulus deck with gaps
  of 10 to 150 ns and a ringing SW reproduced it at 34 ns gaps, tt).
- Fix: the RC edge squared by three inverters; F reset by DNR, two slow inverters after DND.
  The stimulus deck then kept the mode at all five corners; three windows of continuous
  conduction still clear it.

### A large simulator step flipped the window flag
- Symptom: after that fix, `restart` at tt, 5.0 V still enabled MN at 131.6 us; the same deck
  stopped at 132.5 us (a smaller time-step limit) did not.
- Cause: the flag's latch held its state on minimum gates and femtofarads; a 5.5 ns step
  across the DND edge let Newton settle on the other state.
- Fix: 0.2 pF MIM on F, FB, PBM and PBMB. Then `restart` at tt kept MN off at 2.7 and 5.0 V.

### The pre-bias latch's operating point
- Symptom: in the steady-state harness (the `vout` deck), PBM's DC solution was high at
  ss_cold and ss_hot, and later at tt: at ss_hot, 10 mA, MN never switched.
- Cause: with switching running and neither input active the latch has two DC solutions.
- Fix: `.ic v(pbm)=0` inside aw_drv: PBM low at the start at all five corners; a start from
  shutdown sets it again through the idle timer right after the operating point.

### The switch node rang through the restart
- Symptom: `restart` at tt, 5.0 V took 14.0 minutes: 1200 and more time points a
  microsecond once the loop pulsed in discontinuous conduction.
- Cause: with MN off the inductor rings with the switch node's 45 pF at about 11 MHz, barely
  damped (Z0 320 ohm, 0.1 ohm of coil).
- Fix: a 320 ohm, 45 pF snubber from SW to GND in aw_drv: 9.3 minutes, same figures; it
  costs 0.6 mW at 3.6 V and 25,000 um2 of MIM over the switches.

### The wake's final value was not final at the slow corners
- Symptom: `wake` at ss_hot, 200 mA, with the pre-bias mode: vout_final_v 1.7563 V at 140 us
  with VOUT still rising 2 mV/us; settle_us 120.8 us was read against that value, and PG rose
  with VOUT 2.5 % under 1.8 V. Run on to 160 us, the mean of the last 10 us was still 1.7821 V,
  rising 1 mV/us, while FB sat 0.2 mV under VREF (3 FB = 1.7994 V).
- Cause: the loop's slowest closed-loop pole (the type III zeros sit below crossover) leaves
  a tail of tau 15 to 21 us; the first cut hid it behind the bump of MN's enable at SSDONE,
  which pushed VOUT into the band early at the slow corners (and over 3 % at ff_cold).
- Fix (bench): `wake` runs to 160 us, and the final value is the asymptote of an exponential
  fitted to the period-averaged VOUT over the last 30 us (1.7974 V at ss_hot, 200 mA; within
  0.25 % of 3 FB in the four runs checked), with the mean kept as vout_end_v and final_drift_mv.
  The wake then reads 136.0 us at ss_hot, 200 mA (limit 150 us, plan 125 us).

### PG before VOUT settles at ss_hot (design review R6), still open
- Symptom: with the pre-bias mode PG rises 9 us after SSDONE as before, but VOUT reaches the
  2 % band later: PG 5.5 us early at ss_hot, 200 mA; 0.3 us after at ss_hot, 10 mA; 1.4 to
  1.5 us after at ss_cold, 200 mA and tt.
- Cause: the slow tail above; SSDONE (VREF + 168 mV) comes 15 us before VOUT is in band at
  ss_hot against 9 us of PG count.
- Next: N_PG 8 to 20 in rtl/aw_seq.sv puts PG 12 us later (PG does not feed back into the
  analog circuit, so the figures move by exactly 12 us): 6.5 us after settling at ss_hot,
  200 mA, and 12 to 24 us after elsewhere. Not run; the sequencer is not this block group's.

### Wake and restart runs outgrew their time budget
- Symptom: `wake` took 10.2 to 14.1 minutes a run (160 us, 119,000 to 139,000 points, two at
  once beside a full CI run), against about 4 to 5; `restart` 7.7 to 11.1 minutes.
- Cause: forced PWM from the first microseconds of the ramp (about 780 points a microsecond
  against 620 on the body diode), the longer wake run, and 120 us of controller clocking
  before the loop takes over in `restart` (540 points a microsecond).
- Fix: not found; `restart` has minutes = 20. The wake bench's minutes (10) needs the same.

## Wake into a charged, loaded output

The trials below ran in a scratch copy of the netlists, with ngspice B sources standing in
for circuits that do not exist, on the schematic core, with the `rewake` deck's sources,
plant and 180 ohm load (RUN at 20 us into 1.78 V), or the `restart` deck's (no load, 1.8 V).
None of them is in the design; they measure what a mend must do.

### RUN raised again into a regulated output at 10 mA
- Symptom: `rewake` on the extracted core (`signoff sim signoff/aarwake.toml rewake` at each
  corner): settled after 209.86 us at tt, 279.91 us at ss_cold, 293.96 us at ss_hot,
  172.92 us at ff_hot and 169.84 us at ff_cold, against 150 us; overshoot 2.09 to 2.58 %.
- Cause, first part: RUN low discharges SS. When RUN returns, aw_ea follows an SS far below
  FB and holds VC at its clamp, so the first pulse comes 75.6 to 101.6 us after RUN, while
  the load takes VOUT 77 to 109 mV down.
- Cause, second part: aw_drv's pre-bias mode keeps MN off. At 10 mA the inductor current
  returns to zero in every period, the continuous-conduction test never passes, and the
  converter stays in discontinuous conduction on MN's body diode. There the power stage
  has one low pole set by the load and the output capacitor; with aw_comp's integrator the
  loop crosses near 3.5 kHz with little margin, and VOUT rings at 3 to 4 kHz for hundreds of
  microseconds (at ss_cold and ss_hot still 3.6 and 2.7 mV per 10 us at 460 us).
- Why the loop cannot catch up by itself: VC is held by C1's charge (VC - FB, with no current
  in R2). Moving VC by dVC takes C1 dVC through R1, so VOUT's error must integrate to
  R1 C1 dVC, with R1 C1 = 480 k x 16.4 pF = 7.9 us at tt. From the valley (zero duty) to
  forced PWM's duty, 0.7 V + 1.333 V/us x VOUT / VIN, dVC is 0.48 V at 5.0 V and 0.89 V at
  2.7 V: 3.8 to 7.0 us V, which at the 36 mV of a 2 % band takes 105 to 195 us. A wake from
  0 V spends it inside its 80 us ramp; a restart into a charged output has no ramp to hide
  it in. The same integral limited the first attempts at design review C1 (above).

### Rewake, trial 1: SS preset to FB
- Trial: while SWEN is low, a follower holds SS at FB (aw_ss's discharge switch taken out);
  the pre-bias mode as it is.
- Result (run to 400 us after RUN): tt 93.8 us, overshoot 1.38 %; ss_hot 230.0 us,
  2.02 %; ss_cold 232.0 us, 2.08 %. The first pulse comes 31 to 39 us after RUN instead of
  90 to 102, but VC still climbs from the clamp at the integrator's rate: at ss_hot VOUT
  sits 50 to 80 mV low for 100 us with FB at VREF, then rings through the band.
- Also seen: with SS equal to FB and FB near VREF, aw_ea's soft minimum of SS and VREF
  (both on one side of its pair, design review R4) balances about 27 mV under FB, so the EA
  first pulls VC down to its clamp. A preset must put SS where the EA itself is balanced,
  exp(-FB/nUt) = exp(-SS/nUt) + exp(-VREF/nUt): SS = FB + 76 mV with FB 6 mV under VREF,
  and no finite SS with FB at or over VREF.

### Rewake, trial 2: VC preset to forced PWM's duty
- Trial: SS preset to the EA's balance (the relation above, nUt 39 mV), VC preset to 0.7 V +
  1.05 x 1.333 V/us x 3 FB / VIN by an ideal source, C1's far plate n1 held at FB, all while
  SWEN is low; MN enabled from the first pulse (pre-bias mode off).
- Result: `rewake` at tt and ss_hot: VOUT never leaves the 2 % band (lowest 1.7708 and
  1.7713 V), overshoot 0.23 and 0.10 %, lowest I(L) -0.105 and -0.066 A. The restart into
  1.8 V with no load at tt: 5.0 V, a 2.8 mV dip and -0.133 A; 2.7 V, a 47 mV dip and
  -0.151 A, where the formula's duty is furthest from the real one.
- The same preset with SS at FB instead of the EA's balance: VOUT down to 1.704 V (tt) and
  1.664 V (ss_hot), I(L) -0.37 to -0.40 A, all from the soft minimum. VC at the valley with
  MN enabled from the first pulse: I(L) -1.02 A, VOUT down to 1.335 V (tt), which is design
  review C1's fault.
- So a mend needs all four: SS preset to the EA's balance (a copy of its input pair driving
  SS), VC preset to forced PWM's duty within about 0.1 V, C1 preset with n1 at FB (a
  follower: holding n1 at VALLEY instead put 0.2 uA through R2 into FB and moved FB by 30
  to 45 mV), and MN enabled from the first pulse.

### Rewake, trial 3: a duty search in the pre-bias mode
- Trial: the pre-bias mode kept; from SWEN until the mode clears, VC pushed up at 0.2 V/us
  by a clamp, SS held at the EA's balance and n1 at FB, so that the mode's own
  continuous-conduction test finds forced PWM's duty on the inductor.
- Result: `rewake` 35.5 us and 4.88 % at tt, 34.5 us and 2.99 % at ss_hot, 26.3 us and
  3.95 % at ff_cold; the restart into 1.8 V with no load at tt overshot 1.59 % (2.7 V) and
  4.86 % (5.0 V). The search charges the output in discontinuous conduction and overruns
  the test's latency of about a period, so VC is 0.1 to 0.3 V high at the handover, and
  with FB then over VREF the EA cannot be balanced and drops VC by 0.5 V.
- Not kept: the search trades overshoot against the test's latency at every corner.

### Rewake, the mend: aw_pre
- Fix: a new schematic block aw_pre acts between BEN and SWEN. A copy of aw_ea's input pair
  drives SS to aw_ea's own balance; a follower holds N1 (C1's far plate, now a core port
  with FB and VP) at FB; a duty servo integrates PWM and not BLANK through a 2:1 divider
  against FB and drives VC through aw_ea's preset switches from VP; and BGOOD waits for the
  servo near lock, so the sequencer's count starts then. aw_drv's pre-bias mode is gone:
  MN switches from the first pulse.
- Result, local CI of 571f6ba (extracted core): `rewake` 27.93 us at tt, 24.22 at ss_cold,
  25.71 at ss_hot, 13.78 at ff_hot, 12.71 at ff_cold, overshoot 0.109 to 0.858 %; before it
  169.84 to 293.96 us. `restart` -0.077 to -0.184 A, dips 2.80 to 21.86 mV; `runtoggle`
  60.89 to 107.12 us; `wake` 81.91 to 118.18 us (128.98 before).

### aw_pre's tracker held against aw_prot's discharge
- Symptom: in the first transistor run with aw_pre (restart, tt, 2.7 V) SS stayed at 18 mV
  and VC could not follow the servo.
- Cause: aw_prot discharges SS while bias good is low, and BGOOD now waits for aw_pre.
- Fix: aw_prot takes BGOODI, aw_bias's bias good without aw_pre's ready term.

### SS started 0.11 V up from a discharged output
- Symptom: `wake` at tt read 96 us against 110 us, SS already at 0.11 V at SWEN.
- Cause: with FB at 0 V the tracker's W4 L2 NMOS mirror output could not pull SS below
  its own saturation voltage, so the soft-start began 0.33 V up at VOUT (an inrush).
- Fix: the tracker's and the follower's mirrors W 40 and W 20 (floor about 46 mV, the model
  bench's pre_floor.sp). `wake` at tt: 102.93 and 102.10 us.

### iq switched for 50 us with VOUT held at 1.9 V
- Symptom: `iq` read 720 uA, with SW toggling through the old window of 20 to 40 us.
- Cause: aw_pre presets VC for the 1.9 V that the bench holds, and the loop winds VC below
  the valley at its integrator's rate, about 12 mV/us, so switching stops near 70 us.
- Fix: `iq` reads 80 to 100 us: 179.9 uA at tt.

### The preset switches went off at VC 1.5 V, 2.7 V, -40 C
- Symptom: `rewake` at ss_cold overshot 2.84 %; VC sat 0.1 V over the duty the loop then
  settled to, with VP below it.
- Cause: aw_ea's two NMOS preset switches had about 1.2 V of gate drive less a body-raised
  threshold near 1.1 V, so aw_ea's own current set VC, not VP.
- Fix: a PMOS beside each (W 4, gates BENB and SWEN), drawn in the EA's PMOS row 1;
  `rewake` at ss_cold 1.004 %.

### The ready term chattered with the servo's ripple at 5.0 V
- Symptom: `rewake` at ff_cold settled after 137.95 us: SWEN rose and fell 1 us later.
- Cause: xb's ripple (tens of mV at 5.0 V) crossed the ready comparator's threshold, and
  the sequencer sampled a low bias_ok at the edge where it raised sw_en, then dropped it.
- Fix: ready is a flag on 1 pF, set once during PRE and cleared with BEN, with a weak
  keeper in the manner of aw_drv's old mode flags; the model's ready is a flag as well.

### The ready flag shared a node with the servo's filter
- Symptom: `restart` at ff_cold: no pulse at 2.7 V; -0.85 A and a 364 mV dip at 5.0 V.
- Cause: the flag's node was named rf, the second pole's middle node, so setting the flag
  drove the filter to VIN and the servo's VP to 0 V.
- Fix: the flag's nodes renamed rdf and rdfb; `restart` at ff_cold: -0.088 and -0.184 A,
  dips 11.2 and 21.9 mV.

### aw_pre's ready chattered at lock in the block bench
- Symptom: `pre_servo` (held output at 1.8 V, SWEN low): BGOOD rose 108 and 114 times at tt
  and ff_hot once locked, high 66 and 63 % of the last 10 us, and was high for 0.17 to
  0.35 us from 0.32 to 0.43 us after BEN, before IB_PRE's mirrors came up. At ss_cold with
  VOUT at 1.81 V the servo stopped VC at 1.414 V against the 1.46 V it needs, VP past 2 V,
  P's duty 63.5 % against 66.7 %; `pre_loop` at 1.8 V found VP at the rail, VC 37 mV short.
- Cause: ready came straight from the comparator, whose threshold (-18.6 mV at tt, -15.1 mV
  at ss_cold, DC sweep) lies inside xb's 87 to 163 mV of ripple; rs3 was held low while PRE
  was low; aw_ea's NMOS-only preset switches measured 37 kohm at 1.4 V, 355 kohm at 1.5 V
  and 6.6 Mohm at 1.6 V at ss_cold.
- Fix: the ready flag, rs3 held high while PRE is low, and the PMOS beside aw_ea's preset
  switches (above); one BGOOD edge at every corner in `pre_servo`.

### Ready near lock, attempt 1: a low-pass before the ready comparator
- Symptom: the flag sets on the first period whose xb peak passes the threshold, with VC 43
  to 55 mV short of its settled value (`pre_servo`, doc/blocks.md).
- Trial: XRB's gate through 1.6 Mohm (20 units of 80 kohm) with 2.6 pF to GND, 38 kHz, in
  copies of the run folders' netlists outside the repository: ready at 20.7 us (tt) and
  14.2 us (ff_hot) with VC 5.0 and 11.6 mV over settled; VC's highest period mean 5.5 and
  13.4 mV over settled, as the filter loads xb. A first try, 400 kohm and 10 pF, loaded xb
  more and left VC 47 mV over settled at ready.
- Not taken: the rewake, restart and toggle rows hold with the early flag, and the loop
  closes the rest after SWEN; the filter adds a delay to every wake into a charged output.

### The model bench stopped at three corners after aw_pre's flag and PMOS switches
- Symptom: local CI of eecf78e, row model_wake_match: no value at ff_hot and ff_cold
  ("pre.sp: VP does not follow the servo's equations within 5 % (6.5 %)") and at ss_hot
  ("the waveform never settles within the band before its end").
- Cause, ff: the servo's equations had P's two poles and an ideal integrator. VP keeps its
  P-low ramp for about 0.2 us after P starts (the op-amp's lag), up to 10.7 mV off the fit
  over 0.16 V of VP's travel; the misfit was 3.2 % at tt and 1.6 to 2.3 % at ss.
- Cause, ss_hot: the model bench took the transistors' final value from a free tail fit over
  the last 30 us, not as wake_post.py takes it; VOUT still rose 10 mV over the last 20 us and
  the asymptote landed past the band's reach.
- Fix: a third pole, the op-amp's lag (0.2 to 0.36 us fitted), in the fit and the model;
  ready is read on that chain's end (v_ready 33 to 130 mV); both wake figures use
  aw_wave.wake_final, wake_post.py's own, with FB and SSDONE saved. `signoff sim model` at
  each corner: model_wake_match 0.98 % (tt) to 3.28 % (ss_cold); the three-pole fit on the
  CI's own pre.sp waveforms misses VP by 0.9 % (ss_cold) to 3.3 % (ff_cold).

## Measurement code

### The loop reading's detrend took part of each tone with it
- Symptom: the first known-answer case of tests/test_measure.py (|T| = 70 kHz/f, phase
  -120 deg at every tone, tones of equal 1 mV) read fc 94.5 kHz and 40.6 deg of margin against
  70 kHz and 60 deg. With the bench's own amplitudes (6 mV at 20 kHz to 0.6 mV at 560 kHz,
  T/(1+T) and -1/(1+T) on the two sides) the same script read -124 deg at 60 and 80 kHz against
  -120 deg, and 16.7 dB against 10.9 dB at 20 kHz.
- Cause: loop_post.py and loop_split_post.py took a straight line fitted to each waveform off
  before the single-tone DFT. Over a window of one to a few periods a sine is not orthogonal to
  a line, so the fitted line carried a share of every low tone and the DFT then missed it.
- Fix: benches/aw_wave.py `tones`: one least-squares fit of all the tones, the 1 and 2 MHz
  ripple and the straight line together; both post scripts use it. The case now reads 70.0 kHz
  and 60.0 deg. On the switching run (`loop`, tt, 2.7 V, run folder of that day) the tones at
  60 and 80 kHz read within 1.5 deg and 0.4 dB of one another whether the settling is taken as
  a line, a quadratic or a line with an exponential of tau 5 to 40 us (the phase at crossover
  spans -100.9 to -103.7 deg), against -105.5 and -107.5 deg with the line taken off first;
  the bench now reads fc 66.0 kHz and PM 78.2 deg there (67.7 kHz and 79.1 deg with the
  quadratic), against 66.7 kHz and 73.8 deg recorded before. The 20 kHz tone (one period in the window)
  moves by up to 6 dB with the trend's form and is not used near crossover. Every `loop` figure recorded before this fix (README, doc/design_review.rst,
  doc/loop_reading.md) is from the old reading; the phase-margin rows are rerun by the sign-off.

### The line deck's delta_mv failed under a control block
- Symptom: `line` with a `.control` block added for wrdata printed vout_lo and vout_hi, then
  "delta_mv = failed", and the row had no value (build/runs/line_old_tt).
- Cause: under `.control` ngspice evaluated the deck's `.meas` lines twice, and the param
  measure failed on the second pass; signoff reads the last value printed.
- Fix: the deck keeps no `.meas`; line_post.py reads both 20 us means and delta_mv from
  line.dat. On the same line.dat it gives 6.469 mV (tt) and 6.957 mV (ss_hot), as the CI of
  a8fcb7d.

### The wake's fitted final value ran past the settled one
- Symptom: the review read the final value 3.6 to 7.7 mV above the settled one at a fast,
  cold, low-input point, and 22.6 mV at ss_cold, 200 mA in an earlier CI.
- Cause: a free three-parameter exponential over the last 30 us, with a tail of 15 to 30 us,
  leaves the asymptote poorly held.
- Fix: the EA holds FB at VREF while the tail sits in the network's capacitors, so three
  times the mean FB at the end is the settled VOUT within the EA's finite gain. The fit now
  runs from SSDONE, with the final value held within 1.5 mV of it. On `line` at tt the same
  reading puts 3 FB at 1.8018 V while VOUT's 5 us means decay toward it with a ratio of 0.68
  per 5 us (build/runs/line_old_tt).
  On the old network's `wake` at ff_cold, 2.7 V, 200 mA (build/old/build/runs/wake_old_ffc27_200)
  the free fit gave 1.8007 V with a 5.4 us tail, 3 FB 1.7997 V, the bounded one 1.8001 V with
  11.0 us; at 10 mA the free fit was refused (the converter skips pulses and VOUT's period
  means wander by 2.7 mV over about 12 us), the bounded one gave 9.3 us.

## The sequencer: bench and flow

### The bench saw unknown outputs that were known
- Symptom: the first run of the new sequencer bench failed every monitor with "an output is
  x or z", while the same outputs printed as 0.
- Cause: Icarus 13 returns 1 from `$isunknown` on a concatenation of known bits (and 1 from
  its negation too).
- Fix: the benches test `(^{...}) === 1'bx`, a reduction that turns x for any unknown bit.

### The wake counts were one cycle short
- Symptom: "pg took 21 cycles after ss_done, expected 22" at random wakes, RTL and gates.
- Cause: the bench found the model's ss_done and bias_ok by polling every quarter period and
  counted clock edges from the poll, not from the edge.
- Fix: edges are counted from the signal's own rising edge (counters reset at posedge).

### STA left the clock gate unchecked
- Symptom: OpenSTA timed the latch but reported no clock-gating check on clk_vin's AND, and
  clk_vin as an unconstrained output.
- Cause: OpenSTA infers a gating check only where the gated clock reaches a register; clk_vin
  leaves the block for aw_ls. A plain data check pairs the wrong edges (setup against the
  edge before the launch, hold a period late).
- Fix: `flow/sta.tcl` finds the AND behind clk_vin's buffers, checks that it is fed by CLK
  and the latch, and sets the enable's setup against CLK's rise and hold against its fall,
  aligned by `set_multicycle_path -setup 1` and `-hold -1`. Its hold at ff, -40 C, 1.95 V,
  0.108 ns after the 0.1 ns uncertainty, is the block's worst (registers: 0.109 ns); the
  flow does not repair this check, so its margin is what placement left.

### KLayout's DRC wrote no report and exited 0
- Symptom: the first DRC run of the routed GDS ended with a RuntimeError and exit code 0.
- Cause: the deck takes `report=` relative to the input GDS's folder.
- Fix: absolute paths, and `flow/flow.py` fails when the report is missing, an ERROR line is
  logged, or the report holds fewer than 100 rule categories.

## Protections (design review R9 to R11, D1)

### The clock-loss timer's reset held it empty
- Symptom: aw_prot's first block run (tt, CLKH running, then stopped): the timer node D
  peaked at 51 mV instead of about 0.25 V each half period, and no trip followed the stop.
- Cause: the edge delay had one inversion too many: the node named CKD was CLKH delayed and
  inverted, so each reset stack (CLKH with CKDB, CLKH inverted with CKD) conducted for nearly
  the whole phase instead of the 30 ns after an edge.
- Fix: the third inverter's output is CKDB and the fourth's CKD. D then peaks at 0.22 to
  0.30 V and the trip comes 1.06 to 1.40 us after the last edge (tt, ss_cold, ff_hot).

### A W2 L2 PMOS mirror gave twice its current at a high Vsd
- Symptom: with L = 2 PMOS units the timer tripped 0.6 us after the last edge at tt and, at
  ff_hot, D reached 1.5 V in a normal half period: the clock read as lost while running.
- Cause: a W2 L2 mirror of a W4 L2 diode at 2.5 uA gave 2.69 uA at Vsd 3.3 V against 1.49 uA
  at the diode's own Vsd (tt): the thick-oxide PMOS's channel-length modulation at L = 2.
- Fix: every PMOS unit of aw_prot and of aw_bias's bias-good comparator is W2 L8 (diodes of
  two units): 1.25 to 1.30 uA from Vsd 0.6 V to VIN at tt, ss_cold and ff_hot.

### The running benches' operating point found the clock lost
- Symptom: the first `clkloss` run (tt, 200 mA): SS_DONE fell within 1 us of the start, no
  high-side pulse followed and VOUT sagged: the soft-start had begun again from the
  operating point.
- Cause: an operating point has no clock edge, so the timer's current charged D to VIN: the
  transient started with the clock lost, SWENQ low and SS discharged. Every bench that starts
  from running.spice's operating point would have done the same.
- Fix: `.ic v(D)=0` inside aw_prot, as aw_drv's pre-bias latch has its own; a start from
  shutdown has D at 0 through BENB anyway.

### The VDDD-good detector's pull-up drew 0.196 uA at -40 C
- Symptom: `vinnovddd` at ss_cold: aw_ls's VIN current with VDDD up and VIN at 5.0 V was
  0.196 uA against the 0.2 uA the review allows the detector (0.166 uA at ff_hot).
- Cause: the weak pull-up (24 x W0.42 L20 PMOS, gates at GND) was sized from its current at
  ss_cold, 2.7 V (0.04 uA); the R11 bench takes every corner to 5.0 V, where (VIN - Vt)
  squared and the cold mobility give five times as much.
- Fix: 32 in series (L = 20 is the kit's longest bin; a W0.42 L50 device has no model):
  0.147 uA at ss_cold, 0.126 to 0.127 uA at tt and ff_hot, VIN at 5.0 V.

## Real-number model and efficiency

### The model's loop rang at the filter's resonance
- Symptom: first model run, tt: VOUT swung +-70 mV at about 40 kHz after a load step and
  through the whole wake-up, VC lagging VOUT instead of leading it.
- Cause: C3's voltage at the start of the step was read after VOUT had been updated, so its
  backward-Euler current saw VOUT as constant: the R3-C3 zero was gone.
- Fix: C3's voltage taken before the output update; the step then undershoots 30 mV and
  the loop settles as on transistors.

### The model bench overwrote signoff's netlist with an include of itself
- Symptom: drv.sp ended with signal 11 and an empty log.
- Cause: run.py wrote `cells.spice` (`.include $SIGNOFF_NETLIST`) into $SIGNOFF_DIR, where
  signoff's netlist already has that name: ngspice included the file from itself.
- Fix: a wrapper only where signoff's path differs from the deck's name.

### The idle deck took current out of VIN
- Symptom: idle.sp read -126 mA from VIN, SW at 4.9 V.
- Cause: running.spice's initial state (VC at the duty, VOUT 1.8 V) with VOUT held at 1.9 V:
  the first cycles ran the stage backwards, a boost into VIN, while the filter rang.
- Fix: running.spice less its `.ic` lines for this deck, VOUT held from the operating point:
  VC sits below the ramp from the start, 176 uA at tt.

### The model's efficiency read 1.8 points under the transistors'
- Symptom: tt, 100 mA: model 94.0 %, transistors 95.8 %.
- Cause: 40 us after the operating point VOUT was still rising (2.7 mV over the 20 periods
  read): the output capacitor took about 4 mW that the load never saw.
- Fix: the model and benches/eff_post.py both subtract the output filter's stored energy
  over the window; the model then reads 95.8 %.

### The model bench failed at ss_cold: the ramp never reached valley + 1.0 V
- Symptom: `signoff sim ... model --corner ss_cold` (first run of the model at that corner
  on this design): ramp.sp's `meas t10` out of interval, no figure.
- Cause: at ss_cold, 2.7 V aw_ramp rises about 1.17 V/us from BLANK's end, so valley +
  1.0 V falls at the period's end or after it; the slope was read from valley + 0.2 V to
  valley + 1.0 V.
- Fix: the slope read from valley + 0.2 V to valley + 0.8 V, within the period at every corner.

### The running state at ss_cold is not settled when the fault comes (open)
- Symptom: `vdddloss` at ss_cold read VOUT at most 1.864 V and `clkloss` at ss_cold, 10 mA,
  1.852 V, against 1.854 V; VOUT at the fault itself was 1.862 V (15 us in) and 1.848 V
  (10 us in): the faults added only 1.9 and 3.9 mV.
- Cause: benches/running.spice's operating point (VC from the lossless duty, the EA's
  network at DC) leaves the loop 3 % high at ss_cold, 2.7 V for tens of microseconds; the
  protection benches start their fault 10 to 15 us in to stay near 4 minutes a run.
- Fix: not yet. The decks print vout_at_fault_v and vout_rise_mv beside vout_max_v; a longer
  settling (step.sp waits 40 us) costs about 1.5 minutes a run, a settled initial state none.

### aw_prot makes every switching run about a quarter slower (open)
- Symptom: 4 us of the vout bench's running state at tt: 27.8 s of transient with aw_prot
  against 22.1 s with aw_prot replaced by a wire (10289 against 9025 Newton iterations,
  2542 against 2300 time points; `.options acct`, run folder speed/).
- Cause: the timer's two resets and its RC edge delay add time points at each CLKH edge,
  and its 43 devices and the detector's 32 add to each iteration's load.
- Fix: not yet; the timer could share aw_ramp's clock inverter and a shorter delay chain.

### The clock-loss timer slowed every switching run by a quarter
- Symptom: with aw_prot in the macro, 4 us of `vout` took 27.8 s against 22.1 s (tt).
- Cause: the timer was emptied after both CLKH edges by a pulse made from an RC delay
  (100 kohm, 0.3 pF) squared by weak inverters: two slow edges a period that the simulator
  followed with small steps.
- Fix: the timer is emptied by aw_ramp's BLANK (100 ns after each CLKH rise), one NMOS, and
  the delay chain is gone. `prot` block bench: D peaks 0.533 V (ff_cold) and 0.410 V (ss_cold)
  in running against VREF's 0.6 V; the switches turn off 1.15 to 1.47 us after the last rising
  edge; `clkloss` at ss_cold, 200 mA, held high and low: every row met (VOUT at most 1.822 V).
  The speed of a whole switching run with it was not measured again.

### CI over its time
- Symptom: the CI of the model, protections and flow (commit 9253d7b) was stopped at its
  7200 s during `signoff run signoff/aarwake.toml`; the run before them took 4073 s.
- Cause: about 80 switching runs at about 500 time points and 2500 Newton iterations per
  simulated microsecond, each iteration about 4 ms of BSIM4 loading for 460 transistors;
  the model bench, restart at four corners and the protection benches added about 2000
  simulated microseconds to the 6900 of the run before.
- Measured (vout deck of sample 1, tt, 3.6 V, 10 mA, 60 us, four runs side by side, run
  folder speed/): reltol 1e-3 with a 5 ns step ceiling 517 s, 20 ns ceiling 527 s; reltol
  3e-3 with 5 ns 309 s, with 20 ns 237 s. VOUT averaged over 40 to 60 us: 1.79449, 1.79412,
  1.79413, 1.79422 V (0.4 mV apart). KLU in place of Sparse 1.3: about 15 % less time, not used.
- Fix: vout, step, restart and eff run at reltol 3e-3 with a 20 ns ceiling, as wake
  already did. loop and loop_split first did too, and their tones became noise: at tt,
  2.7 V the crossover read 70.9 kHz against 59.5 kHz at 1e-3, and at ff_cold and ss_hot,
  5.0 V the phases wrapped to -290 deg (local `bash .ci/run` on bd15e5d); the tones are a
  few millivolts, under what 3e-3 of VOUT lets the steps carry. They keep reltol 1e-3 and
  5 ns. wake and the model bench's transistor wake-up keep their reltol 3e-3 and take the
  20 ns ceiling: 40 us of the wake at 200 mA, tt, took 395 s against 428 s at 5 ns (two
  runs side by side, run folder speed/wk). line keeps reltol 1e-3 (its row is a difference of two averages with
  under 1 mV of margin at ss_hot before); the protection benches keep it for their
  millivolt rows (prot_settle).

### CI over its time, second try
- Symptom: the CI of eb85e32, with the first try's tolerances, was again stopped at 7200 s
  inside `signoff run signoff/aarwake.toml`.
- Cause: the benches around the whole macro (wake, restart, the model bench's transistor
  wake-up, pgvin, biasbad, iq, off) carry the sequencer as XSPICE bridges and a d_cosim
  instance, and with any XSPICE instance in a deck ngspice lowers trtol from 7 to 1. At
  tt, 10 us of the vout deck took 1477 time points with no XSPICE instance and 7190 with
  one adc_bridge on a constant node (274 s against 50 s; run folders c/v10, c/v10y of
  this machine). The switching edges took about 130 steps of 30 to 50 ps each in `wake`
  against 3 to 4 in `vout`; a wake run took about 48 minutes of one core here.
- Measured besides (tt, this machine, 8 runs side by side):
  - `.options bypass=1`: 1.64 times less time on 10 us of vout, 1.1 on wake, none on
    restart; but `loop` read fc 66.6 kHz and PM 78.0 deg at 2.7 V against 59.5 kHz and
    75.0 deg without it, as at reltol 3e-3. Not used.
  - KLU: 608 s against 616 s on 60 us of vout. Not used.
  - `dtdrv` with a 0.5 ns step ceiling: 34 s a sample against 125 s; dead time 6.21 to
    6.25 ns against 6.53 to 6.62 ns at 0.1 ns (lower, so the row's reading is the harsher),
    highest duty and gate overlap within 0.02 % and 0.005 V. At 0.2 ns: 104 s. Over 30
    samples at ff_cold (0.5 ns): least dead time 2.60 ns against 3.20 ns, highest duty
    89.75 % against 89.64 % at 0.1 ns: both read toward their limits.
  - `vout` from 120 to 60 us, read over 40 to 60 us: at tt the 10 us means moved by at
    most 3 mV after 40 us (run folder expvout_tt), but at ss_cold and ss_hot the 60 us
    runs read 0.62 to 0.88 % (VOUT 1811 to 1816 mV, local `.ci/run` of c18aef1) where the
    120 us runs had read at most 0.44 %: VOUT still falls from the operating point's high
    start there. vout keeps its 120 us.
- Fix: `set xtrtol=7` in the sign-off's [spice] init: trtol 7, SPICE's own and the one
  every other deck of the project already ran at; `restart` keeps trtol 1 ("Restart at
  trtol 7", below); `dtdrv` at 0.5 ns. The wake,
  restart and model figures with trtol 7 are in doc/design_review.rst and README.md with
  their runs.

### CI over its time, third try
- Symptom: a clean-clone CI of 226cb30 took 7,073 s on 8 cores (two other simulations
  beside it) and its runs added up to about 52,000 core-seconds, against the 12,000 and
  30 minutes that the sign-off aims at; loop (1e-3, 5 ns), line (1e-3, 5 ns) and restart
  (trtol 1, 5 ns) cost 10 to 12 core-seconds a simulated microsecond.
- Changes kept, each shown beside the old reading at its worst corner:
  - `loop`: reltol 2e-3 with a 20 ns ceiling ("The loop bench's tones shared bins").
  - `line`: reltol 3e-3 with a 20 ns ceiling. tt: 6.52 mV against 6.47 mV (the local CI
    of a8fcb7d); ss_hot: 5.93 mV (VOUT 1808.4 and 1814.4 mV) against 7.0 mV at 1e-3 and
    5 ns on the same circuit (1808.4 and 1815.4 mV); 302 and 317 s against about 1,360 s
    with the machine equally loaded (run folders build/me/r/x_line3_*_a). The bench's
    resolution is taken as 1 mV; it reads on the slow tail at 5.0 V either way
    (`line_settle`).
  - `restart`: trtol 7 and 20 ns, possible since aw_drv's flags sit on capacitors
    (design review E7): 238 to 338 s a run against 9.6 to 13.5 minutes.
  - the model bench's block decks shortened (design review E1 entries).
- Result: `bash .ci/run` on a clean clone of 3e838ba, empty HOME, SIGNOFF PASS on both
  configurations in 2953 s (3886 s for a8fcb7d), 20,912 core-seconds of ngspice (table in
  doc/benches.md, section 3), the longest run 475 s. Still over the 12,000: vout, loop and
  wake take half of it (pending `ci_time`). The first clean-clone run of these changes
  (213ae0c) ended SIGNOFF FAIL: `loop` at ss_cold and ss_hot, 2.7 V gave no
  value, the 10 kHz tone reading below 0 dB; loop_post.py now finds the crossover from the
  30 kHz tone up, and the same data read 78.73 and 86.96 deg.
- Tried and not kept: an 80 us `vout` from a preset that follows the MIM corner ("vout from a
  preset that follows the MIM corner");
  the trapezoidal rule (rings at the switch node, x_et20); a 100 ns ceiling on `vout`
  (68 s against 55 s for 30 us at tt: more rejected points).

### Line regulation read on an unsettled tail
- Symptom: `line` gives 14.7 mV at tt and 19.4 mV at ss_hot against 20 mV, far more than
  the EA's gain explains. Its 10 us means of VOUT (run folder expline, tt and ss_hot):
  at 2.7 V still falling 1 to 6 mV in 10 us at 40 to 60 us; after the ramp to 5.0 V an
  overshoot to 1.94 V that decays with a time constant of 16 to 25 us, still 8 mV (tt)
  and 15 mV (ss_hot) in 10 us at 120 to 140 us, where the reading is taken.
- Cause: the 20 us ramp of 2.3 V excites the loop's slow closed-loop pole (the type III
  zeros below crossover), and the operating point's VC from the lossless duty starts
  2.7 V up to 40 mV high at ss_hot; 60 us at each end is three time constants at most.
  The reading at 5.0 V is high on its decaying tail, so the row's figure overstates the
  settled difference (about 2 mV at tt, by extrapolating the decay of the 10 us means).
- Tried: each input its own run in one deck (alterparam, reset): 20 us from the formula's
  VC, then from the mean VC of that pass corrected for VOUT's distance from 1.8 V
  (run folder b/line2). At tt, 2.7 V VOUT then moved 0.09 mV from 10 to 40 us; at ss_hot
  6.1 mV (the correction overshot); at tt, 5.0 V the second pass's operating point came
  up with VC at 0.58 V and no switching, VOUT falling at 10 mV/us. Not kept.
- Fix: not yet. The deck keeps the ramp and its reading, which errs high against the
  limit; pending `line_settle`.
- Tried second (2026-12-24, run folders exp4/p_tt, p_ss_cold, p_ss_hot: `signoff sim ... vout`
  on a copy of afb6296 with running.spice's VC preset made a parameter): a first pass of
  20 us, its mean VC over 10 to 20 us set as the preset (`alterparam`, `reset`), then 80 us.
  With the committed preset VOUT's 10 us means at ss_cold, sample 1 run 1810, 1868, 1856 ...
  1794 mV (110 to 120 us), at tt within 12 mV throughout. With the measured preset the first
  excursion is gone (1783 to 1786 mV in the first 10 us, then within 10 mV of the end),
  but VOUT still moves 1 to 3 mV in 10 us at 50 to 80 us (ss_hot, sample 1: 1794.7, 1794.6,
  1793.7 mV; the 120 us single pass reads 1792.2). The slow tail is the loop's own (a
  closed-loop pole near the type III zeros), excited by any start, not the preset's error
  alone; a two-pass deck saves 17 % of vout's time and reads no more settled a value. Not
  kept; the same holds for the protection benches' start (prot_settle).
- Third attempt (04a165c): the tail's amplitude is the VC shift a new input needs
  (about 0.4 V from 2.7 to 5.0 V with the fixed ramp) over the integrator 1/(R1 C1), and its
  time constant the closed-loop pole beside the zeros. Both zeros moved from 16.6 to about
  20 kHz, nearer the filter's 23 kHz (as the specification places them), with R2 up from five
  units to six so that R2 C3, the mid-band gain, stays: C1 23.6 to 16.4 pF (9 units), C3 20.0
  to 16.4 pF (9 units), C2 0.249 to 0.207 pF, R3 4.97 to 6.07 k. loop_design.py's averaged
  model put the tail 10 us later at half its height (tt 24.5 to 10.6 mV, ss_hot 39.2 to 19.6
  mV, 40 us after a 20 us ramp) and the worst PM 8 deg lower. `signoff sim` at the drawn and
  extracted core (run folders exp6/tt1, line_sh, loop_fc27, wake_tt, wake_fc, step_ff):
  line 5.68 mV at tt and 6.69 mV at ss_hot (14.71 and 19.35 before); wake's fitted tail
  8.7 to 12.5 us at tt (33 us at ss_cold before), settle 109.9 us at tt, 200 mA (120.0
  before); PM 75.8 and 71.5 deg at tt (2.7 and 5.0 V), 58.4 deg at ff_cold, 2.7 V (65.6
  before); step undershoot 33.8 mV at ff_hot (43.5 before), recovery 3.85 us (5.00 at
  ff_cold before). In the local CI of a8fcb7d (with aw_dt's timed delay): 6.47 mV at tt,
  6.96 mV at ss_hot. The tail is smaller but still there (about 8 mV in the last 10 us at
  ss_hot, run folder exp6/linetail), so line_settle stays listed after three attempts.

### Restart at trtol 7
- Symptom: with the sign-off's `set xtrtol=7`, `restart` at 5.0 V: lowest I(L) -0.544 A
  (tt) and -1.019 A (ss_cold), dip 233 and 322 mV, MN on at 116.6 and 82.7 us, first
  pulses at 117.6 and 85.7 us; at 2.7 V (tt, ss_cold) as before: -3.8 and -2.7 mA, 0.04 mV,
  MN off (run folder f/restart of d360da2). At trtol 1 all eight points had read -2.4 to
  -6.2 mA and 0.04 to 0.05 mV (4c57e5f).
- First guess (wrong): the pre-bias decision follows the simulator's steps on SW's edges.
- Cause: a jump of the solution in one time step, with nothing moving. The same deck with
  aw_drv's mode nodes saved (`signoff sim ... restart --corner tt --at vdd=5.0` and
  `--corner ss_cold`, aea2581, `xtrtol=1` taken out; run folders exp/r7tt, exp/r7sc):
  before the jump DN, DND, EN and TMR were static at their rails and SW sat at 1.80 V for
  microseconds (no pulse yet); in one step of 8.1 ns (tt, 118.617 to 118.625 us) PBM went
  from 5.00 to 0.70 V and GN to 4.68 V; at ss_cold in one step of 11.3 ns PBM and F both
  fell (5.00 to 0.47 V) and GN rose to 4.81 V. No input of either latch moved, so no
  decision of the circuit was taken: Newton settled on another solution of the whole
  deck.
- Tried: the latch's weak pull-ups on PBM (W 0.42, L 2) at the others' minimum size
  (W 1, L 0.5), tt, 5.0 V, trtol 7: PBM jumped again, at 9.64 us, from 5.00 to 0.51 V and
  back to 3.65 V in the next step (no physical path does that), MN on, -0.480 A. Not kept.
- Fix: `restart` keeps `xtrtol=1`: at trtol 1 the eight points hold (4c57e5f, and this
  deck in the CI of aea2581). The other decks with the sequencer's bridges run at trtol 7;
  wake at tt, 200 mA at trtol 1 (run folder exp2/w1) ended at 1.7966 V against 1.7973 V at
  trtol 7, same SSDONE (109.34 us) and PG (130.50 us); its settle time read 116.94 against
  120.03 us, the difference being the fitted final value (1.8003 against 1.8039 V, next note).

### Restart's mode latch jumped at trtol 1
- Symptom: the local CI of 04a165c (zeros near 20 kHz): `restart` at ss_cold and ff_cold,
  5.0 V stopped with "timestep too small" (node xdt.gnl) at 79.6 and 75.6 us, so both rows
  gave no value; I(L) had reached -1.03 A and VOUT 1.628 V before SSDONE.
- Cause: the same jump as at trtol 7. The deck rerun with aw_drv's latch nodes saved (run
  folder exp7/a, ss_cold, 5.0 V): DN high and DP low for tens of microseconds (no pulse
  yet), EN and TN at VIN, and after three quiet steps of 20 ns PBM fell from 5.00 to 1.05 V
  and PBMB rose to 4.41 V in one step of 4.2 ns (76.625 to 76.630 us), with no input of the
  latch moving: MN on for good, and the stop at its turn-off 3 us later. The network's new
  values only moved the step sequence.
- Fix: a 5 ns step ceiling in `restart.sp` (a tighter step, no tolerance eased). The same
  deck to 77 us with it (exp7/b): PBM held. `signoff sim ... restart` at tt, ss_cold, ff_hot
  and ff_cold, 2.7 and 5.0 V (run folder exp7/rst): all eight held MN off until the first
  pulse, lowest I(L) -3.6 to -6.2 mA, dip 0.03 to 0.05 mV, 9.6 to 13.5 minutes a run with
  eight side by side (up to 11 before).

### The pre-bias latch jumped state with its inputs static (design review E7)
- Symptom: design review E7's RUN toggle (RUN dropped 40 us into a wake at tt, 10 mA, raised
  20 us later) at the sign-off's trtol 7 and 20 ns: PBM fell in one step with DN, EN, F and SW
  static, MN on for 8 us, I(L) -0.61 A, VOUT 0.60 to 0.17 V. The same jump at 13.69 us in the
  first wake. `restart` only held at trtol 1 with a 5 ns ceiling.
- Seen with every node saved (the toggle deck to 16 us, tt, run folder build/exp/j16all):
  F jumped 3.60 to 0.25 V in one 20 ns step at 13.653 us, the step after BLANK's end had
  moved aw_ramp's node na by 2.06 V, and PBM, PBMB, n1 to n3, GN and aw_dt's GN sensing all
  jumped together in the next step (13.673 us). F had already jumped three times before
  (9.55, 12.65, 12.68 us). Every jump followed a large real edge elsewhere by one step. The
  same deck with a 5 ns ceiling (t7c5) or at trtol 1 (t1c20) kept both latches; with a 10 ns
  ceiling (t7c10) PBM jumped at 10.63 us, one step after BLANK fell.
- Cause: a regenerative latch with no input active has two solutions of each implicit step
  once its regenerative current can slew its node past threshold within the step (0.2 pF by
  1 mA: under 1 ns). Newton, started from a predictor stretched across the edge of the step
  before, reaches the other one. ngspice's truncation test cannot reject it: the charge
  tolerance scales with the node's own current, so a one-step jump of any size after equal
  steps h passes with a new step of h sqrt(40.5 trtol reltol) = 0.95 h at trtol 7 and
  reltol 3e-3 (accepted above 0.9 h) and 0.36 h at trtol 1 (rejected). That is why trtol 1
  and a 5 ns ceiling hid it.
- Fix: F and PBM each on 1 pF, written by 4 um switches (under 10 ns) and refreshed by a
  W 0.42 L 20 keeper (1 to 20 uA, 0.3 V in 20 ns at most). Each step then has one solution,
  and a state changes only through a switch an input has turned on. The same deck ran to
  16 us without a jump (c16). `restart`, `runtoggle` and `wake` at trtol 7 and 20 ns below.

### A strong, symmetric latch jumped as well
- Symptom: both latches redrawn as symmetric NAND pairs of W 4 (about 0.7 mS either way,
  40 times the old weak side), 0.2 pF on each node: F, PBM and the GN chain jumped together in
  one 20 ns step at 11.63 us of the same deck, one step after BLANK fell (run folder
  build/exp/n16). F also jumped and came back at 13.67 us.
- Cause: strength shortens the time the latch needs to cross, so the second solution exists
  for more steps, not fewer (previous note).
- Fix: not kept; the state went onto capacitors with weak keepers.

### The wait for the first pulse counted as a window
- Symptom (from the logic): F was reset whenever DN was low (DNR) and set only by SW rising
  above about 0.8 V. After RUN low, F was reset; in the wait for the first pulse (DN high for
  30 us and more) SW sat at VOUT. With VOUT below the 0.8 V detector, as after the toggle
  (0.47 to 0.77 V), the first DN fall fired EN and cleared PBM at the first pulse, before any
  window had shown continuous conduction. The review's run of the old latch at trtol 1 and
  5 ns (I(L) -0.114 A at 100 us and falling) fits this; it was not rerun.
- Fix: F reset only by a P pulse (DP high once DND has fallen) and held set while idle, so
  idling and the wait never count. In `runtoggle` MN is let on 2 to 10 us after the second
  wake's first pulse, once the current is continuous.

### The window flag's set gate went missing in the rewrite
- Symptom: `drv_prebias` at tt with the first rewrite: cleared_in_ccm 0, gn_on_after 0; F
  stuck near 1.7 V, sn at 1.5 to 2.5 V whatever SW did.
- Cause: the NAND3 that makes sn fell inside the replaced block, so sn floated.
- Fix: the NAND3 restored; `drv_prebias` at all five corners: set after idle, no false clear
  in the 18 discontinuous windows, cleared in continuous conduction, GN on after
  (build/runs/drvpb_all).

### Restart back at the sign-off's settings
- `restart` with the capacitor flags, trtol 7 and a 20 ns ceiling (`signoff sim
  signoff/aarwake.toml restart --corner C --at vdd=V`, run folders build/runs/rs_*): MN held
  off at all eight points, first pulses 92.6 to 131.6 us after RUN. The figures are set at
  the first pulse (dip) and by the ring of each discontinuous period (I(L)), so the run ends
  at 148 us, 14 periods after the latest first pulse. The 158 us runs read to 148 us give the
  same figures but at ss_cold, 2.7 V (-3.9 mA at 158 us against -3.0 mA at 148 us: the ring
  grows with the pulses), and a 148 us run there (rs148_ss_cold_2.7) reads exactly that.
- At the worst corners, old (trtol 7 before the 5 ns ceiling, d360da2; trtol 1 and 5 ns,
  exp7/rst) against new (trtol 7, 20 ns):

  | corner, VIN | lowest I(L), old trtol 7 | old trtol 1, 5 ns | new | dip, old trtol 7 | new |
  |---|---|---|---|---|---|
  | ss_cold, 5.0 V | -1.019 A | -3.6 to -6.2 mA (eight points) | -5.6 mA | 322 mV | 0.03 mV |
  | tt, 5.0 V | -0.544 A | | -5.5 mA | 233 mV | 0.04 mV |

- CPU seconds a run (user, one thread, two runs side by side): 238 to 338 s at 158 us
  (2291 s for all eight), 238 s at 148 us for ss_cold, 2.7 V (324 s at 158 us); 9.6 to 13.5
  minutes a run at trtol 1 and 5 ns before.

### The loop reading's phase branch
- Symptom: the local CI of 484ed72 (aw_dt's timed delay): `loop` at ss_hot, 5.0 V read
  PM -281.61 deg with fc 99.45 kHz and |T| well shaped (20.1 dB at 20 kHz, -0.07 dB at
  100 kHz); every phase sat 360 deg low (-461.5 deg at 100 kHz).
- Cause: loop_post.py put the unwrapped phase on its branch by the lowest tone, 20 kHz,
  assumed near -90 deg. There |T| is near 10, so VOUT carries a tenth of the tone and its
  phase is the least sure: it read +2.8 deg (-62.6 deg in the CI of 127b0bd), and the
  branch went one turn down. The 20 kHz phases of the ten points spread from -9 to -129 deg.
- Fix: the branch is taken at the tone just below crossover, in (-360, 0], where both
  voltages carry the tone; a known-answer case (tests/cases: the lowest tone 123 deg off)
  reads 60.0 deg. Applied to the loop.dat files of the CIs of 127b0bd and 484ed72, it gives
  the same figures at the other nineteen points and 78.39 deg at ss_hot, 5.0 V. The 5.0 V
  margins moved by up to 8 deg between the two runs (tt 71.47 to 78.52, ff_cold 60.72 to
  68.72 deg) with only aw_dt changed: the reading's own spread (doc/loop_reading.md).

### The wake's settle time rests on a fitted tail at the slow corners
- Symptom: `wake` at tt, 200 mA read 116.94 us at trtol 1 and 120.03 us at trtol 7 while
  VOUT at the run's end differed by 0.7 mV. In the local CI of aea2581 VOUT still moved 7 to
  8 mV over the last 10 us at ss_cold and ss_hot; the fit was refused at ss_cold, 10 mA and
  ff_hot, 200 mA (the last 10 us mean stands in), and at ss_cold, 200 mA it put the final
  value 22.6 mV above VOUT's end (time constant 33 us).
- Cause: VOUT's slow tail after the soft-start (time constants 7 to 33 us in the fits: the
  type III zeros below crossover leave a slow closed-loop pole, the same tail that line
  reads); the run ends 37 us after SSDONE at the slow corners, so the final value, and with
  it the 2 % band, is an extrapolation.
- Fix: none in the bench yet. Read against 1.800 V instead (the wake.dat files of that run),
  VOUT last leaves the 2 % band 88.9 to 139.9 us after RUN, under 150 us at every point
  (latest ss_hot, 200 mA), so the row does not hang on the fit.

### The EA's lag read up to each point's own crossover (R2_corners, attempts 2 and 3)
- Symptom: `core_r2` on the extracted core, read up to twice each point's crossover from the
  CI's `loop` runs, misses the review's 6 deg at tt, 5.0 V (6.31 deg at 200 kHz) and at
  ss_hot (7.30 deg at 167 kHz, 2.7 V; 8.20 deg at 219 kHz, 5.0 V); the earlier reading took
  120 and 200 kHz at every corner and showed only ff_hot (doc/blocks.md).
- Cause: the lag grows as the EA's transconductance falls: ss_hot has the lowest gm and
  the highest crossover, so 2 fc and the lag grow together there.
- Tried (schematic core in the `core_r2` decks that `signoff sim` wrote, EA changed only;
  run folders exp5/trial_*): tail 50 uA (XMPT m=5, sinks W 34.5) gave 4.70, 3.97 and 3.41
  deg where the schematic read 7.07, 5.99 and 5.10 (ss_hot 5.0 V at 219 kHz, ss_hot 2.7 V at
  167 kHz, tt 5.0 V at 200 kHz); tail 60 uA (m=6, sinks W 40) 4.09, 3.45 and 2.98 deg.
  With the extracted wiring's 1.1 to 1.3 deg on top, 50 uA would leave about 5.8 deg at
  ss_hot, 5.0 V and 60 uA about 5.2 deg.
- Not kept in this stop: 30 uA more of VIN current (iq about 204 uA against 300), the EA
  over its 60 uA budget, the core's layout redrawn (XMPT and the XMN1/XMN2 array), and a
  folded output that slews 35 uA instead of about 20, which moves the anti-windup clamp's
  level that the restart and wake hand-overs start from. Each of those needs its run. The
  architecture's aw_ea row asks for 6 deg at fc, which every point meets (at most about
  4 deg); the 2 fc reading is design review R2's run, and the phase margin it protects reads
  65.6 to 82.7 deg on the switching transistors.
- Third attempt (04a165c, made for line_settle): the network's impedance up 1.2 times (R2
  six units, C1 and C3 nine) lightens the EA's load at high frequency. `core_r2` on the
  extracted core up to 240 kHz in 10 kHz steps (run folders exp6/r2_*, exp6/r2b_*), read at
  each 2 fc of the local CI of a8fcb7d: ss_hot 7.28 deg (2.7 V, 180 kHz) and 6.75 deg
  (5.0 V, 199 kHz), tt, 5.0 V 5.35 deg (185 kHz). At the old network's own 2 fc points it
  reads 0.5 to 0.7 deg less: ss_hot, 5.0 V 7.46 against 8.20 deg at 219 kHz, ss_hot, 2.7 V
  6.67 against 7.30 at 167 kHz, tt, 5.0 V 5.80 against 6.31 at 200 kHz. Still over 6 deg at
  ss_hot only.
- Left open: the lag goes as 2 fc over the EA's gm/C at VC; within the EA's 60 uA the
  tail cannot rise, and ss_hot has both the lowest gm and the highest 2 fc. Three attempts
  recorded; R2_corners stays listed with its best figure.

### The model bench stopped when MN never turned on (design review E1)
- Symptom: with `drv_gn_pullup_on_gnd` applied, the model bench's drv.sp stopped at
  "measure t_db out of interval" and the bench exited 1 with no figure, so the fault gave
  a crash and not a caught figure.
- Cause: drv.sp found MN's edges where SW crosses -0.3 V after MP's turn-off. With MN never
  on, SW stays on the body diode through the whole off time and that crossing never comes;
  dead time a, read at the first fall after the period's start, then came after MP's
  turn-off (-501 ns).
- Fix: drv.sp writes its waveform and `power_stage` in model/aw_measure.py reads it over one
  period. A diode edge missing from the period is taken at the period's end, and r_n is
  read in the middle of MN's conduction. At tt with the fault it reads dead times of 122
  and 376 ns and r_n 8.05 ohm (the diode's 0.805 V over 0.1 A); clean, the figures are the
  deck's old ones to the printed digit (r_n 0.2044 ohm, q_g 0.2382 nC, dead times 8.897 and
  9.626 ns). MP that never turns on still stops the bench, since the model cannot run
  without it.

### No circuit fault could fail a figure of the model (design review E1)
- Symptom: the model's only efficiency row is the specification's stretch row, which gates
  nothing. A trial fault aimed at it in a scratch configuration (`signoff run ... --only
  faults`) read "no item of spec:efficiency went from pass to fail", and its fault run
  "the check judged nothing". Aimed at `model_wake_match` instead, a fault would rerun the
  whole model bench (about 500 s of CPU at tt) at all five corners.
- Fix: the bench `modeleff` runs `benches/model/run.py efficiency` (the block decks and one
  model run at 100 mA, 3.6 V), and the project's row `efficiency_model` holds its figure to
  at least 85 % at tt. `drv_gn_pullup_on_gnd` is aimed at it. `signoff sim modeleff` at tt
  in a copy with the patch read 83.28 % (95.59 % clean) in 68.7 s of CPU, and `eff` on the
  transistors 79.02 %.

### The tail fault's header named the wrong current (design review E1)
- Symptom: `ea_tail_on_vbn`'s header said that the tail carries several times its 30 uA,
  while `iq` read 718.9 uA against 176.9 uA clean.
- Cause: the folding sinks cap the pair's current, so aw_core's VIN current moves only
  from 63.4 to 65.1 uA. The EA loses its hold on VC instead: with VOUT held at 1.9 V, VC
  sits at 0.79 V (0.60 V clean), above the ramp's 0.70 V valley, so both switches are
  driven every cycle and aw_drv draws 513 uA (iq's deck with a zero-volt sense in each
  block's VIN, at tt, in a copy with and one without the patch).
- Fix: the header says so. The fault is kept: it is a slip that the iq row must catch,
  whatever path the current takes.

### The model bench's time
- Symptom: one model run at tt took 501 s of CPU (`signoff sim signoff/aarwake.toml model
  --corner tt`, run folder build/runs/model_tt_base), and the sign-off runs it at five
  corners.
- Measured: `run.py` writes each part's child CPU seconds to cpu.txt in the run folder. At
  tt the transistor wake-up took 321 s, the block decks 61 s (core_gm 22, drv 11, idle 11,
  core_fb 9) and the model runs 112 s (the two wake-ups 51, the six efficiency points 50,
  the load step 12). Times on this shared machine moved by up to a quarter from run to run
  with the load, so the decks were also timed side by side, old and new in turn, twice.
- Fix: core_gm sweeps VOUT in 6 mV steps only from 1.74 to 1.86 V and reads the current
  limits in 60 mV steps; gm, v_os and i_s equal the full sweep's to the printed digit
  (22.0 s to 9.6 s). core_fb sweeps SS from 0.52 to 0.8 V and reads FB's top at SS = 1.0 V
  alone; n_ut and the handover equal the full sweep's at tt and ss_cold (10.7 s to 5.3 s
  at tt, 39.5 s to 17.2 s at ss_cold, where aw_bias's comparator slows the sweep most).
  The model's two wake-up runs take a 2 ns step (24.3 s to 11.6 s each at tt). The block
  decks now take their bias from aw_bias, which costs drv.sp 4.2 s, pwm.sp 1.1 s and
  core_fb, core_op and core_ss about 1.5 s together at tt; the decks sum to 51 s against
  59 s before. At tt the bench is then about 465 s against 501 s.
- Not shortened: the transistor wake-up's 160 us. Its settle time rests on the tail fit
  over the run's last 30 us, and the same waveforms cut at 140 us read 110.00 against
  109.87 us at tt, 126.22 against 128.08 at ss_hot, 117.20 against 123.08 at ss_cold,
  86.95 against 87.75 at ff_cold and 95.72 against 94.86 at ff_hot; cut at 150 us, 111.90,
  126.26, 119.30, 87.75 and 94.94. The spread is the fit's (at ss_cold the 160 us fit puts
  the final value 8 mV above the 150 us one), not the settling's, so a shorter run needs a
  bounded fit first.

### The model's block decks took ideal bias currents
- Symptom: drv.sp, pwm.sp, ramp.sp and the four core decks fed each block's bias pin from
  an ideal source of the nominal current, where the macro's blocks take theirs from
  aw_bias's mirrors.
- Fix: each deck holds its own aw_bias, fed 10 uA at IBIAS as the benches feed the macro
  (in drv.sp on a supply of its own, so that VIN's current stays the power stage's). At tt
  the soft-start current reads 0.7762 against 0.7724 uA, gm 272.5 against 271.3 uS and
  the ramp's slope 1.322 against 1.316 V/us. The model's wake-up at 200 mA reads 105.08
  against 105.96 us at tt, and model_wake_match 4.35 % at tt, 0.84 % at ss_hot, 2.60 % at
  ss_cold, 3.27 % at ff_cold and 3.27 % at ff_hot (`signoff sim ... model` at each
  corner, run folders build/runs/model_CORNER_final).
