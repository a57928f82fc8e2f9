drv.sp: aw_dt and aw_drv into a constant current at 1 MHz
* ------------------------------------------------------------------------------------------
* ---- power stage for the model: delays, dead times, Rdson, diode, gate charge
* ---- read in the second period (1 to 2 us); SW at VIN/2 and -0.3 V marks the edges
.include header.spice
.include cells.spice
.param i0=0.1 tbl=0.12u ton={1.8/vdd*1u}
.csparam vh={vdd/2}
.csparam i0c={i0}
* ---- stimulus: BLANK 0 to 0.12 us, PWM high from 20 ns to BLANK's end + D T
VIN   vin 0 {vdd}
VSWEN swen 0 {vdd}
VBL   blank 0 PULSE(0 {vdd} 0 1n 1n {tbl - 1n} 1u)
VPWM  pwm 0 PULSE(0 {vdd} 20n 1n 1n {tbl + ton - 20n} 1u)
* aw_bias's IB_DT unit
IIBDT ibdt 0 2.5u
XDT   pwm blank swen 0 gp gn dp dn ibdt vin 0 aw_dt
XDRV  dp dn sw gp gn vin 0 aw_drv
.ic v(xdrv.pbm)=0
ISW   sw 0 {i0}
.options method=gear reltol=1e-4
.control
save v(sw) v(blank) v(pwm) v(vin) i(vin) @m.xdrv.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.1n 2u 0 0.2n
let imp = @m.xdrv.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
let iin = -i(vin)
let pin = iin*v(vin)
let pout = v(sw)*$&i0c
meas tran q_in integ iin from=1u to=2u
meas tran q_mp integ imp from=1u to=2u
meas tran e_in integ pin from=1u to=2u
meas tran e_out integ pout from=1u to=2u
meas tran t_blf when v(blank)=$&vh fall=1 from=1u
meas tran t_swr when v(sw)=$&vh rise=1 from=1u
meas tran t_pwmf when v(pwm)=$&vh fall=1 from=1u
meas tran t_swf when v(sw)=$&vh fall=1 from=1u
meas tran t_da when v(sw)=-0.3 fall=1 from=1u
meas tran t_db when v(sw)=-0.3 rise=1 from=t_swf
meas tran sw_min min v(sw) from=1u to=2u
let t_pmid = (t_swr + t_swf)/2
let t_nmid = t_db + 0.1u
meas tran sw_p find v(sw) at=t_pmid
meas tran sw_n find v(sw) at=t_nmid
meas tran vin_p find v(vin) at=t_pmid
let q_g = q_in - q_mp
let e_cycle = e_in - e_out
let d_pon_ns = (t_swr - t_blf)*1e9
let dead_a_ns = (t_swr - t_da)*1e9
let d_poff_ns = (t_swf - t_pwmf)*1e9
let dead_b_ns = (t_db - t_swf)*1e9
let t_p_ns = (t_swf - t_swr)*1e9
let r_p = (vin_p - sw_p)/$&i0c
let r_n = -sw_n/$&i0c
let v_d = -sw_min
print q_g e_cycle d_pon_ns dead_a_ns d_poff_ns dead_b_ns t_p_ns r_p r_n v_d
.endc
.end
