core_fb.sp: drawn core as a follower, FB against SS
* ------------------------------------------------------------------------------------------
* ---- input pair's soft minimum for the model: VOUT = VC + 0.3 V, SS swept
.include header.spice
.include cells.spice
VINB  vinb 0 {vdd}
VBEN  ben 0 {vdd}
VBENB benb 0 0
VSW   swen 0 {vdd}
VSWB  swenb 0 0
VVAL  valley 0 0.7
VREF  vref 0 0.6
* ---- B: the loop closed by VOUT = VC + 0.3 V
EB    vob1 0 vcb 0 1
VOFB  vob vob1 0.3
VSSB  ssb 0 1.0
IBB   0 ibiasb 10u
XBB   ibiasb ben benb vref ibb ibpb ibrb isb ibtb ibdb xbb_ipre bgoodb vinb 0 aw_bias
XB    vob vref vcb ssb ssdb valley valley xb_fb xb_n1 ibb isb ben benb swen swenb vinb 0 aw_core
.control
set wr_singlescale
set wr_vecnames
op
dc VSSB 0.52 0.8 4m
wrdata core_fb.dat v(xb_fb)
* FB with SS far above VREF
alter VSSB dc=1.0
op
let fb_top = v(xb_fb)
print fb_top
.endc
.end
