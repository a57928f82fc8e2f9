# Aarwake benches: what each one runs

How each bench drives the macro or its block and what it reads. The decks carry only a
banner and short labels; the figures they print are judged by `signoff run` where a row
names them (signoff/aarwake.toml) and tabled in doc/blocks.md, doc/mismatch.md and the
datasheet.

## 1. Macro benches

### vout.sp

Output voltage at 10 mA from the operating point, every corner, with mismatch.
Row vout_accuracy: |VOUT - 1.8 V| in %, the mean over the last 20 switching periods, after
100 us (more than five loop time constants) of settling from the operating point. The
error amplifier's fixed-seed mismatch reaches the output through the loop.

### line.sp

VOUT at 100 mA with VIN 2.7 V, then 5.0 V, in one transient, at reltol 3e-3 with a 20 ns
ceiling (within 1 mV of 1e-3 with a 5 ns ceiling at tt and ss_hot, in a quarter of the
time: notes/failures.md).
Row line_regulation: |VOUT(5.0 V) - VOUT(2.7 V)|, each the mean over 20 switching periods
after settling: 60 us at 2.7 V from the operating point, a 20 us ramp to 5.0 V, then 60 us.

### step.sp

20 to 200 mA load step from the operating point.
Rows load_step_undershoot and load_step_recovery: 40 us of settling at 20 mA from the
operating point, the step at 40 us (100 ns edge), 40 us after it. benches/step_post.py
reads step.dat and prints undershoot_mv and recovery_us. It also reads the recovery's
ringing from VOUT averaged over whole periods: the ratio of the overshoot to the
undershoot about the final value (lobes under 0.5 mV are taken as noise), its frequency,
and the damping of a second-order loop with that ratio, beside the phase margin such a loop
would have. Where that margin and `loop`'s differ, the output impedance rather than the
loop gain sets the ringing (doc/loop_reading.md).
Row step_switch_vgs: the deck prints the power switches' highest gate-source voltages,
mp_vsg_v (VIN - GP) and mn_vgs_v (GN), and the larger as switch_vgs_v, against the kit's
5.5 V for g5v0d10v5 devices.

### loop.sp

Loop gain from small sines injected into the switching transient.
Row phase_margin. Thirteen sines on odd multiples of 10 kHz (10 to 210 kHz, then 290 and
410 kHz: dense to about twice the crossover at 2.7 and 5.0 V, and a few above it for the
gain margin) in series between the filter's output VOUTF and the macro's sense pin VOUT,
from the operating point at 100 mA. Over the 100 us window every tone is orthogonal to the
others, and the products that matter land between the tones: the difference or sum of two
odd multiples of 10 kHz is an even multiple, and so is each switching sideband 1 MHz - f of
a tone below 500 kHz. benches/loop_post.py takes T = -V(VOUTF)/V(VOUT) at each tone by one
least-squares fit of the tones, the switching ripple and a line over 40 to 140 us, after
40 us of settling, and prints fc_khz, pm_deg and the gain margin (or its bound).
Amplitudes fall from about 5 mV at 10 and 30 kHz to 0.8 mV at 410 kHz: above its zeros the
type III network's gain rises with frequency, so each tone moves VC by about 10 to 15 mV
and all of them together keep the duty well inside 0 to 90 %. The 10 kHz tone is the least
sure: VOUT carries a fifth of it, and one period of it spans the window, so what is left of
the settling leaks into it. The step bench's damping is the loop's second reading
(step.sp).

### wake.sp

Wake-up from RUN with a resistive load, whole aw_buck with its sequencer.
Rows wake_time and wake_overshoot at loads of 10 and 200 mA (parameter iload), as a
resistor of 1.8 V / iload: a current source would pull VOUT below 0 V through MN's body
diode before RUN (design review R12). RUN rises at 2 us from shutdown with VOUT at 0 V.
benches/wake_post.py reads wake.dat and prints settle_us, overshoot_pct, the events of the
sequence and PG against the 2 % band (R6, D5), the handover point (R4: FB, SS and the VREF
pin) and the highest duty against BLANK (R5: the high-side command DP and BLANK). Its tolerances (reltol 3e-3, vntol 100 uV) are looser than the
steady-state benches' (1e-3, 10 uV): its rows read a 2 % band (36 mV) and a 3 % overshoot,
and its runs are the sign-off's longest. Like every deck of the sign-off it runs at trtol 7:
ngspice lowers trtol to 1 where a deck holds XSPICE instances (the sequencer's bridges), and
the sign-off's `set xtrtol=7` restores it (notes/failures.md, "CI over its time, second try").
Row wake_switch_vgs: the power switches' highest gate-source voltages over the wake, as
step.sp prints them.

### off.sp

Shutdown current, RUN low, the clock running.
Row shutdown_current: current from VIN and VDDD together, averaged over 20 us of a
transient (never an operating point), with CLK running at 1 MHz (design review R1) and
VOUT discharged into a resistive load. The bench's own reference and bias sources are not
counted. 
### iq.sp

Controller quiescent current with switching halted.
Row quiescent_current: RUN high from 2 us, the sequencer through its RTL, VOUT's sense
pin held at 1.9 V (above regulation), so the error amplifier holds VC below the ramp and
neither switch turns on; SW has no filter, only 1 Mohm to ground. Current from VIN and
VDDD together, averaged over 20 us after SWEN (the soft-start still charging, the ramp,
comparator and shifters running at 1 MHz). Bench sources are not counted.

### restart.sp

RUN rising into an output still charged to 1.8 V, no load.
Design review R8 and a second review of the plan, case C1: VOUT charged to 1.8 V, no load
but the macro's own divider, RUN low from the start (the sequencer in reset, SS
discharged), RUN high at 2 us. aw_pre presets SS, C1 and VC for the charged output, so the
converter starts in forced PWM at the first pulse (12 to 30 us after RUN over the corners
and inputs) and then regulates for 70 periods or more. It runs at the sign-off's own
settings (trtol 7, 20 ns steps). benches/restart_post.py reads restart.dat and prints
il_min_a (lowest inductor current after RUN), dip_mv (VOUT at RUN less its lowest value
after RUN), when SSDONE rose and when the first high-side pulse came.

### runtoggle.sp

RUN dropped during the soft-start and raised again (design review E7).
The whole macro wakes at 10 mA with a resistive load; RUN falls 40 us after it rose and
rises again 20 us later, into the output that the first wake left at 0.5 to 0.8 V. The run
lasts 200 us, so the slowest second wake (ss_cold) has 19 us in its band before the final
value is fitted over the last 30 us. benches/runtoggle_post.py prints il_min_a (lowest
inductor current after RUN's fall), drop_mv (how far VOUT falls below its value at RUN's
fall) and settle_us (from RUN's second rise until VOUT stays within 2 % of its final value).

### rewake.sp

RUN raised again into a regulated output at 10 mA.
The macro starts in shutdown with VOUT at 1.8 V and the 180 ohm load on, as RUN's fall
leaves it from regulation, and RUN rises 20 us later into the 1.78 V that the load leaves.
The run lasts 180 us after RUN: VOUT is within 2 mV of its final value 80 us after RUN at
the slow corners. The final value is fitted over the last 60 us with the asymptote held
within 1.5 mV of three times FB. benches/rewake_post.py prints settle_us
(from RUN until VOUT stays within 2 % of its final value), overshoot_pct, drop_mv (VOUT at
RUN less its lowest value after), il_min_a, final_drift_mv (the last 10 us' mean less the 10
before), and when the first high-side pulse and SSDONE came.

### pg_novin.sp

VIN absent with VDDD and RUN high, PG must stay low.
Design review R6 and a second review of the plan, case C3: VIN at 0 V, VDDD at the
corner's level, RUN high from 1 us and the clock running. SSDONE reads "not done" through
the VDDD-side down path, so the sequencer never raises PG. Prints pg_max_v over 40 us.

### loop_split.sp

The loop gain split at VC, from the switching transient (design review D6).
A design bench with no row, run at any corner through signoff sim (bench `loopsplit`).
The loop bench's ten sines (benches/loop.sp, same amplitudes) between VOUTF and VOUT, from
the operating point at 100 mA, 100 us of window after 70 us of settling: twice the loop
bench's window. benches/loop_split_post.py reads VOUT, VOUTF and VC by the same fit
and prints, at each tone, T = -VOUTF/VOUT split into the compensator VC/VOUT and the
modulator with the power stage VOUTF/VC, beside the averaged modulator and power stage
(ramp slope, filter, DCR and switch resistance), and VC's ripple: where the switching
reading and an averaged prediction part, this shows in which half.


## 2. Block benches

One deck a block, run at any locked corner through `signoff sim` (`make block BLOCK=...
CORNER=...`); signoff supplies the models, the temperature and the corner's parameters.

### bias.sp

One deck for every corner: signoff supplies the models, the temperature and {vdd}
(`make block BLOCK=aw_bias CORNER=...`). Figures are tabled in doc/blocks.md.
The bench's own sources come from benches/sources.spice: instance A takes the bench's
IBIAS source itself (10 uA with finite compliance, a diode to a rail at VIN); B, C and P
each get the same source of their own (ibx, dclx).
Outputs held at 1.0 V (A, P), VIN - 1 V (B) and 0.5 V (C, the low end of the compliance).
P adds 1 pF on its pin, a pad with its ESD diodes, which the bench's ideal source lacks: the
charge that a pin held in shutdown brings to the wake (design review D4).
BEN low 0-5 us (shutdown), high 5-25 us (wake, then settled currents), low again 25-40 us.
Figures: each output's current with BEN high (15-24 us) and low (30-39 us); the IBIAS pin
voltage in shutdown (2-4.5 us) and with BEN high; after BEN rises, the highest output
current of A and P against its settled value, its value 1 us after BEN, and the time after
which it stays within 1 % of the settled value.
Gear integration: with the trapezoidal rule the run crawled at ff, 85 C, VIN 2.7 V (1 us took
40 s; ringing on the pins held by XPD in shutdown).

### core_r2.sp

Design review R2: the realised network against the ideal one.
Real: the drawn core aw_core (aw_ea, aw_comp, aw_ss; signoff simulates its extraction once
it is drawn, with --schematic its schematic), VC loaded by
aw_pwm's input (biased, RAMP held at 1.3 V, 200 mV below VC). Ideal: the same aw_comp
driven by an ideal amplifier (gain 1e6, no poles). VC/VOUT of the real over the ideal,
10 kHz to 3 MHz: phase and gain error at several frequencies and the worst up to 120 kHz
(2 fc at 2.7 V), 160 kHz (3.6 V) and 200 kHz (5.0 V). Limits of review R2: <= 6 deg and
<= 1 dB up to 2 fc.
DC: each VOUT is 1.8 V plus a servo term from VC through 1 GH into 1 F (open at AC), so VC
settles near 1.5 V without touching the AC transfer. SWEN high: SS runs to its top, so the
VREF input leads.

### drv_leak.sp

aw_drv leakage with both switches off.
DP and DN low. SW held at 0 V (the off bench loads VOUT with a resistor, so SW sits near
0 V and MP with its drain junction sees all of VIN), then at 1.8 V. Current from VIN and into
SW, averaged over a transient (not an operating point).

### drv_rdson.sp

aw_drv on-resistance of the power switches.
Two instances: XA with MP on (DP high) sourcing 0.2 A out of SW; XB with MN on (DN high)
sinking 0.2 A into SW. Rdson = drop / 0.2 A, read at the end of a 1 us transient.

### drv_sw.sp

aw_drv switching into the filter at 0.2 A.
1 MHz, 4.7 uH / 10 uF at 1.8 V, 0.2 A. DP and DN from ideal pulses with 15 ns gaps (a
stand-in for aw_dt). Open loop at a fixed duty of 1.8 V / VIN + 20 ns; the output starts at
1.8 V with 0.2 A in the inductor and drifts little over the 10 us run. VIN ramps up over
100 ns (a step at t = 0 with uic stopped the first ff run). Figures from cycle 9 (8 to 9 us);
levels in fractions of VIN (50 % for delays, 10 and 90 % for edges). Gear integration: with
the trapezoidal rule ff_cold stopped at 9.4 us (timestep too small at GP).

### dt.sp

One deck for every corner: signoff supplies the models, the temperature and {vdd}
(`make block BLOCK=aw_dt CORNER=...`). Figures are tabled in doc/blocks.md; dtdrv.sp runs
aw_dt with the real aw_drv.
Stand-in for aw_drv: transistor inverter chains on their own supply VDRV (so VIN carries
aw_dt alone), DP -> 3 inverters -> GP, DN -> 4 inverters -> GN, each gate loaded with 40 pF,
last stages sized for about 10 ns (the first estimate of aw_drv's delay); GPS = GP and
GNS = GN close the sense loop.
Thresholds from two diode-connected replica switches (W 1000, L 0.5) at 100 nA * W/L: Vgs
there (as dtdrv.sp). MN is on above GN = Vtn, MP on below GP = VIN - |Vtp|. Dead time =
from one gate crossing its threshold to the other's.
Stimulus: BLANK 100 ns at each 1 us; PWM high 20 to 600 ns of each period (period 9 high
through the next BLANK: duty limit); SWEN low 0-2 us and from 12 us; SSDONE high (aw_dt
no longer uses it: aw_pre presets the loop for a start into a charged output).
Figures: dead times at the BLANK end (a: N off, P on) and at the PWM fall (b: P off, N on),
also in the duty-limit period; overlap = max over the run of min(GN - Vtn, VIN - Vtp - GP)
(below 0: never both on); both off with SWEN low; aw_dt's VIN
current, switching (6 to 11 us) and static (SWEN low, between BLANK pulses, 13.3 to 13.95 us).

### dtdrv.sp

One deck for every corner: signoff supplies the models (slow corners with res and cap high,
fast with low), the temperature and {vdd} (`make block BLOCK=aw_dt CORNER=...`); with
`--samples N` each run is one fixed-seed mismatch sample of aw_ramp, aw_dt and aw_drv.
Figures are tabled in doc/blocks.md and doc/mismatch.md.
aw_ramp makes BLANK from a 1 MHz CLKH (rising at 0.5 us + k); aw_dt takes an ideal PWM and
senses the real gates GP and GN of aw_drv, whose switch node SW carries 0.2 A out to the load
(the inductor's current over one period: SW swings to VIN with MP on, to MN's body diode
with both off). Stand-ins: IB an ideal 10 uA sink, VREF 0.6 V, BEN, SWEN and SSDONE high.
PWM: cycles 0 to 2 high from 20 ns after CLKH rises for 1.8 V / VIN + 20 ns (normal
operation), then high from cycle 3 on (duty limit: only BLANK turns MP off).
Thresholds from two diode-connected replica switches (W 1000, L 0.5, large so that their own
mismatch is small) at 100 nA * W/L: Vgs there. MN is on above GN = Vtn, MP on below
GP = VIN - |Vtp|.
The transient takes a 0.5 ns step ceiling: against 0.1 ns (aw_dt's first cut) its dead
times read about 0.3 ns lower at tt and 0.6 ns lower at ff_cold (least of 30 samples 2.60
against 3.20 ns), the highest duty 0.1 % higher at ff_cold (89.75 against 89.64 %), in a
quarter of the time.
Figures: dead times in cycle 2 (a: BLANK end, N off to P on; b: PWM fall, P off to N on)
and in cycle 4 (a_lim: BLANK end; b_lim: BLANK start); their least; overlap = max over
the run of min(GN - Vtn, VIN - |Vtp| - GP) (below 0: never both on); BLANK width and the
highest duty (the share of cycle 4 with GP below VIN - |Vtp|).

### ea_ac.sp

aw_ea open-loop AC and supply current.
Copy A: VC loaded by 0.15 pF (comparator input), DC loop closed through 1 GH so VC sits at
1.5 V: open-loop gain A(f), DC gain, unity-gain frequency and 180 deg plus the phase
there (the margin as a follower into 0.15 pF; in the converter the network loads it).
Copy B: VC held at 1.5 V by a 0 V AC-grounded source: gm = i(VC)/v(FB).
Copy C: inputs quiet, VC driven: output resistance and output capacitance.
Supply current of copy A (VINA), IB's 10 uA included: transient, BEN high (averaged 20 to
40 us) and BEN low (80 to 100 us; the bench's ideal 10 uA IB sink keeps running then and is
subtracted).
aw_ea is a part of the drawn core aw_core: the deck includes its schematic.

### ea_follow.sp

aw_ea as a unity-gain follower, FB - VREF against SS.
FB = VC, SS swept from 0.4 to 1.0 V. VALLEY at 0.2 V here: with FB = VC near 0.6 V the
anti-windup clamp (VC >= VALLEY - 0.1 V) would otherwise hold VC; in the converter VC sits
near VALLEY + 0.2 to + 1.2 V, not at FB.
aw_ea is a part of the drawn core aw_core: the deck includes its schematic.

### ea_offset.sp

aw_ea input offset, one mismatch sample a run.
`--samples N` (or a row's samples) each run draws its own fixed-seed mismatch sample, and
without it the run gives the systematic offset. Table in doc/mismatch.md.
Unity-gain loop with a level shift, FB = VC - 0.9 V, so VC sits at 1.5 V and FB - VREF is
the input-referred offset (systematic and random). SS at 2.0 V: the VREF input is active.
aw_ea is a part of the drawn core aw_core: the deck includes its schematic.

### ea_preset.sp

aw_ea preset of VC to VALLEY and the anti-windup clamp.
VALLEY an ideal 0.7 V, VC loaded 0.15 pF. 0-20 us BEN low (VC to GND); 20-40 us BEN high,
SWEN low (VC preset to VALLEY, FB = 0.65 V pushing VC down); 40-60 us SWEN high,
FB = 0.65 V (VC slews down: the clamp holds it); 60-80 us FB = 0.55 V (VC rises to the top
of its range). Prints VC in each phase and the VIN current with BEN low and while clamped.
aw_ea is a part of the drawn core aw_core: the deck includes its schematic.

### ls.sp

One deck for every corner: signoff supplies the models, the temperature, {vdd} and {vddd}
(`make block BLOCK=aw_ls CORNER=...`; design review R7 asks for both ends of VIN at the
corner's vddd, so instance B runs at 2.7 V and C at 5.0 V whatever the corner's VIN).
Figures are tabled in doc/blocks.md.
Four instances: A at VIN = {vdd}, B at 2.7 V, C at 5.0 V, D at VIN = 0 (unpowered VIN with
VDDD up: SS_DONE must read low).
Inputs are ideal VDDD pulses (stand-in for the sequencer's hd cells); SSDONE an ideal VIN pulse
(stand-in for aw_ss); D's SSDONE is left to the block's own weak pull-down.
Loads: 0.5 pF on BEN, BENB, SWEN, SWENB (many block inputs), 0.2 pF on CLKH, 5 fF on SS_DONE.
Delays from the input's VDDD/2 crossing to the output's VIN/2 crossing (and back for SSDONE).
Idle currents averaged over windows of a transient with every input at a rail.

### off_blocks.sp

One deck for every corner: signoff supplies the models, the temperature, {vdd} and {vddd}
(`make block BLOCK=aw_analog CORNER=ff_hot`: 5.0 V, 85 C, the corner of review R1).
Figures are tabled in doc/blocks.md.
The blocks of aw_analog, wired as in spice/aw_analog.spice but each with its own zero-volt
source from VIN (and aw_ls from VDDD); the core aw_core is one block (drawn, so signoff
simulates its extraction), with the sequencer's RTL through d_cosim, bridged as
in spice/aw_buck.spice (no VDDD current is modelled for it until it is synthesised). The
bench's sources from benches/sources.spice; VOUT loaded by 180 ohm as in benches/off.sp.
RUN low throughout. CLK runs 0-20 us, stays low 20-35 us and high 35-50 us. Each current is
averaged over 10-20 us (running), 25-35 us (stopped low) and 40-50 us (stopped high).
CLKH is read from 2 us on and, apart, over the first 2 us (the RTL's first clock edge).

### prot.sp

one deck for every corner (`make block BLOCK=aw_prot CORNER=...`)
BLANK as aw_ramp makes it: 100 ns high after each CLKH rise. A: CLKH stops high after its
rising edge at 5.5 us; B: stops low after its falling edge at 6.0 us (in both the last BLANK
starts at 5.5 us); C: shutdown as the macro has it (BEN, SWEN, BGOOD low, BLANK high,
aw_bias's sink off);
D: BGOOD falls at 8 us with the clock running. Each has its own VIN source and 100 pF on SS;
A, B and D an ideal 2.5 uA sink on IB (aw_bias's unit).

### pwm.sp

aw_pwm, delay, supply current and input capacitance.
Stand-ins: IB an ideal 10 uA sink (aw_bias), stopped with BEN; BEN and BENB ideal (aw_ls).
Step test: RAMP held at 0.6, 1.3 and 2.2 V; VC steps from 100 mV below RAMP to 20 mV above
(PWM rise) and from 100 mV above to 20 mV below (PWM fall): delay from VC crossing RAMP to
PWM crossing VIN/2.
Ramp test: RAMP 1 MHz, 0.7 to 1.9 V (1.333 V/us) against VC 1.3 V: delay after the crossing.
Current from VIN (IB's 10 uA included), VC 100 mV above and below RAMP 1.3 V; BEN low from
25 us: VIN current and the PWM level.
Input capacitance at VC: AC at 1 MHz, VC at 0.5 V, 100 mV below RAMP (cin_lo, RAMP 0.6 V) and
above it (cin_hi, RAMP 0.4 V).

### ramp.sp

One deck for every corner: signoff supplies the models (slow corners with res and cap high,
fast with low), the temperature and {vdd} (`make block BLOCK=aw_ramp CORNER=...`).
Figures are tabled in doc/blocks.md; ramp_load.sp runs the VALLEY buffer with its real load.
Stand-ins: IB an ideal 10 uA sink (aw_bias, off while BEN is low); VREF an ideal 0.6 V;
CLKH a 1 MHz 50 % clock at VIN, gated by BEN as the sequencer does; 20 fF on RAMP for
aw_pwm's input; the EA preset switch an ideal 1 kohm switch to 30 pF (initially 0 V),
closed from 0 to 8 us (BEN rises at 1 us, so VALLEY has 2 us to 3 us to settle it): the
first cut's preset target, not the real load (ramp_load.sp).
Figures: BLANK width, RAMP at the end of BLANK against VALLEY, ramp slope and peak, VALLEY
level and ripple, VALLEY error 2 us after BEN with 30 pF, average VIN current (IB's 10 uA
included) over 5 periods, and with BEN low the VIN current and the RAMP, VALLEY, BLANK
levels.

### ramp_load.sp

One deck for every corner: signoff supplies the models (slow corners with res and cap high,
fast with low), the temperature and {vdd} (`make block BLOCK=aw_ramp CORNER=...`).
Figures are tabled in doc/blocks.md.
VALLEY's real load: the drawn core aw_core (signoff simulates its extraction once it is
drawn: the EA's preset switch to VC, with C2, C1 behind R2, the EA's output and the wiring on
VC; the anti-windup replica diode on VALLEY) and aw_pwm's input on VC, beside the ramp's own
capacitors. VOUT at 0 V: the wake
starts from a discharged output. Stand-ins: ideal bias sinks (10 uA to aw_ramp, aw_ea and
aw_pwm, 2.5 uA to aw_ss) that start with BEN; CLKH a 1 MHz 50 % clock at VIN gated by BEN.
aw_ramp has its own 0.6 V reference VREFR (the EA's VREF stays still) for the tests below.
Loop gain: the buffer is a non-inverting amplifier with feedback factor b = 6/7 (the divider
of equal res_high_po units), so its loop gain follows from the closed loop H = VALLEY/VREFR
as T = b H / (1 - b H) (the pair's common-mode gain neglected). AC at the operating point,
clock stopped (RAMP then rests near VIN, so the 4 pF ramp capacitor also loads VALLEY
through the ramp mirror: heavier than while ramping), once with SWEN low (preset on:
the whole preset load) and once with SWEN high. Crossover (the last 0 dB crossing: above
the nulling zero |T| runs flat near 1 up to the output pole), phase margin there, gain
margin at -180 deg.
Transient: BEN rises at 1 us, SWEN 4 us later (the sequencer's N_BIAS = 4 cycles).
ramp_preset: VALLEY 2 us after BEN (at 3 us) against its settled value with the same
load (the operating point with SWEN low), and VC - VALLEY just before SWEN rises (VC's
preset). Then the clock stops at 12 us and VREFR steps by 10 mV at 16 us (SWEN high) and
back at 26 us (SWEN low again from 20 us, preset load): overshoot of VALLEY.

### ss_threshold.sp

aw_ss soft-start slope, SSDONE threshold and supply current.
Design review D2 (threshold a ratio of VREF with margin over the handover) and D3 (no DC
current from VREF). One aw_ss at the corner's VIN. Run through signoff at any corner,
with fixed-seed mismatch samples for the threshold's spread:
signoff sim signoff/aarwake.toml ss_threshold --corner tt --samples 30
(a bench with no row). aw_ss is a child of the drawn aw_core, so the deck includes its
schematic itself. VREF is the bench's 0.6 V through 40 kohm
(benches/sources.spice), so any DC current into VREF would show in vth_mv and trip_mv.
IB: an ideal 2.5 uA sink standing in for aw_bias, stopped with BEN.
Sequence: BEN at 1 us, SWEN at 5 us (SS released), SWEN low at 190 us, BEN low at 200 us.
Prints (mV and uA as named):
slope_mv_us     SS slope from 0.2 to 0.6 V
vth_mv          the threshold buffer's output VTH less the 0.6 V source, at 90 us
trip_mv         SS when SSDONE crosses VIN/2, less the 0.6 V source (the handover point)
trip_us         SSDONE's rise after SWEN
i_ramp_ua, i_done_ua   VIN current while SS ramps (40 to 80 us) and after SSDONE
i_off_na        VIN current with BEN low (220 to 240 us)
ssdone_early_v  highest SSDONE before 80 us (BEN and SWEN edges: no glitch)
iref_na         mean current out of the 0.6 V source, 10 to 180 us

## 3. Cost of the sign-off

The sign-off aims at 12,000 core-seconds of ngspice for the whole of `make test`, no run
over 12 minutes of one core, and 30 minutes on 8 cores. The table below is generated from
the run logs of the run it names by `python3 doc/bench_cost.py --run build/signoff --name
NAME`: each deck prints ngspice's totals (`.options acct`, or `rusage all` after `run` in a
`.control` block), and a command bench is timed by its run folder's file times.

<!-- cost table: generated by doc/bench_cost.py, do not edit -->

Cost of each bench in the local CI of 2ecf4f0, summed over its runs (corners, points and samples).
Core-seconds are ngspice's analysis times, or a command bench's run-folder file times,
with every run one thread on a loaded machine.

| bench | runs | simulated us | accepted points | core-seconds | longest run, s | read from |
|---|---|---|---|---|---|---|
| vout | 15 | 1800 | 264922 | 5591 | 463 | ngspice |
| loop | 10 | 1400 | 267800 | 4151 | 458 | ngspice |
| wake | 10 | 1600 | 240278 | 4084 | 529 | ngspice |
| model | 5 | - | - | 3239 | 691 | file times |
| rewake | 5 | 1000 | 144912 | 2705 | 632 | ngspice |
| restart | 8 | 800 | 124306 | 2516 | 343 | ngspice |
| line | 5 | 700 | 105934 | 1977 | 415 | ngspice |
| runtoggle | 3 | 600 | 86490 | 1569 | 556 | ngspice |
| clkloss | 8 | - | 127823 | 1394 | 197 | ngspice |
| dtdrv | 90 | 504 | 1065188 | 965 | 15 | ngspice |
| step | 5 | 400 | 58551 | 941 | 222 | ngspice |
| iq (aarwake/faults/ea_tail_on_vbn/run) | 1 | 100 | 46315 | 692 | 692 | ngspice |
| iq | 1 | 100 | 40282 | 507 | 507 | ngspice |
| vdddloss | 2 | - | 36860 | 412 | 221 | ngspice |
| biasbad | 4 | 100 | 29840 | 319 | 97 | ngspice |
| vinnovddd | 3 | 120 | 24087 | 306 | 115 | ngspice |
| off (aw_core) | 4 | 120 | 26858 | 268 | 73 | ngspice |
| off | 5 | 150 | 33072 | 213 | 62 | ngspice |
| eff | 1 | 60 | 9087 | 212 | 212 | ngspice |
| biasloss | 1 | - | 14365 | 159 | 159 | ngspice |
| flow | 1 | - | - | 123 | 123 | file times |
| modeleff | 1 | - | - | 120 | 120 | file times |
| modeleff (aarwake/faults/drv_gn_pullup_on_gnd/run) | 1 | - | - | 100 | 100 | file times |
| pgvin | 1 | 40 | 10309 | 84 | 84 | ngspice |
| seq | 1 | - | - | 9 | 9 | file times |
| seq (aarwake/faults/seq_pg_without_raw_ss_done/run) | 1 | - | - | 9 | 9 | file times |
| total | 192 | | | 32665 | 692 | |

<!-- end of cost table -->
