# ------------------------------------------------------------------------------------------
# runtoggle_post.py: RUN toggle figures from runtoggle.dat
# ------------------------------------------------------------------------------------------
"""Lowest I(L) and VOUT's drop after RUN falls, the second wake's settling."""
import numpy as np

import aw_wave as wave

T_FALL = 42e-6      # RUN falls 40 us after its first rise
T_RISE = 62e-6      # and rises again 20 us later
T_END = 200e-6

w = wave.read("runtoggle.dat")
t, v, il = w["time"], w["v(vout)"], w["i(vil)"]
if t[-1] < T_END - 1e-9:
    raise SystemExit(f"runtoggle.dat ends at {t[-1] * 1e6:.2f} us, not {T_END * 1e6:.0f} us")
after = t >= T_FALL
v_fall = np.interp(T_FALL, t, v)
wave.emit("vout_at_fall_v", v_fall)
wave.emit("vout_at_rise_v", np.interp(T_RISE, t, v))
wave.emit("il_min_a", il[after].min())
wave.emit("drop_mv", max(0.0, v_fall - v[after].min()) * 1e3, "{:.2f}")

# second wake: RUN's second rise until VOUT stays within 2 % of its final value
final, tau, why = wave.tail_final(t, v, T_END)
if why:
    print(f"{why}: the final value is the mean of the last 10 us")
wave.emit("vout_final_v", final)
if tau is not None:
    wave.emit("tail_tau_us", tau * 1e6, "{:.1f}")
wave.emit("settle_us", wave.settle_time(t, v, T_RISE, final, 0.02 * final) * 1e6, "{:.2f}")
second = t >= T_RISE
wave.emit("overshoot_pct", max(0.0, (v[second].max() - final) / final * 100), "{:.3f}")

# when the second wake's first high-side pulse came
vin = w["v(xdut.xana.ben)"].max()
at = wave.first_rise(t, w["v(xdut.xana.dp)"], vin / 2, T_RISE)
if at is None:
    print("no high-side pulse after RUN's second rise")
else:
    wave.emit("first_pulse_us", (at - T_RISE) * 1e6, "{:.2f}")
