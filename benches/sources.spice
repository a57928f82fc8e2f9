* ------------------------------------------------------------------------------------------
* sources.spice: bench sources with real impedances, not counted
* ------------------------------------------------------------------------------------------
* ---- the cell: deck's `vin` drives CELL, through r_cell to the VIN pin; c_in at the pin
.param r_cell=0.1
*   0.1 ohm: a small Li-ion or alkaline cell with its leads, the value the plan names
.param c_in=10u r_cin=10m
*   10 uF X5R with 10 mohm ESR at VIN, the same part as the output capacitor
* ---- logic inputs (RUN, CLK, the sequencer's outputs in running.spice): a VDDD driver
.param r_logic=200 t_edge=1n
*   200 ohm: a small VDDD output buffer; 1 ns: its edge into the pin
* ---- 0.6 V reference: an unbuffered reference's output resistance, no capacitor
.param r_ref=40k
*   40 kohm: the source of design review D3 (a reference at that resistance moved VOUT by
*   30 mV while VREF carried DC current); VREF must see gates only.

* ---- the sources
rcell CELL VIN {r_cell}
cin   VIN cinx {c_in}
rcin  cinx 0 {r_cin}
vddd  VDDD 0 {vddd}
vref  VREFS 0 0.6
rref  VREFS VREF {r_ref}
* 10 uA into IBIAS from a source of finite compliance (a diode to a rail of its own, so no
* bias current is taken from VIN)
ibias 0 IBIAS 10u
dcl   IBIAS ibcl dcl
vcl   ibcl 0 {vdd}
.model dcl d(is=1e-14)
