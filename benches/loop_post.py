# ------------------------------------------------------------------------------------------
# loop_post.py: loop gain, crossover and margins from loop.dat
# ------------------------------------------------------------------------------------------
"""T = -V(VOUTF)/V(VOUT) at each tone (aw_wave.tones); crossover read in log|T| against log f
between the tones around 0 dB, the phase linearly there; gain margin where the phase crosses
-180 deg, else its bound -20 log|T| at the highest tone (gm_bound_db)."""
import numpy as np

import aw_wave as wave

TONES = np.array([10, 30, 50, 70, 90, 110, 130, 150, 170, 190, 210, 290, 410]) * 1e3
T0, T1 = 40e-6, 140e-6         # window: 1 period of 10 kHz, 100 of 1 MHz

w = wave.read("loop.dat")
t = w["time"]
y = wave.tones(t, w["v(vout)"], TONES, T0, T1)
x = wave.tones(t, w["v(voutf)"], TONES, T0, T1)
T = -x / y
mag_db = 20 * np.log10(np.abs(T))
phase = np.degrees(np.unwrap(np.angle(T)))
# the 10 kHz tone takes no part in finding the crossover: one period of it spans the
# window, so the settling left at the slow corners leaks into it (ss_cold, 2.7 V read
# -3.2 dB there with +10.1 dB at 30 kHz)
FIRST = 1
above = FIRST + np.nonzero(mag_db[FIRST:] < 0)[0]
crossed = len(above) > 0 and above[0] > FIRST and not np.any(mag_db[above[0]:] > 0)
# branch: the tone below crossover in (-360, 0], where |T| is near 1 and both voltages
# carry the tone; at the lowest tones, with |T| near 10, VOUT's tone is small and its phase the
# least sure (ss_hot, 5.0 V read +2.8 deg there: notes/failures.md, "The loop reading's
# phase branch")
k = above[0] - 1 if crossed else FIRST
phase -= 360.0 * np.ceil(phase[k] / 360.0)
for f, m, p in zip(TONES, mag_db, phase):
    wave.emit(f"t_db_{int(f / 1e3)}k", m, "{:.2f}")
    wave.emit(f"t_deg_{int(f / 1e3)}k", p, "{:.1f}")

if not crossed:
    raise SystemExit("no single crossing of 0 dB within the tones: crossover not found")
i = above[0]
frac = mag_db[i - 1] / (mag_db[i - 1] - mag_db[i])
lf = np.log10(TONES[i - 1]) + frac * (np.log10(TONES[i]) - np.log10(TONES[i - 1]))
fc = 10 ** lf
pc = phase[i - 1] + frac * (phase[i] - phase[i - 1])
wave.emit("fc_khz", fc / 1e3, "{:.2f}")
wave.emit("pm_deg", 180.0 + pc, "{:.2f}")

# gain margin: the first tone past crossover whose phase is below -180 deg (the lowest
# tones, with |T| near 10, can read anywhere)
below = np.nonzero((phase < -180) & (np.arange(len(phase)) >= i))[0]
if len(below):
    j = below[0]
    g = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
    wave.emit("gm_db", -(mag_db[j - 1] + g * (mag_db[j] - mag_db[j - 1])), "{:.2f}")
else:
    wave.emit("gm_bound_db", -mag_db[-1], "{:.2f}")
