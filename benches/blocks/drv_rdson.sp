Aarwake block bench: aw_drv on-resistance of the power switches
* One deck for every corner: signoff supplies the models, the temperature and {vdd}
* (`make block BLOCK=aw_drv CORNER=...`; design review R5 sizes them at ss_hot). Figures are
* tabled in doc/blocks.md.
* Two instances: XA with MP on (DP high) sourcing 0.2 A out of SW; XB with MN on (DN high)
* sinking 0.2 A into SW. Rdson = drop / 0.2 A, read at the end of a 1 us transient: aw_drv's
* pre-bias latch has two DC solutions, and its own initial condition (MN enabled) holds only
* in a transient.
VIN vin 0 {vdd}
XA vin 0 swa gpa gna vin 0 aw_drv
IA swa 0 0.2
XB 0 vin swb gpb gnb vin 0 aw_drv
IB vin swb 0.2
.tran 10n 1u
.meas tran vin_end find v(vin) at=1u
.meas tran swa_end find v(swa) at=1u
.meas tran swb_end find v(swb) at=1u
.meas tran gp_on_v find v(gpa) at=1u
.meas tran gn_on_v find v(gnb) at=1u
.meas tran rdson_mp_ohm param='(vin_end - swa_end)/0.2'
.meas tran rdson_mn_ohm param='swb_end/0.2'
.end
