Aarwake block bench: aw_ea input offset, one mismatch sample a run
* One deck for every corner: signoff supplies the models, the temperature and {vdd}; with
* `--samples N` (or a row's samples) each run draws its own fixed-seed mismatch sample, and
* without it the run gives the systematic offset. Table in doc/mismatch.md.
* Unity-gain loop with a level shift, FB = VC - 0.9 V, so VC sits at 1.5 V and FB - VREF is
* the input-referred offset (systematic and random). SS at 2.0 V: the VREF input is active.
* aw_ea is a part of the drawn core aw_core: the deck includes its schematic.
.include ../../spice/aw_ea.spice
VIN vin 0 {vdd}
VREF vref 0 0.6
VSS ss 0 2.0
VVAL valley 0 0.7
VBEN ben 0 {vdd}
VBENB benb 0 0
VSWEN swen 0 {vdd}
IB ib 0 10u
X1 vref ss fb vc valley ib ben benb swen vin 0 aw_ea
E1 fbx 0 vc 0 1
VS1 fb fbx -0.9
.control
op
let offset_mv = (v(fb) - v(vref))*1000
let vc_v = v(vc)
print offset_mv vc_v
.endc
.end
