# ------------------------------------------------------------------------------------------
# aw_measure.py: wake-up, load-step and efficiency figures from waveforms
# ------------------------------------------------------------------------------------------
"""One definition for the model's waveforms and the transistors'; failures raise."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from aw_wave import (PERIOD, first_rise, mean_over, read_table,  # noqa: E402,F401
                     settle_time, tail_final)  # the benches' own


# ---- reading ------------------------------------------------------------------------------
def read(path):
    """Columns of the model's file or of ngspice's wrdata, by lower-case name."""
    return read_table(path, fail=ValueError)


# ---- wake-up ------------------------------------------------------------------------------
def wake(t, v, t_run, t_end):
    """settle_us (2 % of final, from RUN), overshoot_pct, final_v, tail_tau_us."""
    final, tau, _ = tail_final(t, v, t_end)   # as benches/wake_post.py takes it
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
