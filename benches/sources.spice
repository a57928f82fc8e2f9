* The bench's own sources around Aarwake (not counted in any current row): VDDD at the
* corner's level, the ideal 0.6 V reference, and 10 uA into IBIAS from a source of finite
* compliance (a diode to a rail of its own, so no bias current is taken from VIN).
vddd  VDDD 0 {vddd}
vref  VREF 0 0.6
ibias 0 IBIAS 10u
dcl   IBIAS ibcl dcl
vcl   ibcl 0 {vdd}
.model dcl d(is=1e-14)
