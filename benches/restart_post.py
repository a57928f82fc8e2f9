# ------------------------------------------------------------------------------------------
# restart_post.py: restart figures from restart.dat
# ------------------------------------------------------------------------------------------
"""Lowest inductor current and VOUT's dip after RUN; when SSDONE and the first high-side
pulse came."""
import numpy as np

import aw_wave as wave

T_RUN = 2e-6

w = wave.read("restart.dat")
t, v, il = w["time"], w["v(vout)"], w["i(vil)"]
after = t >= T_RUN
wave.emit("il_min_a", il[after].min())
wave.emit("dip_mv", max(0.0, np.interp(T_RUN, t, v) - v[after].min()) * 1e3, "{:.2f}")
ssdone = w["v(xdut.xana.ssdone)"]
vin = w["v(xdut.xana.ben)"].max()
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
