drv_rdson.sp: aw_drv switch on-resistance at 0.2 A
* ------------------------------------------------------------------------------------------
VIN vin 0 {vdd}
XA vin 0 swa gpa gna vin 0 aw_drv
IA swa 0 0.2
XB 0 vin swb gpb gnb vin 0 aw_drv
* MN enabled: the running state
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
