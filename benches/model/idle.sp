idle.sp: aw_analog running, switching halted, its currents
* ------------------------------------------------------------------------------------------
* ---- controller current for the model, VIN and VDDD
.include header.spice
.include cells.spice
.include levels.spice
.include idle.spice
* ---- VOUT held above regulation from the operating point on: VC below the ramp,
*      neither switch on (benches/running.spice less its initial state)
vin    CELL 0 {vdd}
vhold  VOUTF 0 1.9
vsense VOUTF VOUT 0
* running state: clock-loss timer empty
.ic v(xdut.xprot.D)=0
.options method=gear reltol=1e-3 abstol=1p
.control
save i(vin) i(vddd) v(SW)
tran 5n 4u
meas tran i_vin avg i(vin) from=2u to=4u
meas tran i_vddd avg i(vddd) from=2u to=4u
meas tran sw_max max v(SW) from=2u to=4u
let iq_vin = -i_vin
let iq_vddd = -i_vddd
print iq_vin iq_vddd sw_max
.endc
.end
