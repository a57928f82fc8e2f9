# ------------------------------------------------------------------------------------------
# pre_servo_post.py: aw_pre's time to ready and VC
# ------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import aw_wave as wave  # noqa: E402

T_BEN = 2.001e-6
T_END = 120e-6
LAST = (T_END - 10e-6, T_END)

w = wave.read("pre_servo.dat")
t = w["time"]
vin = w["v(vin)"][0]
vc, fb, n1, ss, xb = w["v(vc)"], w["v(fb)"], w["v(n1)"], w["v(ss)"], w["v(xpre.xb)"]
good = w["v(bgood)"] > vin / 2

# ---- BGOOD's edges after BEN
after = t >= T_BEN
edges = np.nonzero(np.diff(good[after].astype(int)))[0]
rises = [t[after][k + 1] for k in edges if not good[after][k]]
falls = [t[after][k + 1] for k in edges if good[after][k]]
wave.emit("bgood_rises", len(rises), "{:d}")
if rises:
    wave.emit("bgood_first_us", (rises[0] - T_BEN) * 1e6, "{:.3f}")
    later = [f for f in falls if f > rises[0]]
    if later:
        wave.emit("bgood_first_high_us", (later[0] - rises[0]) * 1e6, "{:.3f}")
wave.emit("bgood_high_end_pct", 100 * wave.mean_over(t, good.astype(float), *LAST), "{:.1f}")

# ---- the servo's state over the last 10 periods
end = wave.mean_over(t, vc, *LAST)
centre, mean = wave.period_means(t, vc, T_BEN, T_END)
wave.emit("vc_end_v", end)
wave.emit("vc_peak_over_end_mv", 1e3 * (mean.max() - end), "{:.2f}")
wave.emit("vc_settle_10mv_us", wave.settle_time(centre, mean, T_BEN, end, 10e-3) * 1e6, "{:.2f}")
last = (t >= LAST[0]) & (t <= LAST[1])
wave.emit("xb_fb_end_mv", 1e3 * (wave.mean_over(t, xb, *LAST) - wave.mean_over(t, fb, *LAST)), "{:.2f}")
wave.emit("xb_ripple_mv", 1e3 * (xb[last].max() - xb[last].min()), "{:.1f}")
wave.emit("n1_fb_end_mv", 1e3 * (wave.mean_over(t, n1, *LAST) - wave.mean_over(t, fb, *LAST)), "{:.2f}")
p = (w["v(pwm)"] > vin / 2) & (w["v(blank)"] < vin / 2)
wave.emit("p_duty_pct", 100 * wave.mean_over(t, p.astype(float), *LAST), "{:.2f}")
wave.emit("p_duty_ideal_pct", 100 * wave.mean_over(t, w["v(vout)"], *LAST) / vin, "{:.2f}")

# ---- ready: the last rise, with BGOOD high from there to the end
if not rises or not good[-1] or falls and falls[-1] > rises[-1]:
    sys.exit("BGOOD is not high for good by the end of the run: no time to ready")
ready = rises[-1]
if ready > LAST[0]:
    sys.exit(f"BGOOD last rose at {ready * 1e6:.2f} us, within the last 10 us: not settled")
wave.emit("ready_us", (ready - T_BEN) * 1e6, "{:.2f}")
wave.emit("vc_ready_v", float(np.interp(ready, t, vc)))
wave.emit("vc_ready_end_mv", 1e3 * (float(np.interp(ready, t, vc)) - end), "{:.2f}")
wave.emit("n1_fb_ready_mv", 1e3 * float(np.interp(ready, t, n1 - fb)), "{:.2f}")
wave.emit("ss_ready_v", float(np.interp(ready, t, ss)))
