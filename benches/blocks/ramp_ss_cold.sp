* ramp_ss_cold.sp -- block bench of aw_ramp at ss_cold (ss, VIN 2.7 V, -40 C)
* Kit: the files of the .lib ss section with res and cap high swapped in (project corner).
* Stand-ins: IB an ideal 10 uA sink (aw_bias, off while BEN is low); VREF an ideal 0.6 V;
*   CLKH a 1 MHz 50 % clock at VIN, gated by BEN as the sequencer does; 20 fF on RAMP for
*   aw_pwm's input; the EA preset switch an ideal 1 kohm switch to 30 pF (initially 0 V),
*   closed from 0 to 8 us (BEN rises at 1 us, so VALLEY has 2 us to 3 us to settle it).
* Figures (printed as name = value): BLANK width, RAMP at the end of BLANK against VALLEY,
*   ramp slope and peak, VALLEY level and ripple, VALLEY error 2 us after BEN with 30 pF,
*   average VIN current (IB's 10 uA included) over 5 periods, and with BEN low the VIN
*   current and the RAMP, VALLEY, BLANK levels.
* Run from /tmp/aw_run/timing:  ngspice -b /work/main/benches/blocks/ramp_ss_cold.sp
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.include /work/main/spice/aw_ramp.spice
.temp -40
.option seed=1
.param vin=2.7
VVIN VIN 0 {vin}
VBEN BEN 0 pwl(0 0 1u 0 1.01u {vin} 25u {vin} 25.01u 0)
VBENB BENB 0 pwl(0 {vin} 1u {vin} 1.01u 0 25u 0 25.01u {vin})
IIB IB 0 pwl(0 0 1u 0 1.01u 10u 25u 10u 25.01u 0)
VREF VREF 0 0.6
VCLK CLKR 0 pulse(0 1 0.5u 1n 1n 0.499u 1u)
BCLK CLKH 0 V = v(clkr)*v(ben)
X1 CLKH RAMP BLANK VALLEY VREF IB BEN BENB VIN 0 aw_ramp
CPWM RAMP 0 20f
VSW SWC 0 pwl(0 1 8u 1 8.01u 0)
SPRE VALLEY CPRE SWC 0 swpre
.model swpre sw vt=0.5 vh=0.1 ron=1k roff=1e12
CPRE CPRE 0 30p
.control
set num_threads=1
save v(ramp) v(blank) v(valley) v(clkh) i(vvin)
tran 0.5n 28u
meas tran tblank trig v(blank) val=1.35 rise=1 td=15.4u targ v(blank) val=1.35 fall=1 td=15.4u
meas tran rstart find v(ramp) when v(blank)=1.35 fall=1 td=15.4u
meas tran vstart find v(valley) when v(blank)=1.35 fall=1 td=15.4u
meas tran r1 find v(ramp) at=15.8u
meas tran r2 find v(ramp) at=16.3u
meas tran rpeak max v(ramp) from=15.7u to=16.55u
meas tran vval avg v(valley) from=15.5u to=20.5u
meas tran vvmax max v(valley) from=15.5u to=20.5u
meas tran vvmin min v(valley) from=15.5u to=20.5u
meas tran vpre find v(valley) at=3u
meas tran vpre_end find v(valley) at=7.9u
meas tran iavg avg i(vvin) from=15.5u to=20.5u
meas tran ioff avg i(vvin) from=27u to=28u
meas tran ramp_off find v(ramp) at=27.9u
meas tran valley_off find v(valley) at=27.9u
meas tran blank_off find v(blank) at=27.9u
let blank_ns = tblank*1e9
let reset_err_mv = (rstart-vstart)*1e3
let slope_v_per_us = (r2-r1)/0.5
let valley_v = vval
let valley_ripple_mv = (vvmax-vvmin)*1e3
let preset_err_mv = (vpre-vpre_end)*1e3
let i_ua = -iavg*1e6
let ioff_na = -ioff*1e9
print blank_ns reset_err_mv slope_v_per_us rpeak valley_v valley_ripple_mv preset_err_mv vpre_end i_ua ioff_na ramp_off valley_off blank_off
.endc
.end
