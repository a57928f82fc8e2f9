# ------------------------------------------------------------------------------------------
# step_post.py: load-step figures from step.dat
# ------------------------------------------------------------------------------------------
"""Undershoot below the 5 us before the step; recovery to 2 % of the last 5 us."""
import numpy as np

import aw_wave as wave

T_STEP = 40e-6
T_END = 80e-6

w = wave.read("step.dat")
t, v = w["time"], w["v(vout)"]
before = wave.mean_over(t, v, T_STEP - 5e-6, T_STEP)
final = wave.mean_over(t, v, T_END - 5e-6, T_END)
lowest = v[t >= T_STEP].min()
wave.emit("vout_before_v", before)
wave.emit("vout_final_v", final)
wave.emit("undershoot_mv", max(0.0, before - lowest) * 1e3, "{:.2f}")
wave.emit("recovery_us", wave.settle_time(t, v, T_STEP, final, 0.02 * final) * 1e6, "{:.3f}")
