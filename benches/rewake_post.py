# ------------------------------------------------------------------------------------------
# rewake_post.py: figures of a wake into a regulated output
# ------------------------------------------------------------------------------------------
"""Settling and overshoot from RUN, VOUT's drop, the lowest I(L), the first pulse and SSDONE."""
import numpy as np

import aw_wave as wave

T_RUN = 20e-6       # RUN rises, 20 us after the shutdown from regulation
T_END = 200e-6
FIT = 60e-6         # the final value's fit, over the run's last 60 us

w = wave.read("rewake.dat")
t, v, il = w["time"], w["v(vout)"], w["i(vil)"]
if t[-1] < T_END - 1e-9:
    raise SystemExit(f"rewake.dat ends at {t[-1] * 1e6:.2f} us, not {T_END * 1e6:.0f} us")
after = t >= T_RUN
v_run = np.interp(T_RUN, t, v)
wave.emit("vout_at_run_v", v_run)
wave.emit("drop_mv", max(0.0, v_run - v[after].min()) * 1e3, "{:.2f}")
wave.emit("il_min_a", il[after].min())

# ---- final value: the tail held within 1.5 mV of three times FB
fb_end = wave.mean_over(t, w["v(xdut.xana.fb)"], T_END - 10e-6, T_END)
final, tau, why = wave.tail_fit(t, v, T_END - FIT, T_END, wave.DIVIDER * fb_end)
if why:
    print(why)
wave.emit("vout_final_v", final)
drift = wave.mean_over(t, v, T_END - 10e-6, T_END) - wave.mean_over(t, v, T_END - 20e-6, T_END - 10e-6)
wave.emit("final_drift_mv", drift * 1e3, "{:.2f}")
if abs(drift) > 2e-3:
    print(f"VOUT still moves {drift * 1e3:.2f} mV in the last 10 us: the final value is a fit")
wave.emit("settle_us", wave.settle_time(t, v, T_RUN, final, 0.02 * final) * 1e6, "{:.2f}")
wave.emit("overshoot_pct", max(0.0, (v[after].max() - final) / final * 100), "{:.3f}")

# ---- events from RUN: the first high-side pulse and SSDONE
vin = w["v(xdut.xana.swen)"].max()
for key, name in (("first_pulse_us", "v(xdut.xana.dp)"), ("ssdone_us", "v(xdut.xana.ssdone)")):
    at = wave.first_rise(t, w[name], vin / 2, T_RUN)
    if at is None:
        print(f"{name} never rises after RUN")
    else:
        wave.emit(key, (at - T_RUN) * 1e6, "{:.2f}")
