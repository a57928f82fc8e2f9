# Failures met on the core (aw_ea, aw_comp, aw_ss), first cut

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
