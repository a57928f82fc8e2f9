"""Post script of the restart bench (design review R8, second review case C1). Reads
restart.dat and prints il_min_a (lowest inductor current after RUN rises at 5 us), dip_mv
(VOUT when RUN rises less its lowest value after, 0 if it never falls) and ssdone_us
(SSDONE's rise after RUN)."""
import numpy as np

import aw_wave as wave

T_RUN = 5e-6

w = wave.read("restart.dat")
t, v, il = w["time"], w["v(vout)"], w["i(vil)"]
after = t >= T_RUN
wave.emit("il_min_a", il[after].min())
wave.emit("dip_mv", max(0.0, np.interp(T_RUN, t, v) - v[after].min()) * 1e3, "{:.2f}")
ssdone = w["v(xdut.xana.ssdone)"]
at = wave.first_rise(t, ssdone, ssdone.max() / 2, T_RUN)
if at is None:
    print("SSDONE never rose")
else:
    wave.emit("ssdone_us", (at - T_RUN) * 1e6, "{:.2f}")
