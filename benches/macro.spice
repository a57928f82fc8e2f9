* The bench around the whole macro aw_buck, for the benches that start from shutdown or
* run the sequencer (wake, off, iq, restart, pgvin): the bench's sources, the 1 MHz clock
* and RUN, each logic input through the driver of benches/sources.spice. The deck adds the
* cell's source `vin` (node CELL), RUN's source `vrun` (node RUND) and what hangs on SW
* and VOUT.
.include ../spice/aw_buck.spice
.include sources.spice
vclk  CLKD 0 pulse(0 {vddd} 0.5u {t_edge} {t_edge} {0.5u - t_edge} 1u)
rclk  CLKD CLK {r_logic}
rrun  RUND RUN {r_logic}
xdut  VIN 0 VDDD SW VOUT RUN CLK VREF IBIAS PG aw_buck
