* drv_sw_ff_hot.sp -- aw_drv switching bench: ff, 5.0 V, 85 C, 1 MHz, 4.7 uH / 10 uF at 1.8 V, 0.2 A.
* DP and DN from ideal pulses with 15 ns dead time (stand-in for aw_dt). Open loop, fixed duty;
* the output starts at 1.8 V with 0.2 A in the inductor and drifts little over the 10 us run.
* Run from /tmp/aw_run/power: ngspice -b /work/main/benches/blocks/drv_sw_ff_hot.sp. Figures measured on cycle 9 (8 to 9 us).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.option seed=1
.include /work/main/spice/aw_drv.spice
.param vdd=5.0 per=1u ton=380n dt=15n tr=1n
* VIN ramps up over 100 ns: a step at t = 0 with uic stopped the ff run at the first step
VIN vin 0 PWL(0 0 100n {vdd})
* DP high (MP on) for ton; DN high (MN on) in the rest, 15 ns gaps on both sides
VDP dp 0 PULSE(0 {vdd} {dt} {tr} {tr} {ton-tr} {per})
VDN dn 0 PULSE(0 {vdd} {ton+2*dt+tr} {tr} {tr} {per-ton-2*dt-3*tr} {per})
XDRV dp dn sw gp gn vin 0 aw_drv
VSWI sw swl 0
L1 swl vl 4.7u ic=0.2
RL vl vo 0.1
C1 vo vc 10u ic=1.8
RESR vc 0 10m
ILOAD vo 0 0.2
.control
set num_threads=1
save i(vdp) i(vdn) v(dp) v(dn) v(sw) v(gp) v(gn) v(vo) i(vin) i(vswi) @m.xdrv.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdrv.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.1n 10u 0 0.1n uic
let imp = @m.xdrv.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
let imn = @m.xdrv.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
let iin = -i(vin)
* shoot-through: both gates past 0.8 V of drive at once (switch ids include body-diode
* current, so the overlap is read on the gates, not on min(id))
let both = ((5.0-v(gp)) gt 0.8)*(v(gn) gt 0.8)
let pout = v(vo)*0.2
let v10 = 0.1*3.6
let v50 = 0.5*3.6
let v90 = 0.9*3.6
meas tran t_dp_r when v(dp)=2.5 rise=1 from=8u
meas tran t_gp_f when v(gp)=2.5 fall=1 from=8u
meas tran t_dp_f when v(dp)=2.5 fall=1 from=8u
meas tran t_gp_r when v(gp)=2.5 rise=1 from=8u
meas tran t_dn_r when v(dn)=2.5 rise=1 from=8u
meas tran t_gn_r when v(gn)=2.5 rise=1 from=8u
meas tran t_dn_f when v(dn)=2.5 fall=1 from=8.1u
meas tran t_gn_f when v(gn)=2.5 fall=1 from=8.1u
meas tran gp_f90 when v(gp)=4.5 fall=1 from=8u
meas tran gp_f10 when v(gp)=0.5 fall=1 from=8u
meas tran gp_r10 when v(gp)=0.5 rise=1 from=8u
meas tran gp_r90 when v(gp)=4.5 rise=1 from=8u
meas tran gn_r10 when v(gn)=0.5 rise=1 from=8u
meas tran gn_r90 when v(gn)=4.5 rise=1 from=8u
meas tran gn_f90 when v(gn)=4.5 fall=1 from=8.1u
meas tran gn_f10 when v(gn)=0.5 fall=1 from=8.1u
meas tran q_in integ iin from=8u to=9u
meas tran q_mp integ imp from=8u to=9u
meas tran t_both integ both from=5u to=10u
meas tran iin_avg avg iin from=5u to=10u
meas tran pout_avg avg pout from=5u to=10u
meas tran sw_min min v(sw) from=8u to=9u
meas tran gn_max_off max v(gn) from=8.01u to=8.39u
meas tran vo_end find v(vo) at=10u
meas tran q_dp integ i(vdp) from=8.01u to=8.05u
meas tran q_dn integ i(vdn) from=8.40u to=8.44u
let cin_dp_ff = -q_dp/5.0*1e15
let cin_dn_ff = -q_dn/5.0*1e15
echo "RESULTS drv_sw_ff_hot.sp (ff, 5.0 V, 85 C, 1 MHz, 0.2 A)"
echo "delays DP>GP on, DP>GP off, DN>GN on, DN>GN off (ns); then GP fall, GP rise, GN rise, GN fall 10-90 (ns)"
print (t_gp_f-t_dp_r)*1e9 (t_gp_r-t_dp_f)*1e9 (t_gn_r-t_dn_r)*1e9 (t_gn_f-t_dn_f)*1e9
print (gp_f10-gp_f90)*1e9 (gp_r90-gp_r10)*1e9 (gn_r90-gn_r10)*1e9 (gn_f10-gn_f90)*1e9
echo "driver charge from VIN per cycle (nC), gate-overlap time over 5 cycles (ns), avg input current, avg output power (open loop: VOUT drifts)"
print (q_in-q_mp)*1e9 t_both*1e9 iin_avg pout_avg sw_min gn_max_off vo_end
echo "input capacitance of DP and DN (fF, charge on the rising edge over VIN)"
print cin_dp_ff cin_dn_ff
.endc
.end
