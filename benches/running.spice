* ------------------------------------------------------------------------------------------
* running.spice: the running state for the steady-state benches
* ------------------------------------------------------------------------------------------
* aw_analog as the sequencer leaves it running; the deck adds `vin`, the load at VOUTF and
* the initial state; the loop bench injects between VOUTF and VOUT, others join them
.include ../spice/aw_analog.spice
.include plant.spice
.include sources.spice

vben  BIAS_EN 0 {vddd}
vswen SW_EN 0 {vddd}
* the sequencer's clock output, through the same logic driver as the macro's pins
vclk  CLKD 0 pulse(0 {vddd} 0.5u {t_edge} {t_edge} {0.5u - t_edge} 1u)
rclk  CLKD CLK_VIN {r_logic}
xdut  VIN 0 VDDD SW VOUT VREF IBIAS BIAS_EN SW_EN CLK_VIN SS_DONE BIAS_OK aw_analog
xf    SW VOUTF 0 aw_filter

* the operating point: VOUT at regulation, SS past VREF + 0.3 V, VC at the duty that gives
* 1.8 V from the bench's input (ramp 0.7 V + 1.333 V/us from 0.1 us in each period), and
* MN's gate held low while the operating point is solved: a switch that is on at DC would
* short the inductor, which then starts the transient at amperes (notes/failures.md)
.ic v(xdut.xprot.D)=0
.ic v(xdut.GN)=0 v(VOUTF)=1.8 v(VOUT)=1.8 v(xdut.SS)=1.0 v(xdut.VC)={0.7 + 1.333*1.85/vin_op}
* aw_pre's ready flag set, as a wake leaves it: its latch also balances mid-rail at DC
.ic v(xdut.xpre.rdf)={vin_op}
