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
``aw_core`` (every macro bench since the core was drawn).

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
     - @R1@
   * - R2
     - the EA specified by GBW alone: with gm near 20 uS the network loses 24 deg at fc
     - major
     - gm >= 250 uS, gm/(2 pi C_VC) >= 25 MHz, C2 its own MIM
     - @R2@
   * - R3
     - crossover moved with the res and cap corners: undershoot 92 to 95 mV at ss_hot
     - major
     - superseded by C2 (fixed ramp current, network sized with the zeros moving)
     - @R3@
   * - R4
     - the wake budget stopped at SS = VREF; the EA's soft minimum leaves FB low there
     - major
     - EA pair in weak inversion; SS runs past VREF + 0.3 V; budget to the handover
     - @R4@
   * - R5
     - switches sized at the best-case corner: wake at 200 mA short of duty at ss_hot
     - major
     - MP and MN sized at ss_hot, 2.7 V, 85 C
     - @R5@
   * - R6
     - SSDONE inverted and floating: PG with VOUT near 0 V, "done" without VIN
     - critical
     - non-inverting down path with a defined level; PG after a rising ss_done seen after
       sw_en, dropped when it falls
     - @R6@
   * - R7
     - the level shifter sized at one corner: CLKH slow or stuck at ss_cold, 5.0 V
     - major
     - flip within 15 ns at both extremes; current-limited pull-ups
     - @R7@
   * - R8
     - restart into a charged output: MN on at zero duty sinks about 1.5 A
     - critical
     - MN held off until SSDONE
     - @R8@
   * - R9
     - a stopped clock removes the ramp reset and the duty limit
     - critical
     - clock-loss timer (built with the rest of the logic)
     - open: not built (``signoff/pending`` R9)
   * - R10
     - a missing or low bias current is not detected
     - major
     - bias-good comparator (built with the rest of the logic)
     - open: not built (``signoff/pending`` R10)
   * - R11
     - VIN present without VDDD leaves the shifters in their power-up state
     - critical
     - shifter outputs forced low without VDDD (built with the rest of the logic)
     - open: not built (``signoff/pending`` R11)
   * - R12
     - a current-source load before RUN pulls VOUT below 0 V through MN's body diode
     - minor
     - ``wake`` and ``off`` load VOUT with 1.8 V / load
     - @R12@
   * - C1
     - enabling MN at SSDONE with VC wound down sinks current and dips VOUT
     - critical
     - @C1fix@
     - @C1@
   * - C2
     - the matched ramp makes the crossover go as RC squared
     - major
     - ramp current a fixed mirror of IBIAS into MIM; network sized with the zeros moving
     - @C2@
   * - C3
     - an unpowered VIN reads as "done"
     - major
     - two thick inverters on VDDD from SSDONE with a weak pull-down
     - @C3@
   * - D1
     - VDDD or CLK lost while running leaves MN on: I(L) -1.86 A, VOUT -0.79 V
     - critical
     - clock-loss timer and VDDD-good detector (R9, R11), built with the rest of the logic
     - open: not built (``signoff/pending`` D1)
   * - D2
     - SSDONE's threshold follows the resistor corner and carries 8.2 mV sigma of offset:
       SSDONE, MN's enable and PG's count can come before VOUT is in band
     - major
     - @D2fix@
     - @D2@
   * - D3
     - the SSDONE offset chain sinks 0.25 uA from VREF: 30 mV of VOUT with 40 kohm
     - major
     - VREF drives gates only
     - @D3@
   * - D4
     - IBIAS floats in shutdown and dumps its charge at each wake
     - minor
     - @D4fix@
     - @D4@
   * - D5
     - wake overshoot 3.26 % at ff, 5.0 V, -40 C; PG before VOUT is within 2 %
     - critical
     - the handover at SSDONE (D2); ``ff_cold`` a locked corner
     - @D5@
   * - D6
     - the loop reading at the fast corners is not understood (averaged 55.6 deg against
       67.8 deg measured at ff_hot, 2.7 V)
     - major
     - a second measurement: other amplitudes, a longer window, the loop split at VC
     - @D6@
   * - D7
     - the VALLEY buffer's stability is not shown with its real load
     - minor
     - @D7fix@
     - @D7@
