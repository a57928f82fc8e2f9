* The bench's power stage outside the macro (Aarwake specification): a lumped 4.7 uH
* inductor with 0.1 ohm (Q about 300 at 1 MHz) and a 10 uF capacitor with 10 mohm ESR.
.subckt aw_filter SW OUT GND
lf  SW nl 4.7u
rl  nl OUT 0.1
cf  OUT nc 10u
rc  nc GND 10m
.ends aw_filter
