# ------------------------------------------------------------------------------------------
# step_post.py: load-step figures from step.dat
# ------------------------------------------------------------------------------------------
"""Undershoot below the 5 us before the step; recovery to 2 % of the last 5 us; the
recovery's ringing (period means of VOUT against the final value) read as a damping."""
import numpy as np

import aw_wave as wave

T_STEP = 40e-6
T_END = 80e-6
RING_FLOOR = 0.5e-3      # V: a lobe under this is the loop's noise, not ringing

w = wave.read("step.dat")
t, v = w["time"], w["v(vout)"]
before = wave.mean_over(t, v, T_STEP - 5e-6, T_STEP)
final = wave.mean_over(t, v, T_END - 5e-6, T_END)
lowest = v[t >= T_STEP].min()
wave.emit("vout_before_v", before)
wave.emit("vout_final_v", final)
wave.emit("undershoot_mv", max(0.0, before - lowest) * 1e3, "{:.2f}")
wave.emit("recovery_us", wave.settle_time(t, v, T_STEP, final, 0.02 * final) * 1e6, "{:.3f}")

# ---- ringing: the first two lobes of the period means about the final value
centre, avg = wave.period_means(t, v, T_STEP, T_END - 1e-6)
lobes = wave.lobes(centre, avg - final, RING_FLOOR)
# a second lobe larger than the first is not a decaying ring (the slow corners' short
# undershoot is smeared by the period means): its ratio is printed, no damping
ratio = 0.0
if len(lobes) >= 2 and lobes[0][1] * lobes[1][1] < 0:
    (t1, d1), (t2, d2) = lobes[0], lobes[1]
    ratio = abs(d2 / d1)
    wave.emit("ring_khz", 1e-3 / (2 * (t2 - t1)), "{:.1f}")
wave.emit("ring_ratio", ratio, "{:.3f}")
if 0 < ratio < 1:
    zeta = -np.log(ratio) / np.sqrt(np.pi ** 2 + np.log(ratio) ** 2)
    wave.emit("damping", zeta, "{:.3f}")
    # phase margin of the second-order loop with that damping
    wave.emit("pm_from_damping_deg", np.degrees(np.arctan(
        2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))), "{:.1f}")
