# Failures met: power path (aw_drv, aw_ls, aw_bias), first cut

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
