* ea_preset_tt: aw_ea preset and anti-windup at tt, VIN 3.6 V, 27 C, VALLEY 0.7 V, VC loaded 0.15 pF.
* 0-20 us BEN low (VC to GND); 20-40 us BEN high, SWEN low (VC preset to VALLEY, FB = 0.65 V
* pushing VC down); 40-60 us SWEN high, FB = 0.65 V (VC slews down: clamp holds it);
* 60-80 us FB = 0.55 V (VC rises to the top of its range). Prints VC in each phase.
* Run from /tmp/aw_run/core:  ngspice -b /work/main/benches/blocks/ea_preset_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/spice/aw_ea.spice
.temp 27
.option seed=1
VIN vin 0 3.6
VREF vref 0 0.6
VSS ss 0 2.0
VVAL valley 0 0.7
VBEN ben 0 PWL(0 0 20u 0 20.1u 3.6)
VBENB benb 0 PWL(0 3.6 20u 3.6 20.1u 0)
VSWEN swen 0 PWL(0 0 40u 0 40.1u 3.6)
VFB fb 0 PWL(0 0.65 60u 0.65 60.1u 0.55)
IB ib 0 PWL(0 0 20u 0 20.1u 10u)
X1 vref ss fb vc valley ib ben benb swen vin 0 aw_ea
CL vc 0 0.15p
.control
set num_threads=1
tran 0.02u 80u
meas tran vc_ben_low find v(vc) at=19u
meas tran vc_preset find v(vc) at=39u
meas tran vc_clamped find v(vc) at=59u
meas tran vc_top find v(vc) at=79u
meas tran i_off avg i(vin) from=5u to=19u
meas tran i_clamp avg i(vin) from=50u to=59u
let top_margin = 3.6 - vc_top
print vc_ben_low vc_preset vc_clamped vc_top top_margin i_off i_clamp
.endc
.end
