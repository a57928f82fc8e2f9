ramp.sp: aw_ramp ramp, valley, BLANK, 30 pF preset load
* ------------------------------------------------------------------------------------------
VVIN VIN 0 {vdd}
VBEN BEN 0 pwl(0 0 1u 0 1.01u {vdd} 25u {vdd} 25.01u 0)
VBENB BENB 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 25u 0 25.01u {vdd})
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
save v(ramp) v(blank) v(valley) v(clkh) v(vin) i(vvin)
tran 0.5n 28u
let vh = v(vin)[0]/2
meas tran tblank trig v(blank) val=$&vh rise=1 td=15.4u targ v(blank) val=$&vh fall=1 td=15.4u
meas tran rstart find v(ramp) when v(blank)=$&vh fall=1 td=15.4u
meas tran vstart find v(valley) when v(blank)=$&vh fall=1 td=15.4u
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
print blank_ns reset_err_mv slope_v_per_us rpeak valley_v valley_ripple_mv preset_err_mv vpre_end
print i_ua ioff_na ramp_off valley_off blank_off
.endc
.end
