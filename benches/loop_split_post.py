# ------------------------------------------------------------------------------------------
# loop_split_post.py: loop gain split at VC from loop_split.dat
# ------------------------------------------------------------------------------------------
"""At each tone: T, the compensator VC/VOUT and the modulator with the power stage VOUTF/VC
(aw_wave.tones), beside the averaged Fm Gvd: Fm = 1/(ramp slope x 1 us) from the run's own
ramp, Gvd = VIN Zo/(Zo + sL + DCR + Rsw), Zo = Rload || (ESR + 1/sC), Rsw = 0.25 ohm; VC's
ripple and vc_lead_deg_<tone>, the measured phase of VOUTF/VC less the averaged one."""
import os

import numpy as np

import aw_wave as wave

TONES = np.array([20, 40, 60, 80, 100, 140, 200, 280, 400, 560]) * 1e3
T0, T1 = 70e-6, 170e-6
N = 200_000
L, C, ESR, DCR, RSW, RLOAD = 4.7e-6, 10e-6, 10e-3, 0.1, 0.25, 18.0
CAP = {"high": 1.115, "low": 0.885}.get(os.environ.get("SIGNOFF_CAP", ""), 1.0)

w = wave.read("loop_split.dat")
t = w["time"]
grid = T0 + (T1 - T0) * np.arange(N) / N
y, x, vc = (wave.tones(t, w[k], TONES, T0, T1, N) for k in ("v(vout)", "v(voutf)", "v(xdut.vc)"))
ramp = np.interp(grid, t, w["v(xdut.ramp)"])
slope = np.percentile(np.diff(ramp) / np.diff(grid)[0], 50)   # the ramp's rising slope, V/s
vin = float(os.environ["SIGNOFF_VDD"])
fm = 1.0 / (slope * 1e-6)


def db(z):
    return 20 * np.log10(abs(z))


for f in TONES:
    s = 2j * np.pi * f
    zo = 1 / (1 / RLOAD + 1 / (ESR + 1 / (s * C * CAP)))
    avg = fm * vin * zo / (zo + s * L + DCR + RSW)
    i = list(TONES).index(f)
    T = -x[i] / y[i]
    gc = vc[i] / y[i]
    gm = x[i] / vc[i]
    k = int(f / 1e3)
    print(f"tone_{k}k: T {db(T):.2f} dB {np.degrees(np.angle(T)):.1f} deg; VC/VOUT {db(gc):.2f} dB "
          f"{np.degrees(np.angle(gc)):.1f} deg; VOUTF/VC {db(gm):.2f} dB {np.degrees(np.angle(gm)):.1f} deg; "
          f"averaged {db(avg):.2f} dB {np.degrees(np.angle(avg)):.1f} deg")
    if 40e3 <= f <= 100e3:
        lead = np.degrees(np.angle(gm / avg))
        wave.emit(f"vc_lead_deg_{k}k", lead, "{:.1f}")
vcw = np.interp(grid, t, w["v(xdut.vc)"])
wave.emit("vc_ripple_mv", (vcw.max() - vcw.min()) * 1e3, "{:.1f}")
wave.emit("ramp_slope_v_per_us", slope * 1e-6, "{:.3f}")
