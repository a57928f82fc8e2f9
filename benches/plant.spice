* ------------------------------------------------------------------------------------------
* plant.spice: the output filter outside the macro
* ------------------------------------------------------------------------------------------
* 4.7 uH with 0.1 ohm (Q about 300 at 1 MHz); 10 uF with 10 mohm ESR
.subckt aw_filter SW OUT GND
lf  SW nl 4.7u
rl  nl OUT 0.1
cf  OUT nc 10u
rc  nc GND 10m
.ends aw_filter
