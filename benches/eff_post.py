# ------------------------------------------------------------------------------------------
# eff_post.py: efficiency over whole periods from eff.dat
# ------------------------------------------------------------------------------------------
"""Power out over power in (VIN pin and VDDD), 20 periods from 40 us, filter energy kept."""
import os
import re

import numpy as np

import aw_wave as wave

T0, N, PERIOD = 40e-6, 20, 1e-6
I_LOAD = 0.1

# ---- the bench's filter and input capacitor, from their files
here = os.path.dirname(os.path.abspath(__file__))
plant = open(os.path.join(here, "plant.spice")).read()
sources = open(os.path.join(here, "sources.spice")).read()
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk])?", text.strip().lower())
    if not m:
        raise SystemExit(f"not a number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def element(text, name):
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    if not m:
        raise SystemExit(f"no element {name}")
    return number(m.group(1))


L, R_L, C_O = element(plant, "lf"), element(plant, "rl"), element(plant, "cf")
m = re.search(r"\br_cin\s*=\s*(\S+)", sources)
if not m:
    raise SystemExit("sources.spice: no r_cin")
R_CIN = number(m.group(1))

# ---- energies over the window
w = wave.read("eff.dat")
t = w["time"]
t1 = T0 + N * PERIOD
i_pin = -w["i(vin)"] - w["v(cinx)"] / R_CIN
p_vin = w["v(vin)"] * i_pin
e_vin = wave.mean_over(t, p_vin, T0, t1) * (t1 - T0)
e_vddd = wave.mean_over(t, -w["i(vddd)"] * w["v(vddd)"], T0, t1) * (t1 - T0)
e_out = wave.mean_over(t, w["v(voutf)"] * I_LOAD, T0, t1) * (t1 - T0)


def stored(at):
    """Energy in the output filter's inductor and capacitor at time at."""
    v = lambda name: np.interp(at, t, w[name])
    i_l = (v("v(xf.nl)") - v("v(voutf)")) / R_L
    v_c = v("v(voutf)") - v("v(xf.nc)")
    return 0.5 * L * i_l * i_l + 0.5 * C_O * v_c * v_c


e_store = stored(t1) - stored(T0)
eff = e_out / (e_vin + e_vddd - e_store) * 100
wave.emit("p_vin_mw", e_vin / (t1 - T0) * 1e3, "{:.3f}")
wave.emit("p_vddd_uw", e_vddd / (t1 - T0) * 1e6, "{:.3f}")
wave.emit("p_out_mw", e_out / (t1 - T0) * 1e3, "{:.3f}")
wave.emit("stored_nj", e_store * 1e9, "{:.3f}")
wave.emit("vout_v", wave.mean_over(t, w["v(voutf)"], T0, t1), "{:.4f}")
wave.emit("vout_drift_mv", (wave.mean_over(t, w["v(voutf)"], t1 - 5e-6, t1)
                            - wave.mean_over(t, w["v(voutf)"], T0, T0 + 5e-6)) * 1e3, "{:.3f}")
wave.emit("eff_pct", eff, "{:.3f}")
