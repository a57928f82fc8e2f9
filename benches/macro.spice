* The bench around the whole macro aw_buck, for the benches that start from shutdown or
* run the sequencer (wake, off, iq, restart, pgvin): the bench's sources and the 1 MHz
* clock. The deck adds VIN (node VIN), RUN (node RUN) and what hangs on SW and VOUT.
.include ../spice/aw_buck.spice
.include sources.spice
vclk  CLK 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
xdut  VIN 0 VDDD SW VOUT RUN CLK VREF IBIAS PG aw_buck
