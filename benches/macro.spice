* ------------------------------------------------------------------------------------------
* macro.spice: the bench around the whole macro aw_buck
* ------------------------------------------------------------------------------------------
* sources, the 1 MHz clock and RUN through sources.spice's driver; the deck adds `vin`,
* `vrun` (node RUND) and what hangs on SW and VOUT
.include ../spice/aw_buck.spice
.include sources.spice
vclk  CLKD 0 pulse(0 {vddd} 0.5u {t_edge} {t_edge} {0.5u - t_edge} 1u)
rclk  CLKD CLK {r_logic}
rrun  RUND RUN {r_logic}
xdut  VIN 0 VDDD SW VOUT RUN CLK VREF IBIAS PG aw_buck
