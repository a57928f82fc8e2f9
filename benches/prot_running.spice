* ------------------------------------------------------------------------------------------
* prot_running.spice: running state whose clock, VDDD or IBIAS can fail
* ------------------------------------------------------------------------------------------
* ---- running.spice's state, with the sequencer's outputs as VDDD drivers (design review D1)
* The deck sets iload, t_clk_stop, clk_hold, t_vddd_off and t_ib_off.
.include ../spice/aw_analog.spice
.include plant.spice
.include sources.spice
* VDDD of the macro and of the sequencer: the corner's level, to 0 V in 1 us from t_vddd_off
vdddp VDDDP 0 pwl(0 {vddd} {t_vddd_off} {vddd} {t_vddd_off + 1u} 0)
bben  BEND 0 v = v(VDDDP)
rben  BEND BIAS_EN {r_logic}
bswen SWEND 0 v = v(VDDDP)
rswen SWEND SW_EN {r_logic}
* the clock as running.spice's, held at clk_hold (0 low, 1 high) from t_clk_stop, which the
* deck puts mid-phase at the held level: no step
vck   CKF 0 pulse(0 1 0.5u {t_edge} {t_edge} {0.5u - t_edge} 1u)
bclk  CLKD 0 v = v(VDDDP) * (time < {t_clk_stop} ? v(CKF) : {clk_hold})
rclk  CLKD CLK_VIN {r_logic}
* IBIAS: the bench's 10 uA less a draw of 10 uA from t_ib_off, the pin left open
iibd  IBIAS 0 pwl(0 0 {t_ib_off} 0 {t_ib_off + 0.1u} 10u)
vil   SW swl 0
xdut  VIN 0 VDDDP SW VOUT VREF IBIAS BIAS_EN SW_EN CLK_VIN SS_DONE BIAS_OK aw_analog
xf    swl VOUT 0 aw_filter
* load 1.8 V / iload as a resistor: with both switches off a current source would pull VOUT
* below 0 V by itself (design review R12)
rload VOUT 0 {1.8/iload}
* ---- running.spice's operating point (VC at the duty for 1.8 V from VIN, MN's gate low)
.ic v(xdut.xprot.D)=0
.ic v(xdut.GN)=0 v(VOUT)=1.8 v(xdut.SS)=1.0 v(xdut.VC)={0.7 + 1.333*1.85/vdd}
* aw_pre's ready flag set, as a wake leaves it: its latch also balances mid-rail at DC
.ic v(xdut.xpre.rdf)={vdd}
