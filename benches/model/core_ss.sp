core_ss.sp: drawn core soft-start, slope, current, SSDONE trip
* ------------------------------------------------------------------------------------------
* ---- soft-start for the model: SWEN at 2 us (E), SS held at 0.3 V (F)
.include header.spice
.include cells.spice
.csparam vh={vdd/2}
VIN   vin 0 {vdd}
VINF  vinf 0 {vdd}
VBEN  ben 0 {vdd}
VBENB benb 0 0
VSWE  swen 0 PWL(0 0 2u 0 2.01u {vdd})
VSWEB swenb 0 PWL(0 {vdd} 2u {vdd} 2.01u 0)
VSWF  swenf 0 {vdd}
VSWFB swenbf 0 0
VVAL  valley 0 0.7
VREF  vref 0 0.6
* ---- E: SWEN rises at 2 us, SS free from then
VOE   voe 0 0
IBE   0 ibiase 10u
XBE   ibiase ben benb vref ibe ibpe ibre ise ibte ibde xbe_ipre bgoode vin 0 aw_bias
XE    voe vref vce sse ssde valley valley xe_fb xe_n1 ibe ise ben benb swen swenb vin 0 aw_core
* SS held at 0 while SWEN is low, as aw_pre's tracker holds it at FB = 0
XSSE  sse swenb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- F: SS held at 0.3 V
VOF   vof 0 1.8
VSSF  ssf 0 0.3
IBF   0 ibiasf 10u
XBF   ibiasf ben benb vref ibf ibpf ibrf isf ibtf ibdf xbf_ipre bgoodf vinf 0 aw_bias
XF    vof vref vcf ssf ssdf valley valley xf_fb xf_n1 ibf isf ben benb swenf swenbf vinf 0 aw_core
.options method=gear reltol=1e-4
.control
save v(sse) v(ssde) i(vssf)
op
let i_ss = i(vssf)
print i_ss
tran 0.1u 140u 0 0.2u
meas tran t01 when v(sse)=0.1 rise=1
meas tran t05 when v(sse)=0.5 rise=1
meas tran ss_trip find v(sse) when v(ssde)=$&vh rise=1
let slope_v_s = 0.4/(t05 - t01)
print slope_v_s ss_trip
.endc
.end
