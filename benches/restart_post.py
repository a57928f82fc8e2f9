"""Post script of the restart bench (design review R8, second review case C1). Reads
restart.dat and prints il_min_a (lowest inductor current after RUN rises at 2 us), dip_mv
(VOUT when RUN rises less its lowest value after, 0 if it never falls), ssdone_us (SSDONE's
rise after RUN), first_pulse_us (the first high-side command DP after RUN), regulating_us
(from that pulse to the end of the run: how long the loop was seen in control) and, if
aw_drv's pre-bias mode ended, mn_on_us (when MN was enabled)."""
import numpy as np

import aw_wave as wave

T_RUN = 2e-6

w = wave.read("restart.dat")
t, v, il = w["time"], w["v(vout)"], w["i(vil)"]
after = t >= T_RUN
wave.emit("il_min_a", il[after].min())
wave.emit("dip_mv", max(0.0, np.interp(T_RUN, t, v) - v[after].min()) * 1e3, "{:.2f}")
ssdone = w["v(xdut.xana.ssdone)"]
pbm = w["v(xdut.xana.xdrv.pbm)"]
vin = pbm.max()  # the mode latch starts set at VIN (switching idle before RUN)
at = wave.first_rise(t, ssdone, vin / 2, T_RUN)
if at is None:
    print("SSDONE never rose")
else:
    wave.emit("ssdone_us", (at - T_RUN) * 1e6, "{:.2f}")
at = wave.first_rise(t, w["v(xdut.xana.dp)"], vin / 2, T_RUN)
if at is None:
    print("no high-side pulse after RUN: the loop never took over in this run")
else:
    wave.emit("first_pulse_us", (at - T_RUN) * 1e6, "{:.2f}")
    wave.emit("regulating_us", (t[-1] - at) * 1e6, "{:.2f}")
off = np.nonzero(after & (pbm < vin / 2))[0]
if len(off):
    wave.emit("mn_on_us", (t[off[0]] - T_RUN) * 1e6, "{:.2f}")
else:
    print("MN stayed off (pre-bias mode) for the whole run")
