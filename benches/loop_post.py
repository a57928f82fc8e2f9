"""Post script of the loop bench: loop gain from the tones injected into the switching
transient (Aarwake architecture, "Benches and corners").

The ten sines sit in series between the filter's output VOUTF and the macro's sense pin
VOUT, so the loop gain at each tone is T = -V(VOUTF)/V(VOUT). Each is read by a
single-frequency DFT over a window that holds whole periods of every tone (and of the 1 MHz
switching frequency), on a uniform grid interpolated from the simulator's points, after a
straight line fitted to each waveform over the window is taken off (what is left of the
settling from the operating point would otherwise leak into the low tones). The
crossover is interpolated in log|T| against log f between the two tones around |T| = 1,
the phase linearly at that frequency; phase margin = 180 + phase(T). The gain margin is
read where the phase crosses -180 degrees, if it does within the tones; otherwise the
lowest bound on it, -20 log|T| at the highest tone, is printed as gm_bound_db."""
import numpy as np

import aw_wave as wave

TONES = np.array([20, 40, 60, 80, 100, 140, 200, 280, 400, 560]) * 1e3
T0, T1 = 60e-6, 110e-6         # window: 1 period of 20 kHz, 50 of 1 MHz
N = 100_000                     # grid points in the window (0.5 ns)

w = wave.read("loop.dat")
t = w["time"]
grid = T0 + (T1 - T0) * np.arange(N) / N


def detrended(name):
    sig = np.interp(grid, t, w[name])
    return sig - np.polyval(np.polyfit(grid - T0, sig, 1), grid - T0)


y = detrended("v(vout)")
x = detrended("v(voutf)")


def dft(sig, f):
    return 2.0 / N * np.sum(sig * np.exp(-2j * np.pi * f * grid))


T = np.array([-dft(x, f) / dft(y, f) for f in TONES])
mag_db = 20 * np.log10(np.abs(T))
phase = np.degrees(np.unwrap(np.angle(T)))
# the loop gain's phase starts near -90 (integrator) and falls: keep it in (-360, 0]
phase -= 360.0 * np.ceil(phase[0] / 360.0)
for f, m, p in zip(TONES, mag_db, phase):
    print(f"tone_{int(f / 1e3)}k: |T| = {m:.2f} dB, phase = {p:.1f} deg")

above = np.nonzero(mag_db < 0)[0]
if len(above) == 0 or above[0] == 0 or np.any(mag_db[above[0]:] > 0):
    raise SystemExit("no single crossing of 0 dB within the tones: crossover not found")
i = above[0]
frac = mag_db[i - 1] / (mag_db[i - 1] - mag_db[i])
lf = np.log10(TONES[i - 1]) + frac * (np.log10(TONES[i]) - np.log10(TONES[i - 1]))
fc = 10 ** lf
pc = phase[i - 1] + frac * (phase[i] - phase[i - 1])
wave.emit("fc_khz", fc / 1e3, "{:.2f}")
wave.emit("pm_deg", 180.0 + pc, "{:.2f}")

below = np.nonzero(phase < -180)[0]
if len(below):
    j = below[0]
    g = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
    wave.emit("gm_db", -(mag_db[j - 1] + g * (mag_db[j] - mag_db[j - 1])), "{:.2f}")
else:
    wave.emit("gm_bound_db", -mag_db[-1], "{:.2f}")
