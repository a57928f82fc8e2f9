* ------------------------------------------------------------------------------------------
* aw_core.spice: the drawn core: amplifier, network, soft-start
* ------------------------------------------------------------------------------------------
.include aw_ea.spice
.include aw_comp.spice
.include aw_ss.spice

.subckt aw_core VOUT VREF VC SS SSDONE VALLEY VP FB N1 IB_EA IB_SS BEN BENB SWEN SWENB VIN GND
xea   VREF SS FB VC VALLEY VP IB_EA BEN BENB SWEN VIN GND aw_ea
xcomp VOUT FB VC N1 GND aw_comp
xss   SS SSDONE VREF IB_SS BEN BENB SWEN SWENB VIN GND aw_ss
.ends aw_core
