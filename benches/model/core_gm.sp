core_gm.sp: drawn core at DC, EA transconductance and divider
* ------------------------------------------------------------------------------------------
* ---- EA for the model: VC held at 1.5 V, SS at 2.0 V; VOUT swept near 1.8 V and wide, then VC
.include header.spice
.include cells.spice
VIN   vin 0 {vdd}
VBEN  ben 0 {vdd}
VBENB benb 0 0
VSW   swen 0 {vdd}
VSWB  swenb 0 0
VVAL  valley 0 0.7
VREF  vref 0 0.6
* ---- A: VC held, SS out of the way, VOUT swept
VOA   voa 0 1.8
VSSA  ssa 0 2.0
VVCA  vca 0 1.5
IBA   0 ibiasa 10u
XBA   ibiasa ben benb vref iba ibpa ibra isa ibta ibda xba_ipre bgooda vin 0 aw_bias
XA    voa vref vca ssa ssda valley valley xa_fb xa_n1 iba isa ben benb swen swenb vin 0 aw_core
.control
set wr_singlescale
set wr_vecnames
op
dc VOA 1.74 1.86 6m
let ea_out = i(vvca)
let i_vout = -i(voa)
wrdata core_gm.dat v(xa_fb) ea_out i_vout
* output current limits at both ends
dc VOA 1.2 2.4 60m
let ea_out = i(vvca)
wrdata core_is.dat v(xa_fb) ea_out
dc VVCA 1.4 1.6 20m
let ea_out = i(vvca)
wrdata core_ro.dat ea_out
.endc
.end
