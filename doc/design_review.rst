Aarwake design review table
===========================

The project's table of every fault found in the plan ("Design review of the architecture",
R1 to R12), in a second review of the plan (cases C1 to C3) and in the review of the first
cut (D1 to D7), with the failing case, its severity, the fix or the reason for none, and
the test or run that covers it. Severity: *critical* (a binding row fails or the
converter can harm itself or its load), *major* (a row holds only by luck, or a figure
cannot be trusted), *minor* (a bench or a budget). A status names what was run; "open"
means the run has not shown the fix yet, and the item stands in ``signoff/pending``.

Runs named ``CI`` are rows of ``signoff run signoff/aarwake.toml`` (every locked corner) in
the CI run named in ``README.md``; ``sim BENCH CORNER`` is ``signoff sim
signoff/aarwake.toml BENCH --corner CORNER``; block decks are in ``benches/blocks/`` and
run with ``make block``. Figures are on the extracted core where the bench holds
``aw_core`` (every macro bench since the core was drawn). The *protection run* is ``signoff
sim signoff/aarwake.toml clkloss vdddloss vinnovddd biasbad biasloss pgvin`` at each row's
corners on commit 4c57e5f (2026-12-23); every one of its 21 rows was met.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 36

   * - id
     - failing case
     - severity
     - fix (or the reason for none)
     - test or run, and status
   * - R1
     - ``off`` at ff_hot, 5.0 V, 85 C: clock switching, shifter contention and floating
       mirror gates beside the switches' leakage leave the 5 uA row no margin
     - major
     - the sequencer gates the VIN-side clock with bias_en; BEN clamps every mirror-fed
       node; per-block currents read
     - ``off`` at every process, 5.0 V, 85 C (CI run): 0.126 to 0.232 uA (0.161 uA at tt; the table had read 0.028 to 0.107 uA before the protections: the rise is design review R11's VDDD-good detector in ``aw_ls``, 126 nA at ff_hot with VDDD up). Per block (``benches/blocks/off_blocks.sp``, ff_hot, CLK running, stopped low, stopped high, 2026-12-24): 0.232 uA in all, 96.8 nA of it aw_drv's switches and 126.4 nA aw_ls's detector; the clock costs nothing on the VIN side (doc/blocks.md). Closed
   * - R2
     - the EA specified by GBW alone: with gm near 20 uS the network loses 24 deg at fc
     - major
     - gm >= 250 uS, gm/(2 pi C_VC) >= 25 MHz, C2 its own MIM
     - ``benches/blocks/core_r2.sp`` on the extracted core, read up to twice each point's own crossover (fc from the CI run's ``loop``), with the zeros at 20 kHz: 7.28 and 6.75 deg at ss_hot, 2.7 and 5.0 V, against 6 deg; at most 5.35 deg at the other eight points (tt, 5.0 V); 8.48 / 6.07 deg at 200 kHz at two crossed corners with the zeros at 16.6 kHz; at fc itself at most about 4 deg (doc/blocks.md, doc/crossings.md). Open after three attempts: ``R2_corners``; ``loop`` holds 58.8 to 80.3 deg at every corner regardless
   * - R3
     - crossover moved with the res and cap corners: undershoot 92 to 95 mV at ss_hot
     - major
     - superseded by C2 (fixed ramp current, network sized with the zeros moving)
     - ``step`` and ``loop`` at the slow corners (CI run): ss_cold undershoot 33.46 mV against 0.18/(2 pi fc C) = 29.3 mV (fc 87.8 kHz at 2.7 V, C 11.15 uF with cap high); ss_hot 33.65 mV against 28.6 mV (fc 89.9 kHz); the 4.2 and 5.1 mV between are of the size that the architecture gives the ESR step (1.8 mV) and the duty-limit term (up to 22 mV at ss_hot). Limit 90 mV. Closed
   * - R4
     - the wake budget stopped at SS = VREF; the EA's soft minimum leaves FB low there
     - major
     - EA pair in weak inversion; SS runs past VREF + 0.3 V; budget to the handover
     - ``benches/blocks/ea_follow.sp``: FB within 12 mV of VREF at SS = VREF + 44 to 91 mV over the five corners; ``wake`` (handover_mv) 46 to 95 mV (CI run); SSDONE at VREF + 168 mV (30 samples, sigma 2 mV); wake 109.9 us (tt) to 128.2 us (ss_hot, 10 mA) against 150 (CI run). The budget now runs to the measured handover. Closed
   * - R5
     - switches sized at the best-case corner: wake at 200 mA short of duty at ss_hot
     - major
     - MP and MN sized at ss_hot, 2.7 V, 85 C
     - ``benches/blocks/drv_rdson.sp``: MP 0.347 ohm, MN 0.324 ohm at ss_hot; ``wake`` at ss_hot, 200 mA (CI run): highest duty 71.8 % against 85.8 % that BLANK leaves, 14.0 points of headroom (>= 5); against the worst of 30 mismatch samples of the duty limit at ss_hot in the same run (84.65 %) 12.8 points. Closed
   * - R6
     - SSDONE inverted and floating: PG with VOUT near 0 V, "done" without VIN
     - critical
     - non-inverting down path with a defined level; PG after a rising ss_done seen after
       sw_en, dropped when it falls
     - ``wake`` (pg_after_settle_us) and ``pgvin``: PG 1.5 us (tt), 6.6 to 7.7 us (ff_hot), 1.4 to 5.6 us (ss_cold) after VOUT stays within 2 % of its fitted final value; at ss_hot, 200 mA 5.5 us before with N_PG = 8; with N_PG = 20 and trtol 7 (``signoff sim ... wake`` at all five corners, d360da2): PG 6.49 to 24.7 us after; with the zeros at 20 kHz (CI run): 16.3 to 27.8 us after, the least at ss_hot, 10 mA; PG 0 V without VIN (pgvin). Closed
   * - R7
     - the level shifter sized at one corner: CLKH slow or stuck at ss_cold, 5.0 V
     - major
     - flip within 15 ns at both extremes; current-limited pull-ups
     - ``benches/blocks/ls.sp`` at ss_cold and ff_hot (doc/blocks.md): every edge within the 15 ns. Closed
   * - R8
     - restart into a charged output: MN on at zero duty sinks about 1.5 A
     - critical
     - MN held off until SSDONE
     - ``restart`` (rows restart_no_sink, restart_no_dip). Superseded by C1's fix: aw_pre presets the loop, so MN switches from the first pulse without sinking
   * - R9
     - a stopped clock removes the ramp reset and the duty limit
     - critical
     - clock-loss timer in ``aw_prot`` on the VIN side: 1.25 uA into 2.5 pF against VREF, emptied by one NMOS while aw_ramp's BLANK is high (100 ns after each CLKH rise; the first form, a 30 ns pulse after each CLKH edge from an RC delay, slowed every switching run by a quarter: notes/failures.md); no BLANK for 1.15 to 1.47 us (``benches/blocks/prot.sp`` over the corners) turns both switches off (SWENQ to ``aw_dt``) and discharges SS, so PG drops through ``aw_seq``'s raw ss_done gate
     - ``clkloss`` (rows clkloss_*), CLK held high and low for 50 us from 10 and 200 mA, resistive load, at ss_cold and ff_hot (protection run): switches off 0.66 to 1.51 us after the last rising edge, PG's gate low after 1.83 to 2.37 us (limit 5), VOUT 1.026 to 1.851 V (limits 0 and 1.854 V; the top is the running state's own settling at ss_cold, 10 mA: ``prot_settle``), abs I(L) at most 0.395 A (limit 0.6), gate drive at most 0.53 uV. Closed
   * - R10
     - a missing or low bias current is not detected
     - major
     - bias-good comparator in ``aw_bias``: IBIAS/4 into 400 kohm against VREF (good above 5.2 to 6.6 uA over the five corners), with a unit gated by the bias in its output stage and a weak pull-up, so no IBIAS at all reads bad; BGOOD gates SWENQ and SS in ``aw_prot`` and reaches ``aw_seq`` (bias_ok) through a second down path in ``aw_ls``
     - ``biasbad`` (IBIAS 0 and 3 uA from shutdown, tt and ss_cold; protection run): no switch command (DP, DN at most 30 uV), VOUT at most 0.55 uV, PG 0 V; ``biasloss`` (pin opened while running at 10 mA, tt): switches off (gate drive 0.33 uV), PG low 0.15 us after, VOUT at most 1.796 V. Closed
   * - R11
     - VIN present without VDDD leaves the shifters in their power-up state
     - critical
     - VDDD-good detector in ``aw_ls`` (32 x W0.42 L20 PMOS pull-up against an NMOS on VDDD, a MIM from VIN and a weak latching helper): VDDD absent pulls each up-shifter's latch to its low state
     - ``vinnovddd`` (VDDD 0 V, VIN 0 to 5.0 V in 10 us; tt, ss_cold, ff_hot; protection run): SW within 25 mV of 0 V, BEN, SWEN and CLKH at most 35 uV late in the ramp, IIN 0.04 to 0.16 uA at 5.0 V, aw_ls's detector 0.016 to 0.057 uA with VDDD at 0 V and 0.126 to 0.147 uA with VDDD up (limit 0.2). Closed
   * - R12
     - a current-source load before RUN pulls VOUT below 0 V through MN's body diode
     - minor
     - ``wake`` and ``off`` load VOUT with 1.8 V / load
     - ``wake``: VOUT 0 mV when RUN rises at every corner run. Closed
   * - C1
     - enabling MN at SSDONE with VC wound down sinks current and dips VOUT
     - critical
     - aw_pre presets the loop between BEN and SWEN: SS to aw_ea's balance, C1's far plate at FB, VC through aw_ea's preset switches at the duty that gives VOUT (a servo on PWM against FB); the converter then starts in forced PWM. The first fix, aw_drv's pre-bias mode (MN held off until continuous conduction), is removed: at light load it held the converter in discontinuous conduction (F1)
     - ``restart`` at tt, ss_cold, ff_hot, ff_cold, 2.7 and 5.0 V (rows restart_no_sink, restart_no_dip; local CI of 571f6ba): lowest I(L) -0.077 to -0.184 A (limit -0.3 A), dip 2.8 to 21.9 mV (limit 36 mV). Closed
   * - C2
     - the matched ramp makes the crossover go as RC squared
     - major
     - ramp current a fixed mirror of IBIAS into MIM; network sized with the zeros moving
     - ``benches/blocks/loop_design.py``; ``loop`` at every corner: PM 58.8 to 80.3 deg at 2.7 V and 68.7 to 78.5 deg at 5.0 V, fc 53.5 to 89.9 kHz at 2.7 V and 72.2 to 99.5 kHz at 5.0 V over the five corners (CI run). Closed
   * - C3
     - an unpowered VIN reads as "done"
     - major
     - two thick inverters on VDDD from SSDONE with a weak pull-down
     - ``pgvin`` (row pg_low_without_vin) and ``benches/blocks/ls.sp`` with VIN at 0 V. Closed
   * - D1
     - VDDD or CLK lost while running leaves MN on: I(L) -1.86 A, VOUT -0.79 V
     - critical
     - clock-loss timer and VDDD-good detector (R9, R11)
     - ``vdddloss`` (VDDD and the sequencer's outputs to 0 V in 1 us, 10 mA; tt, ss_cold; protection run): shifter outputs at most 4 nV after, switches off, VOUT at least 1.742 V, abs I(L) at most 0.19 A; with ``clkloss`` (R9) and ``vinnovddd`` (R11). Closed
   * - D2
     - SSDONE's threshold follows the resistor corner and carries 8.2 mV sigma of offset:
       SSDONE, MN's enable and PG's count can come before VOUT is in band
     - major
     - SSDONE at SS = 1.25 VREF: a buffer of VREF with a gain set by equal res_high_po units (one over four) into a second comparator; pairs of 256 um2
     - ``benches/blocks/ss_threshold.sp`` over 30 fixed-seed samples: SSDONE at VREF + 168.3 mV mean, sigma 1.95 mV, 164.3 to 171.2 (tt); 170.8 mV, sigma 1.96 (ff_hot); 168.4, sigma 1.98 (ff_cold); 73 mV over the worst handover (95 mV, ss_hot); the buffer's phase margin 64.7 to 74.1 deg (``ss_loop.py``). Closed
   * - D3
     - the SSDONE offset chain sinks 0.25 uA from VREF: 30 mV of VOUT with 40 kohm
     - major
     - VREF drives gates only
     - ``ss_threshold.sp``: VREF's DC current under 1 pA at every corner; every row is run with VREF through 40 kohm (benches/sources.spice). Closed
   * - D4
     - IBIAS floats in shutdown and dumps its charge at each wake
     - minor
     - an NMOS from the IBIAS pin to GND on BENB: the pin rests near GND in shutdown; no VIN current
     - ``benches/blocks/bias.sp`` and ``off_blocks.sp``: pin at 0.014 to 0.034 V in shutdown over the corners (-40 and 85 C), VIN current 0; after BEN the outputs are within 1 % in 0.22 to 0.43 us with no overshoot over 0.07 % (doc/blocks.md). Closed
   * - D5
     - wake overshoot 3.26 % at ff, 5.0 V, -40 C; PG before VOUT is within 2 %
     - critical
     - the handover at SSDONE (D2); ``ff_cold`` a locked corner
     - ``wake`` at ff_cold, both loads: overshoot 0.064 % (200 mA) and 0.082 % (10 mA) against 3 %, wake 89.9 us, PG 11.6 and 11.8 us after VOUT stays within 2 % of its fitted final value (``signoff sim``, the design as committed); at trtol 7 (d360da2): overshoot 0.169 % (200 mA) and 0.123 % (10 mA), wake 90.8 and 93.9 us, PG 24.7 and 21.6 us after; in the CI run: 0.115 % and 0.237 %, wake 87.8 and 88.7 us, PG 27.8 and 26.8 us after. Closed
   * - D6
     - the loop reading at the fast corners is not understood (averaged 55.6 deg against
       67.8 deg measured at ff_hot, 2.7 V)
     - major
     - a second measurement: other amplitudes, a longer window, the loop split at VC
     - ``loop`` with half amplitudes and a 100 us window, and ``benches/loop_split.sp`` at ff_hot and tt (doc/loop_reading.md): 67.3 to 74.8 deg at ff_hot, 2.7 V; the compensator half matches the ideal network within 0.2 dB and 2 deg, the modulator half carries 4 to 17 deg of lead from VC's 189 mV ripple, which an averaged model lacks. Since then the tones are read by one joint least-squares fit of the tones, the switching ripple and a line (``aw_wave.tones``): a line fitted first and taken off had moved the reading by about 4 deg near crossover (notes/failures.md). Closed
   * - D7
     - the VALLEY buffer's stability is not shown with its real load
     - minor
     - none needed: the buffer was stable with its real load
     - ``benches/blocks/ramp_load.sp`` at every locked corner and the crossings: phase margin at least 79.7 deg, gain margin at least 20.8 dB, with the real preset and running loads; the preset settles within 2.2 mV in 2 us (target 10 mV), so ``ramp_preset`` is closed too (doc/blocks.md, doc/crossings.md). Closed
   * - E1
     - no planted circuit fault moved a figure of the model: with ``drv_gn_pullup_on_gnd``
       the model bench's drv.sp stopped at "measure t_db out of interval" (a crash, no
       figure), and ``ea_tail_on_vbn``'s header put the failing ``iq`` on the tail
     - major
     - drv.sp's waveform read by ``aw_measure.power_stage``, a missing diode edge taken at
       the period's end; the ``modeleff`` bench (the block decks and one model run) and
       the project's row ``efficiency_model`` (the model's efficiency at 100 mA, 3.6 V, tt,
       at least 85 %); ``drv_gn_pullup_on_gnd`` aimed at it; both circuit patches' headers
       written from their runs; every patch regenerated to apply with no offset
     - ``sim modeleff tt`` in a copy with ``drv_gn_pullup_on_gnd``: 83.28 % (95.59 % clean),
       r_n 8.05 ohm, dead times 122 and 376 ns, 68.7 s of CPU; ``iq`` with a sense in each
       block's VIN, in a copy with ``ea_tail_on_vbn``: 718.9 uA, of it aw_drv 513 uA and
       aw_core 65.1 uA (63.4 uA clean); the other two in copies as well (``make seq``:
       20 failures; ``signoff run signoff/aw_core.toml --only drc``: 12 nwell.8
       violations). In the local CI of 3e838ba every planted fault was caught (3 of 3 and 1 of 1) and efficiency_model read 95.59 % clean. Closed
   * - E2
     - the pending reason for the 2.7 V crossover was not what the loop's own model shows;
       the crossover spreads from 53.5 to 89.9 kHz at 2.7 V over the corners
     - minor
     - the reason rewritten from the averaged loop (63.7 kHz at 2.7 V and 104 kHz at
       5.0 V at tt: the 2.7 V figure is the network's sizing); the spread is taken after the
       sign-off's cost
     - ``fc_2v7`` in ``signoff/pending``. Open
   * - E3
     - ``off`` and ``iq`` run the sequencer as RTL, so its VDDD current is not counted
       (about 0.3 uA of Liberty leakage at 85 C beside 0.232 uA for the whole macro)
     - major
     - taken after the sign-off's cost: the sequencer's gate-level netlist on the kit's
       transistor models in ``off`` and ``iq``
     - ``E3_sequencer_current`` in ``signoff/pending``. Open
   * - E4
     - with CLK stopped high, RUN low leaves CLKH high through shutdown (the clock gate's
       latch opens only while CLK is low)
     - minor
     - taken after the sign-off's cost: the latch cleared by RUN
     - ``E4_clock_gate`` in ``signoff/pending``. Open
   * - E5
     - the loop bench's tones on multiples of 20 kHz shared intermodulation bins and left
       the filter's resonance unread; margins moved by up to 8 deg between runs
     - major
     - thirteen tones on odd multiples of 10 kHz over 100 us (second-order products and the
       switching sidebands fall between the tones); reltol 2e-3 with a 20 ns ceiling; the
       step's damping printed beside the margin (notes/failures.md)
     - ``loop`` at every corner and ``step`` at every corner in the CI run; side by side
       before it: ff_cold, 2.7 V 55.19 deg at 1e-3 and 52.78 deg at 2e-3; at ss_hot, 5.0 V
       four settings read 83.3 to 90.9 deg with the same uneven phase between 90 and 130 kHz
       (third-order products of odd multiples are odd multiples). Local CI of 3e838ba: 51.46
       deg (ff_cold, 2.7 V) to 90.94 deg (ss_hot, 5.0 V); the step rings at 37 and 52 kHz with
       damping 0.28 and 0.41 at ff_hot and ff_cold, the closed-loop pair near the filter's
       resonance (doc/loop_reading.md). Closed
   * - E6
     - a slow closed-loop pole beside the type III zeros: the line ramp's tail 12.7 us at
       tt and 18.4 us at ss_hot, not within 5 mV by the end of ``line`` at ss_hot
     - major
     - none kept: the pole lies between the integrator and the lower zero, which falls to
       15.9 kHz at the slow corner; zeros above the filter's pole (drawn on a branch) gave
       12.3 us at ss_hot but about 44 deg at ff_cold, 2.7 V on the new loop bench; two
       model-only structures did not reach 10 us (notes/failures.md)
     - ``line`` and ``wake`` print the tail (``tail_tau_us``), the line ramp's peak and its
       time to within 5 mV: in the local CI of 3e838ba the line tail is 11.1 us (tt) to
       18.3 us (ss_hot), the wake's 11.2 to 27.6 us (doc/datasheet.md). Open (``line_settle``,
       ``prot_settle``)
   * - E7
     - aw_drv's pre-bias latch changes state with no input moving at trtol 7 and 20 ns steps:
       RUN dropped 40 us into a wake at tt, 10 mA and raised 20 us later, MN on for 8 us with
       no pulse, I(L) -0.61 A, VOUT 0.60 to 0.17 V; ``restart`` held only at trtol 1 and 5 ns
     - critical
     - first the flags on 1 pF with weak keepers (notes/failures.md); since F1 the pre-bias
       mode and its flags are gone, and aw_pre's ready flag is built the same way
     - ``restart`` and ``runtoggle`` (rows runtoggle_no_sink, runtoggle_no_drop,
       runtoggle_second_wake) at the sign-off's trtol 7 and 20 ns (local CI of 571f6ba):
       runtoggle at tt, ss_cold and ff_cold -0.055 to -0.132 A, drop 9.0 to 11.5 mV, second
       wake 60.9 to 107.1 us. Closed
   * - F1
     - RUN raised 20 us after shutdown from regulation, 10 mA: no pulse for 76 to 102 us,
       then diode-mode ringing; wake 170 to 294 us
     - critical
     - aw_pre presets SS, C1 and VC (C1)
     - ``rewake`` (local CI of 571f6ba): 12.7 to 27.9 us, overshoot 0.11 to 0.86 %. Closed
   * - F2
     - XBSP (gate VIN, source SW): gate-source 6.18 V at ff_cold, 5.0 V, over the kit's 5.5 V
     - minor
     - removed with the pre-bias mode (F1)
     - rows step_switch_vgs, wake_switch_vgs (local CI of 2ecf4f0): at most 5.046 V. Closed
   * - F3
     - an IBIAS source left on with RUN low: its 10 uA flows to GND through the held pin,
       uncounted by ``shutdown_current``
     - minor
     - datasheet (pins, operating conditions) and doc/design.md: source off while RUN is low
     - documents only; no run. Closed
