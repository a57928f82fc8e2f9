# ------------------------------------------------------------------------------------------
# aw_measure.py: wake-up, load-step and efficiency figures from waveforms
# ------------------------------------------------------------------------------------------
"""One definition for the model's waveforms and the transistors'; failures raise."""
import os
import sys

import numpy as np
from scipy.optimize import curve_fit

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from aw_wave import first_rise, mean_over, settle_time  # noqa: E402,F401  the benches' own

PERIOD = 1e-6


# ---- reading ------------------------------------------------------------------------------
def read(path):
    """Columns of a whitespace table with a header line (the model's file, or ngspice's
    wrdata with wr_singlescale and wr_vecnames), by lower-case name."""
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {header}")
    cols = {key.lower(): data[:, i] for i, key in enumerate(header)}
    if np.any(np.diff(cols["time"]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return cols


# ---- averages -----------------------------------------------------------------------------
def period_means(t, y, t0, t1, step=5e-9):
    """y averaged over a sliding whole clock period, from t0 to t1."""
    grid = np.arange(t0, t1, step)
    n = int(round(PERIOD / step))
    avg = np.convolve(np.interp(grid, t, y), np.ones(n) / n, mode="valid")
    return grid[: len(avg)] + PERIOD / 2, avg


# ---- wake-up ------------------------------------------------------------------------------
def final_value(t, v, t_end):
    """VOUT's final value: the asymptote of vf - a exp(-x / tau) fitted to VOUT averaged over
    whole periods in the last 30 us (the loop's slowest pole is still decaying at the end),
    as benches/wake_post.py takes it; the mean of the last 10 us where the fit fails, its
    tau is outside 1 to 200 us, or it lands over 3 % from that mean."""
    end = mean_over(t, v, t_end - 10e-6, t_end)
    x, avg = period_means(t, v, t_end - 31e-6, t_end)
    x = x - (t_end - 30e-6)
    model = lambda x, vf, a, tau: vf - a * np.exp(-x / tau)
    try:
        (vf, a, tau), _ = curve_fit(model, x, avg, p0=[end, 0.0, 15e-6], maxfev=2000)
    except (RuntimeError, ValueError):
        return end, None
    if not (1e-6 < tau < 200e-6) or abs(vf - end) > 0.03 * end:
        return end, None
    return vf, tau


def wake(t, v, t_run, t_end):
    """settle_us (2 % of final, from RUN), overshoot_pct, final_v, tail_tau_us."""
    final, tau = final_value(t, v, t_end)
    settle = settle_time(t, v, t_run, final, 0.02 * final)
    after = t >= t_run
    over = max(0.0, (v[after].max() - final) / final * 100)
    return {"settle_us": settle * 1e6, "overshoot_pct": over, "final_v": final,
            "tail_tau_us": (tau * 1e6) if tau is not None else float("nan")}


# ---- load step ----------------------------------------------------------------------------
def step(t, v, t_step, t_end):
    """undershoot_mv (below the mean of the 5 us before) and recovery_us (until VOUT stays
    within 2 % of the mean of the last 5 us), as benches/step_post.py takes them."""
    before = mean_over(t, v, t_step - 5e-6, t_step)
    final = mean_over(t, v, t_end - 5e-6, t_end)
    lowest = v[t >= t_step].min()
    return {"undershoot_mv": max(0.0, before - lowest) * 1e3,
            "recovery_us": settle_time(t, v, t_step, final, 0.02 * final) * 1e6}


# ---- efficiency ---------------------------------------------------------------------------
def efficiency(t, e_vin, e_vddd, e_out, e_store, t0, n_periods):
    """Power out over power in from VIN and VDDD, from cumulative energies, over n whole
    clock periods from t0, less what the output filter stored over them."""
    t1 = t0 + n_periods * PERIOD
    if t[0] > t0 or t[-1] < t1 - 1e-12:
        raise ValueError(f"waveform covers {t[0]:.3g} to {t[-1]:.3g} s, not {t0:.3g} to {t1:.3g} s")
    de = lambda e: np.interp(t1, t, e) - np.interp(t0, t, e)
    p_in = (de(e_vin) + de(e_vddd) - de(e_store)) / (t1 - t0)
    p_out = de(e_out) / (t1 - t0)
    if p_in <= 0:
        raise ValueError(f"no input power ({p_in:.3g} W)")
    return {"eff_pct": p_out / p_in * 100, "p_in_mw": p_in * 1e3, "p_out_mw": p_out * 1e3}
