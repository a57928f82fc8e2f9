* aw_core: the drawn core of Aarwake (to be laid out as one cell): error amplifier,
* divider and type III network, soft-start.
* Ports:
*   VOUT   output sense (top of the divider and network)
*   VREF   0.6 V bench reference
*   VC     control voltage, to aw_pwm
*   SS     soft-start voltage (probe)
*   SSDONE soft-start done, VIN domain, active high
*   VALLEY ramp valley from aw_ramp (VC preset while SWEN is low)
*   IB_EA, IB_SS   bias sinks from aw_bias (10 uA, 2.5 uA)
*   BEN BENB SWEN SWENB   VIN-domain enables from aw_ls
*   VIN GND supplies
.include aw_ea.spice
.include aw_comp.spice
.include aw_ss.spice

.subckt aw_core VOUT VREF VC SS SSDONE VALLEY IB_EA IB_SS BEN BENB SWEN SWENB VIN GND
xea   VREF SS FB VC VALLEY IB_EA BEN BENB SWEN VIN GND aw_ea
xcomp VOUT FB VC GND aw_comp
xss   SS SSDONE VREF IB_SS BEN BENB SWEN SWENB VIN GND aw_ss
.ends aw_core
