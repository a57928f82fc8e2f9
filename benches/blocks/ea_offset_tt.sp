* ea_offset_tt: aw_ea input offset over 20 mismatch samples at tt, VIN 3.6 V, 27 C
* 20 instances of aw_ea in one deck: the kit's mismatch (tt_mm, MC_MM_SWITCH=1) draws
* each device of each instance separately, so the instances are 20 samples (fixed seed 1).
* (A setseed + mc_source loop over seeds lost the circuit in ngspice-45; see core failures.)
* Each instance: unity-gain loop with a level shift, FB = VC - 0.9 V, so VC sits at 1.5 V and
* FB - VREF is the input-referred offset (systematic + random). SS at 2.0 V (VREF input active).
* Run from /tmp/aw_run/core:  ngspice -b /work/main/benches/blocks/ea_offset_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include /work/main/spice/aw_ea.spice
.temp 27
.option seed=1
VIN vin 0 3.6
VREF vref 0 0.6
VSS ss 0 2.0
VVAL valley 0 0.7
VBEN ben 0 3.6
VBENB benb 0 0
VSWEN swen 0 3.6
IB1 ib1 0 10u
X1 vref ss fb1 vc1 valley ib1 ben benb swen vin 0 aw_ea
E1 fbx1 0 vc1 0 1
VS1 fb1 fbx1 -0.9
IB2 ib2 0 10u
X2 vref ss fb2 vc2 valley ib2 ben benb swen vin 0 aw_ea
E2 fbx2 0 vc2 0 1
VS2 fb2 fbx2 -0.9
IB3 ib3 0 10u
X3 vref ss fb3 vc3 valley ib3 ben benb swen vin 0 aw_ea
E3 fbx3 0 vc3 0 1
VS3 fb3 fbx3 -0.9
IB4 ib4 0 10u
X4 vref ss fb4 vc4 valley ib4 ben benb swen vin 0 aw_ea
E4 fbx4 0 vc4 0 1
VS4 fb4 fbx4 -0.9
IB5 ib5 0 10u
X5 vref ss fb5 vc5 valley ib5 ben benb swen vin 0 aw_ea
E5 fbx5 0 vc5 0 1
VS5 fb5 fbx5 -0.9
IB6 ib6 0 10u
X6 vref ss fb6 vc6 valley ib6 ben benb swen vin 0 aw_ea
E6 fbx6 0 vc6 0 1
VS6 fb6 fbx6 -0.9
IB7 ib7 0 10u
X7 vref ss fb7 vc7 valley ib7 ben benb swen vin 0 aw_ea
E7 fbx7 0 vc7 0 1
VS7 fb7 fbx7 -0.9
IB8 ib8 0 10u
X8 vref ss fb8 vc8 valley ib8 ben benb swen vin 0 aw_ea
E8 fbx8 0 vc8 0 1
VS8 fb8 fbx8 -0.9
IB9 ib9 0 10u
X9 vref ss fb9 vc9 valley ib9 ben benb swen vin 0 aw_ea
E9 fbx9 0 vc9 0 1
VS9 fb9 fbx9 -0.9
IB10 ib10 0 10u
X10 vref ss fb10 vc10 valley ib10 ben benb swen vin 0 aw_ea
E10 fbx10 0 vc10 0 1
VS10 fb10 fbx10 -0.9
IB11 ib11 0 10u
X11 vref ss fb11 vc11 valley ib11 ben benb swen vin 0 aw_ea
E11 fbx11 0 vc11 0 1
VS11 fb11 fbx11 -0.9
IB12 ib12 0 10u
X12 vref ss fb12 vc12 valley ib12 ben benb swen vin 0 aw_ea
E12 fbx12 0 vc12 0 1
VS12 fb12 fbx12 -0.9
IB13 ib13 0 10u
X13 vref ss fb13 vc13 valley ib13 ben benb swen vin 0 aw_ea
E13 fbx13 0 vc13 0 1
VS13 fb13 fbx13 -0.9
IB14 ib14 0 10u
X14 vref ss fb14 vc14 valley ib14 ben benb swen vin 0 aw_ea
E14 fbx14 0 vc14 0 1
VS14 fb14 fbx14 -0.9
IB15 ib15 0 10u
X15 vref ss fb15 vc15 valley ib15 ben benb swen vin 0 aw_ea
E15 fbx15 0 vc15 0 1
VS15 fb15 fbx15 -0.9
IB16 ib16 0 10u
X16 vref ss fb16 vc16 valley ib16 ben benb swen vin 0 aw_ea
E16 fbx16 0 vc16 0 1
VS16 fb16 fbx16 -0.9
IB17 ib17 0 10u
X17 vref ss fb17 vc17 valley ib17 ben benb swen vin 0 aw_ea
E17 fbx17 0 vc17 0 1
VS17 fb17 fbx17 -0.9
IB18 ib18 0 10u
X18 vref ss fb18 vc18 valley ib18 ben benb swen vin 0 aw_ea
E18 fbx18 0 vc18 0 1
VS18 fb18 fbx18 -0.9
IB19 ib19 0 10u
X19 vref ss fb19 vc19 valley ib19 ben benb swen vin 0 aw_ea
E19 fbx19 0 vc19 0 1
VS19 fb19 fbx19 -0.9
IB20 ib20 0 10u
X20 vref ss fb20 vc20 valley ib20 ben benb swen vin 0 aw_ea
E20 fbx20 0 vc20 0 1
VS20 fb20 fbx20 -0.9
.control
set num_threads=1
op
let s1 = 0
let s2 = 0
let o = (v(fb1) - v(vref))*1000
echo "sample 1 offset_mv = $&o  vc = $&v(vc1)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb2) - v(vref))*1000
echo "sample 2 offset_mv = $&o  vc = $&v(vc2)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb3) - v(vref))*1000
echo "sample 3 offset_mv = $&o  vc = $&v(vc3)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb4) - v(vref))*1000
echo "sample 4 offset_mv = $&o  vc = $&v(vc4)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb5) - v(vref))*1000
echo "sample 5 offset_mv = $&o  vc = $&v(vc5)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb6) - v(vref))*1000
echo "sample 6 offset_mv = $&o  vc = $&v(vc6)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb7) - v(vref))*1000
echo "sample 7 offset_mv = $&o  vc = $&v(vc7)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb8) - v(vref))*1000
echo "sample 8 offset_mv = $&o  vc = $&v(vc8)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb9) - v(vref))*1000
echo "sample 9 offset_mv = $&o  vc = $&v(vc9)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb10) - v(vref))*1000
echo "sample 10 offset_mv = $&o  vc = $&v(vc10)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb11) - v(vref))*1000
echo "sample 11 offset_mv = $&o  vc = $&v(vc11)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb12) - v(vref))*1000
echo "sample 12 offset_mv = $&o  vc = $&v(vc12)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb13) - v(vref))*1000
echo "sample 13 offset_mv = $&o  vc = $&v(vc13)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb14) - v(vref))*1000
echo "sample 14 offset_mv = $&o  vc = $&v(vc14)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb15) - v(vref))*1000
echo "sample 15 offset_mv = $&o  vc = $&v(vc15)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb16) - v(vref))*1000
echo "sample 16 offset_mv = $&o  vc = $&v(vc16)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb17) - v(vref))*1000
echo "sample 17 offset_mv = $&o  vc = $&v(vc17)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb18) - v(vref))*1000
echo "sample 18 offset_mv = $&o  vc = $&v(vc18)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb19) - v(vref))*1000
echo "sample 19 offset_mv = $&o  vc = $&v(vc19)"
let s1 = s1 + o
let s2 = s2 + o*o
let o = (v(fb20) - v(vref))*1000
echo "sample 20 offset_mv = $&o  vc = $&v(vc20)"
let s1 = s1 + o
let s2 = s2 + o*o
let mu = s1/20
let sig = sqrt(s2/20 - mu*mu)
echo "offset_mean_mv = $&mu"
echo "offset_sigma_mv = $&sig"
.endc
.end
