# ------------------------------------------------------------------------------------------
# aw_measure.py: power stage, wake-up, step and efficiency figures
# ------------------------------------------------------------------------------------------
"""One definition for the model's waveforms and the transistors'; failures raise."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from aw_wave import (PERIOD, first_rise, mean_over, read_table,  # noqa: E402,F401
                     settle_time, wake_final)  # the benches' own


# ---- reading ------------------------------------------------------------------------------
def read(path):
    """Columns of the model's file or of ngspice's wrdata, by lower-case name."""
    return read_table(path, fail=ValueError)


# ---- power stage ---------------------------------------------------------------------------
def crossings(t, y, level, rising):
    """Times where y passes level in the given direction, linearly interpolated."""
    above = y >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    k = k[above[k + 1] == rising]
    return t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def integral(t, y, t0, t1):
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    return np.trapezoid(np.interp(grid, t, y), grid)


def power_stage(w, i0, vdd, t0, t1, v_diode=-0.3):
    """Delays, dead times, on-resistances, diode drop, gate charge and cycle energy of aw_dt
    and aw_drv into i0, over one period [t0, t1]. SW at VIN/2 marks MP's edges and SW at
    v_diode the body diode's. A diode edge missing from the period is taken at the
    period's end, so MN that never turns on reads as the diode over the whole off time,
    with r_n the diode's drop over i0. SW that never rises (MP never on) raises ValueError."""
    missing = {"time", "v(sw)", "v(blank)", "v(pwm)", "v(vin)", "i_gate", "p_net"} - set(w)
    if missing:
        raise ValueError(f"power stage waveform lacks {', '.join(sorted(missing))}")
    t = w["time"]
    if t[0] > t0 or t[-1] < t1 - 1e-12:
        raise ValueError(f"waveform covers {t[0]:.3g} to {t[-1]:.3g} s, not {t0:.3g} to {t1:.3g} s")
    sw, half = w["v(sw)"], vdd / 2
    inside = lambda x: x[(x >= t0) & (x <= t1)]

    def first(x, what):
        if len(x) == 0:
            raise ValueError(f"no {what} between {t0:.4g} and {t1:.4g} s")
        return x[0]

    # MP's edges and their commands
    t_blf = first(inside(crossings(t, w["v(blank)"], half, False)), "fall of BLANK")
    t_pwmf = first(inside(crossings(t, w["v(pwm)"], half, False)), "fall of PWM")
    t_swr = first(inside(crossings(t, sw, half, True)), "rise of SW (MP never turned on)")
    sw_falls = inside(crossings(t, sw, half, False))
    t_swf = first(sw_falls[sw_falls > t_swr], "fall of SW after its rise")

    # body diode, bounded by the period
    falls = inside(crossings(t, sw, v_diode, False))
    falls = falls[falls < t_swr]
    t_da = falls[-1] if len(falls) else t0
    rises = inside(crossings(t, sw, v_diode, True))
    rises = rises[rises > t_swf]
    t_db = rises[0] if len(rises) else t1
    t_nmid = min(0.5 * (t_db + t_da + (t1 - t0)), t1)
    t_pmid = 0.5 * (t_swr + t_swf)

    v_sw = lambda x: float(np.interp(x, t, sw))
    window = (t >= t0) & (t <= t1)
    return {
        "q_g": integral(t, w["i_gate"], t0, t1),
        "e_cycle": integral(t, w["p_net"], t0, t1),
        "d_pon_ns": (t_swr - t_blf) * 1e9,
        "dead_a_ns": (t_swr - t_da) * 1e9,
        "d_poff_ns": (t_swf - t_pwmf) * 1e9,
        "dead_b_ns": (t_db - t_swf) * 1e9,
        "t_p_ns": (t_swf - t_swr) * 1e9,
        "r_p": (float(np.interp(t_pmid, t, w["v(vin)"])) - v_sw(t_pmid)) / i0,
        "r_n": -v_sw(t_nmid) / i0,
        "v_d": -float(sw[window].min()),
        "mn_on": bool(len(rises)),
    }


# ---- wake-up ------------------------------------------------------------------------------
def wake(t, v, fb, t_ssdone, t_run, t_end):
    """settle_us (2 % of final, from RUN), overshoot_pct, final_v, tail_tau_us; the final
    value as benches/wake_post.py takes it, from SSDONE's rise (None: not reached)."""
    final, tau, _ = wake_final(t, v, fb, t_end if t_ssdone is None else t_ssdone, t_end)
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
