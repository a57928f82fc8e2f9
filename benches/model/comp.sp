comp.sp: aw_comp's elements at the corner, from admittances
* ------------------------------------------------------------------------------------------
* ---- type III network for the model
.include header.spice
.include aw_comp.spice
* ---- N1: VOUT driven, FB and VC grounded: 1/R1 + sC3/(1 + sR3C3)
VN1O  n1o 0 dc 1 ac 1
VN1F  n1f 0 0
VN1C  n1c 0 0
XN1   n1o n1f n1c xn1_n1 0 aw_comp
* ---- N2: VC driven, FB and VOUT grounded: sC2 + sC1/(1 + sR2C1)
VN2O  n2o 0 0
VN2F  n2f 0 0
VN2C  n2c 0 dc 0 ac 1
XN2   n2o n2f n2c xn2_n1 0 aw_comp
* ---- N3: FB driven, VOUT and VC grounded: 1/R1 + 1/Rb at DC
VN3O  n3o 0 0
VN3F  n3f 0 dc 1 ac 1
VN3C  n3c 0 0
XN3   n3o n3f n3c xn3_n1 0 aw_comp
.control
set wr_singlescale
set wr_vecnames
op
let g1 = -i(vn1o)
let g1b = -i(vn3f)
print g1 g1b
ac dec 20 100 3meg
let y1 = -i(vn1o)
let y2 = -i(vn2c)
let y1r = real(y1)
let y1i = imag(y1)
let y2r = real(y2)
let y2i = imag(y2)
wrdata comp_ac.dat y1r y1i y2r y2i
.endc
.end
