drv_sw.sp: aw_drv switching into the filter at 0.2 A
* ------------------------------------------------------------------------------------------
.param per=1u ton={1.8u/vdd + 20n} dt=15n tr=1n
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
.options method=gear
.control
save i(vdp) i(vdn) v(dp) v(dn) v(sw) v(gp) v(gn) v(vo) v(vin) i(vin) i(vswi) @m.xdrv.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.1n 10u 0 0.1n uic
let vv = v(vin)[length(v(vin))-1]
let v10 = 0.1*vv
let v50 = 0.5*vv
let v90 = 0.9*vv
let imp = @m.xdrv.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
let iin = -i(vin)
* shoot-through: both gates past 0.8 V of drive at once (switch currents include the body
* diode's, so the overlap is read on the gates)
let both = ((vv-v(gp)) gt 0.8)*(v(gn) gt 0.8)
meas tran t_dp_r when v(dp)=$&v50 rise=1 from=8u
meas tran t_gp_f when v(gp)=$&v50 fall=1 from=8u
meas tran t_dp_f when v(dp)=$&v50 fall=1 from=8u
meas tran t_gp_r when v(gp)=$&v50 rise=1 from=8u
meas tran t_dn_r when v(dn)=$&v50 rise=1 from=8u
meas tran t_gn_r when v(gn)=$&v50 rise=1 from=8u
meas tran t_dn_f when v(dn)=$&v50 fall=1 from=8.1u
meas tran t_gn_f when v(gn)=$&v50 fall=1 from=8.1u
meas tran gp_f90 when v(gp)=$&v90 fall=1 from=8u
meas tran gp_f10 when v(gp)=$&v10 fall=1 from=8u
meas tran gp_r10 when v(gp)=$&v10 rise=1 from=8u
meas tran gp_r90 when v(gp)=$&v90 rise=1 from=8u
meas tran gn_r10 when v(gn)=$&v10 rise=1 from=8u
meas tran gn_r90 when v(gn)=$&v90 rise=1 from=8u
meas tran gn_f90 when v(gn)=$&v90 fall=1 from=8.1u
meas tran gn_f10 when v(gn)=$&v10 fall=1 from=8.1u
let dn_a = t_dn_r - 10n
let dn_b = t_dn_r + 30n
let off_end = t_dn_r - 5n
meas tran q_in integ iin from=8u to=9u
meas tran q_mp integ imp from=8u to=9u
meas tran t_both integ both from=5u to=10u
meas tran sw_min min v(sw) from=8u to=9u
meas tran gn_max_off max v(gn) from=8.01u to=$&off_end
meas tran vo_end find v(vo) at=10u
meas tran q_dp integ i(vdp) from=8.01u to=8.05u
meas tran q_dn integ i(vdn) from=$&dn_a to=$&dn_b
let dly_dp_gp_on_ns = (t_gp_f-t_dp_r)*1e9
let dly_dp_gp_off_ns = (t_gp_r-t_dp_f)*1e9
let dly_dn_gn_on_ns = (t_gn_r-t_dn_r)*1e9
let dly_dn_gn_off_ns = (t_gn_f-t_dn_f)*1e9
let gp_fall_ns = (gp_f10-gp_f90)*1e9
let gp_rise_ns = (gp_r90-gp_r10)*1e9
let gn_rise_ns = (gn_r90-gn_r10)*1e9
let gn_fall_ns = (gn_f10-gn_f90)*1e9
let q_drv_nc = (q_in-q_mp)*1e9
let overlap_ns = t_both*1e9
let cin_dp_ff = -q_dp/vv*1e15
let cin_dn_ff = -q_dn/vv*1e15
print dly_dp_gp_on_ns dly_dp_gp_off_ns dly_dn_gn_on_ns dly_dn_gn_off_ns
print gp_fall_ns gp_rise_ns gn_rise_ns gn_fall_ns
print q_drv_nc overlap_ns sw_min gn_max_off vo_end cin_dp_ff cin_dn_ff
.endc
.end
