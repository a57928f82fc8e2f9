# Aarwake design notes

How each block works and why it is sized as it is. The netlists keep the reason for each
size beside its device; measured block figures are in doc/blocks.md, doc/mismatch.md and
doc/crossings.md, the macro's in doc/datasheet.md. Port lists of the macro are in the
datasheet's pin table.

## 1. aw_ea: error amplifier

A folded cascode with a PMOS input pair in weak inversion. Ports: VREF and SS are two
positive inputs in parallel (the lower gate takes the tail current, so the amplifier follows
the lower of the soft-start and the reference), FB the negative input, VC the output,
VALLEY the anti-windup reference (about 0.7 V from aw_ramp), VP the preset level (aw_pre's
duty servo), IB its own PMOS diode (aw_bias sinks 10 uA), BEN and BENB the bias enable,
SWEN (low presets VC to VP).

| target (tt) | value |
|---|---|
| gm | >= 250 uS |
| gm / (2 pi C_VC) | >= 25 MHz |
| DC gain | >= 60 dB |
| VC range | 0.5 V to VIN - 0.5 V |
| offset sigma | <= 2 mV |
| supply | <= 60 uA from VIN, IB's 10 uA included |

- BEN low: IB, VCP and the mirror gate go to VIN; VBN, VCN, VG to GND; VC to GND; no static
  current.
- SWEN low with BEN high: VC is preset to VP through two series NMOS (gates BEN and
  SWENB); SWENB comes from a small inverter inside.
- Anti-windup: a follower MNC from VIN to VC, its gate VG a replica diode MNR on VALLEY at
  1 uA, conducts only once VC falls about 0.1 V below VALLEY.

## 2. aw_comp: divider and type III network

VOUT is 1.8 V at FB = VREF = 0.6 V: R1 = 2 Rb, from equal res_high_po units. The two zeros
sit together near 20 kHz, a little below the filter's 23 kHz double pole (margin at ff_hot,
2.7 V); the two poles together at 1.6 MHz, the ESR zero. Values come from
benches/blocks/loop_design.py, which predicts fc 63.6 kHz at 2.7 V and 103.8 kHz at 5.0 V
(tt) and a worst PM of 52.4 deg (ff_hot, 2.7 V, 10 mA) with the fixed ramp. The zeros were
at 16.6 kHz first; there VOUT's slow closed-loop pole after a line or load change held a
tail of tens of microseconds (notes/failures.md, "Line regulation read on an unsettled
tail").

| element | value (tt) |
|---|---|
| R1 | 480 kohm (6 units of 80 k) |
| Rb | 240 kohm (3 units) |
| R2 | 480 kohm (6 units) |
| R3 | 6.07 kohm |
| C1 | 16.4 pF (9 units) |
| C2 | 0.207 pF |
| C3 | 16.4 pF (9 units) |

MIM plates: the first terminal (c0) is the top plate; bottom plates sit on VOUT and VC, the
low-impedance nodes; FB sees only top plates (C2's top, R3 and R2).

## 3. aw_ss: soft-start and its done threshold

0.75 uA into 100 pF: 7.5 mV/us (6.7 mV/us with cap high; design review R4). SS is held at
GND while BEN is low, set by aw_pre's tracker while SWEN is low (section 15), and runs on
toward VIN after the ramp; at most 5 uA in all (IB's 2.5 uA included); BEN low draws nothing
and holds SSDONE low, as does SWEN low.

The SSDONE threshold (design review D2) is a ratio of VREF with margin over the handover,
and VREF carries no DC current (D3). Amplifier A1 (PMOS pair, NMOS mirror, NMOS
common-source output with a PMOS load, Miller compensation with a nulling resistor) buffers
VREF with a gain of 1.25 set by equal res_high_po units (one over four): VTH = 1.25 VREF =
VREF + 150 mV. A2 compares SS with VTH (PMOS pair, NMOS mirror, NMOS gain stage with a PMOS
load, then a VIN-side inverter: SSDONE swings 0 to VIN) and trips about 19 mV past VTH on
the 7.5 mV/us ramp, so SSDONE rises at about VREF + 168 mV. aw_ea's follower reaches FB =
VREF - 12 mV at SS = VREF + 69 mV (tt), + 91 mV (ss_hot) and + 93 mV (ff_hot): about 70 mV
of margin, over 30 sigma of the threshold's own mismatch. Each mV of threshold costs about
0.13 us of SSDONE.

Sizes: current units W 2 L 16 (0.25 uA each; 32 um2 halves the slope's spread against W 1
L 8); the A1 and A2 pairs W 32 L 8 (256 um2) in weak inversion; mirrors W 8 L 20 (W/L 0.4,
so their gm and share of the offset stay well below the pair's).

## 4. aw_core: the drawn core

aw_ea, aw_comp and aw_ss as one cell, laid out in Magic (section 14) and simulated extracted
in every macro bench. Its ports: VOUT (the divider's top), VREF, VC (to aw_pwm), SS (a probe),
SSDONE (VIN domain), VALLEY (from aw_ramp), VP (the preset level from aw_pre), FB and N1
(the network's summing node and C1's far plate, for aw_pre), IB_EA and IB_SS (bias sinks of 10 and 2.5 uA from
aw_bias), BEN, BENB, SWEN, SWENB (VIN-domain enables from aw_ls), VIN, GND.

## 5. aw_pwm: PWM comparator

Complementary NMOS and PMOS input pairs, each a symmetric OTA (three current mirrors a
pair), their output currents summed on one high-impedance node that swings rail to rail,
then an inverter and a NOR with BENB. Either pair alone gives a full output swing, so the
input range covers 0.5 V (PMOS pair) to 2.4 V (NMOS pair) at VIN 2.7 V. Input drains tied
straight to the output node were tried first: the node was clamped between the two tails
(notes/failures.md, "Timing path"). PWM is VIN when VC > RAMP and BEN is high. Targets
(architecture, "Blocks", aw_pwm): delay <= 30 ns at 20 mV overdrive on both edges at every
corner; <= 80 uA at tt; a small input capacitance at VC.

## 6. aw_drv: drivers and power switches

DP high turns MP on (GP low), DN high turns MN on (GN high); the converter runs in forced
PWM from the first pulse, since aw_pre presets the loop for the output as it stands (section
15). GP and GN are the real gates, sensed by aw_dt. Targets (architecture, "Blocks",
design review R5): MP <= 0.5 ohm and MN <= 0.4 ohm at ss, 2.7 V, 85 C; chain delay <= 20 ns;
shutdown leakage of both switches <= 2 uA at ff, 5.0 V, 85 C. DP to GP is five inverters,
DN to GN four; each stage about 4 times the one before.
The switches are drawn as 20 um fingers, 50 a device, drains shared between finger pairs:
AD = AS = 0.29 W, PD = 25 x 1.16 um, PS = 24 x 1.16 + 2 x 20.58 um; inverters one finger,
AD = AS = 0.29 W, PD = PS = 2 (W + 0.29).

A 320 ohm, 45 pF snubber from SW damps the ring of the inductor with the node's capacitance
(about 11 MHz) once both switches are off, at C VIN^2 f = 0.6 mW at 3.6 V.

## 7. aw_seq: the wake-up sequencer

RUN low clears every register at once and holds every output low; clk_vin falls at the
next low phase of CLK, so it never makes a short pulse. RUN is synchronised by two
flip-flops and bias_en follows it. sw_en rises after N_BIAS = 4 cycles of bias_en with the
synchronised bias_ok high; bias_ok low holds the count at zero, and bias_ok falling while
switching drops sw_en and pg and waits again (design review R10). pg rises N_PG = 20 cycles
after a rising ss_done seen after sw_en (synchronised by two flip-flops); an ss_done already
high before sw_en does not count (R6). pg drops at once when ss_done falls and waits for the
next rising edge; it is also gated by the raw ss_done and bias_ok, so it drops with no clock
once the VIN side's clock-loss timer has discharged SS (R9). N_PG = 20 puts pg past VOUT's
15 to 20 us tail at the slow corners (notes/failures.md, "PG before VOUT settles at ss_hot").

## 8. aw_bias: bias distribution and bias-good

The bench's 10 uA into the IBIAS pin feeds an NMOS diode of four units, mirrored to each
block's own PMOS diode: IB_EA, IB_PWM and IB_RAMP sink 10 uA, IB_SS, IB_PROT, IB_DT and
IB_PRE 2.5 uA, each output compliant from about 0.5 V to VIN. A unit is one NMOS W 6 um, L 8 um (2.5 uA): W 6
keeps Vdsat low for the 0.5 V end of the compliance (W 2 lost 2.6 % there); the long L is
for matching and output resistance. Every unit is its own instance, so each draws its own
mismatch.

| target (tt) | value |
|---|---|
| supply beyond IBIAS | <= 20 uA |
| output compliance | 0.5 V to VIN |
| BEN low | no current from VIN or from the pin's source |

- BEN low opens the diode's feed and BENB clamps the mirror gate to GND: no static path,
  every output off (design review R1). BENB also holds the IBIAS pin near GND, so the pin
  has a defined state in shutdown (D4). The pin then sinks whatever its source delivers,
  and the shutdown current (VIN and VDDD) does not count it: the bias source is to be off
  while RUN is low. While RUN is high the pin takes 10 uA into the macro.
- BGOOD (VIN logic, named BGOODI in aw_analog, where aw_pre adds its ready term) is high
  while IBIAS is above about 6 uA: a quarter of IBIAS into 400 kohm against VREF, whose pin
  sees one gate (design review R10).

## 9. aw_ls: level shifters and VDDD-good

Up-shifters take BIAS_EN, SW_EN and CLK_VIN from the sequencer's VDDD domain to BEN/BENB,
SWEN/SWENB and CLKH (0 to VIN); down-shifters take SSDONE and BGOOD back as SS_DONE and
BIAS_OK, the same polarity. Targets (architecture, "Blocks"; design review R6, R7): each up
edge within 15 ns at ss, -40 C, VDDD 1.6 V, VIN 5.0 V and at ff, 85 C, VDDD 1.95 V,
VIN 2.7 V; CLKH duty near 50 %; no static current with inputs at the rails; the SSDONE
pull-down well under 1 uA at 5.0 V.

- Up-shifter: VDDD-side thick-oxide inverters make the input and its complement; NMOS
  pull-downs; cross-coupled PMOS pull-ups, each in series with a PMOS limiter whose gate is
  the same side's input, so the side being pulled down has its pull-up starved. With its
  gate at VDDD the limiter is nearly off at VIN 2.7 V; at 5.0 V it stays on and the L = 1
  cross pair limits the current.
- VIN at 0 V with VDDD up reads SS_DONE and BIAS_OK low.
- VDDD absent: a VIN-side VDDD-good detector of at most 0.2 uA forces BEN, SWEN and CLKH
  low (design review R11, D1), so the latches can not hold a switch on; a power-up with VIN
  before VDDD starts every output low.

## 10. aw_dt: dead time and enable

P request = PWM and not BLANK and SWEN; N request = not P request and SWEN. DP = P request
and GNS sensed low, delayed; DN = N request and GPS sensed high, delayed. GNS (MN's real
gate) is sensed by an inverter skewed to trip low (strong NMOS, weak long PMOS), GPS (MP's)
by one skewed to trip high, so each switch is seen off only once its gate is near its off
rail: break-before-make through the real gates. Each sensed edge then starts a timed delay:
10 uA (four units of a PMOS mirror fed by aw_bias's 2.5 uA IB_DT) charges about 23 fF (a
13 fF MIM and the node's own) to an inverter's threshold near VIN/2, reset at once by the
opposite edge and held reset with SWEN low. C V / I grows with VIN where the sensing and the
driver are fastest, so the dead time holds 7 to 14 ns over the corners and the crossed
corners (doc/blocks.md, "aw_dt"); the long-L inverters it replaces shrank with fast
transistors and a high VIN (3 ns at ff_cold, 5.0 V: notes/failures.md, aw_dt item 11).
Dead time = sensing + the timed delay + two gates + the driver's delay to the other gate's
threshold. Targets (architecture, "Blocks", aw_dt): 5 to 20 ns on each edge, no overlap.
It draws 2.5 uA of bias from VIN while BEN is high, and nothing with BEN low. SSDONE
stays in the port list and is not used: a start into a charged output is handled by
aw_pre (section 15).

## 11. aw_ramp: ramp, valley and blanking

- Ramp: a fixed 5 uA PMOS mirror from IB, cascoded so that it does not move with VIN, into a
  3.7 pF MIM whose bottom plate sits on VALLEY, so the reset switch shorts the cap across
  itself: the reset charge never leaves the cap and VALLEY sees only the constant ramp
  current. RAMP runs 0.7 to 1.9 V at 1.333 V/us (second review of the plan, C2: not VREF
  over a resistor).
- VALLEY = VREF x 7/6 = 0.7 V: a two-stage amplifier (PMOS pair at 0.6 V, NMOS
  common-source output sinking the ramp's 5 uA and a 15 uA PMOS load), the gain set by equal
  res_high_po units (1 over 6), Miller capacitor with a nulling resistor. Its real load is
  VC's 0.3 pF with C1 (16 pF) behind R2 (480 kohm) through the EA's preset switch (design
  review D7), not the 30 pF the first cut sized it for.
- BLANK: each CLKH rise starts a 5 uA charge of a 0.83 pF MIM from 0 V; a PMOS-pair
  comparator against VREF ends the pulse, so its width is C VREF / I plus the comparator's
  delay, free of VIN and thresholds (an inverter chain would spread about 3:1 over the
  input range and corners). The MIM's +-11.5 % and mismatch leave the highest duty between
  about 85 and 89.6 %.
- BEN low: no static current, RAMP = VALLEY = 0, BLANK high.

| target | value |
|---|---|
| VALLEY | 0.7 V +- 50 mV |
| slope | 1.333 V/us |
| BLANK, every corner | 80 to 150 ns, highest duty <= 90 % |
| supply (tt) | <= 40 uA |
| VALLEY preset | within 10 mV in 2 us |

## 12. aw_prot: clock-loss timer and switching gate

A 2.5 pF MIM at node D is charged by 1.25 uA (one unit of a PMOS mirror on IB_PROT's 2.5 uA)
and emptied by one NMOS while aw_ramp's BLANK is high, 100 ns after each CLKH rise. With the
clock running D peaks at 0.41 V (ss_cold) to 0.53 V (ff_cold), under VREF's 0.6 V; with CLK
stopped high or low (no BLANK) the switches turn off 1.15 to 1.47 us after the last rising
edge (block bench prot). A comparator of the form of aw_ramp's BLANK
comparator (VREF sees a gate only) then takes SWENQ low, which turns both switches off
through aw_dt, and discharges SS, so SSDONE falls and the sequencer's raw gate drops PG with
no clock (design review R9). Bias good low (aw_bias's BGOODI, before aw_pre's ready term)
gates SWENQ and discharges SS as well (R10). At an operating point no
clock edge has emptied D: a running bench starts D at 0 by its own initial state; from
shutdown BENB holds it at 0.

## 13. aw_analog and aw_buck: the macro

aw_analog joins every analog block, aw_pre among them: the sequencer's outputs BIAS_EN, SW_EN and CLK_VIN enter
through aw_ls, SS_DONE and BIAS_OK leave through it. aw_buck adds the sequencer aw_seq: in
the transistor benches its RTL (rtl/aw_seq.sv, compiled by `make rtl`) runs through ngspice's
d_cosim (Icarus), bridged at VDDD levels with a single threshold at VDDD / 2 (a band between
two thresholds gives the RTL an unknown state on every edge, which it takes as a second
clock edge); no VDDD current is counted for it (architecture, "Between domains").

## 14. Layout of aw_core

layout/aw_core.tcl draws the core in Magic from the kit's device generators
($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl, sky130::*_draw with the parameters of
sky130::*_defaults); layout/aw_core.py runs it (make layout). Plan, in um:

- left column: rows of devices, each with a channel of metal-3 tracks above and below; a
  terminal reaches its net's track by a metal-2 stub (via1 at the terminal, via2 on the
  track); in normal orientation source, drain and body go up, gates down;
- spine column: one vertical metal-2 line a net for every net used in more than one channel
  and for every port; tracks end on it with a via2; ports are labelled on it;
- right column: the MIM arrays; their plates reach the spines on metal 4 (via3, via2).

Matching: the EA's three-input PMOS pair is one 26-finger device (common centroid, a dummy
at each end); XMN1/XMN2 and XMP5/XMP6 are ABBA arrays with end dummies; the divider and
network resistors are one array of equal units with a dummy at each end, and so are the
soft-start's; its PMOS current units are one stack with a dummy at each end. The EA pair and
the soft-start comparator A2 (pair and mirror) stand inside a p+ substrate ring (GND) and
an N-well ring (VIN). GND is the substrate: every p+ tap is on GND.

## 15. aw_pre: loop preset for a start into a charged output

Between BEN and SWEN (PRE) aw_pre sets the loop's state for the output as it stands, so that
switching starts in forced PWM with no step and sinks no current into a charged output
(design review C1). The type III network holds VC in C1's charge (VC - FB, no current in R2),
and moving it by dVC through R1 takes an integral of VOUT's error of R1 C1 dVC, 3.8 to 7 us V
from the valley to forced PWM's duty; only a preset avoids that error (notes/failures.md,
"Wake into a charged, loaded output"). It is a schematic block, outside the drawn core, fed
by aw_bias's IB_PRE (2.5 uA); every part draws current only during PRE.

| part | what it holds | how |
|---|---|---|
| SS tracker | SS where aw_ea balances with FB | a copy of aw_ea's input pair (W100 L1 each, half the density of current) with its output on SS, 15 uA tail |
| N1 follower | C1's far plate N1 at FB | 5-transistor OTA, 5 uA tail, so C1 takes VC - FB and R2 carries nothing into FB |
| duty servo | VC at the duty that gives VOUT | P = PWM and not BLANK, 2:1 divider, poles at 0.5 and 0.8 us, integrator 400 k and 9.1 pF into VP and aw_ea's preset switches |
| ready | BGOOD until the servo is near lock | a flag on 1 pF, set once xb passes FB less 16 mV, cleared by BENB; ready = flag or SWEN; BGOOD = BGOODI and ready |

- The tracker copies aw_ea's soft minimum of SS and VREF: at FB 6 mV under VREF it sets SS
  76 mV over FB; with FB at or over VREF no SS balances and SS runs to 1.3 to 1.7 V, so
  aw_ea then regulates to VREF.
- P's average over 3 equals FB exactly when the duty gives VOUT, since the divider has
  aw_comp's ratio; the servo crosses over at 30 to 55 kHz from 2.7 to 5.0 V, under its
  filter's poles, and reaches ready 6 to 20 us after BEN for an output held at 1.8 V
  (`pre_servo`, doc/blocks.md). xb keeps a ripple of 40 to 160 mV peak to peak, so ready
  is a flag: set once xb's peak passes FB less 16 mV, held until BEN falls. It sets with VC
  43 to 55 mV short of lock (3 to 4 % of duty); the loop takes the rest after SWEN. A start
  from 0 V is ready at once (xb and FB both 0), so the wake from shutdown is not delayed.
- The sequencer waits on BGOOD's ready term through bias_ok, so SWEN (and the soft-start
  from SS's preset) come once the servo is near lock; aw_prot takes BGOODI, so its SS
  discharge does not fight the tracker.

