# ------------------------------------------------------------------------------------------
# aw_wave.py: wrdata readers and the benches' shared measurements
# ------------------------------------------------------------------------------------------
"""Every function fails loudly: a missing file or column, or a window past the data."""
import os
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit


def run_dir():
    """The run's folder: $SIGNOFF_DIR under signoff, else the current folder."""
    return os.environ.get("SIGNOFF_DIR", ".")


def run_ngspice(name, deck):
    """Write deck to NAME.sp in the run's folder and run it in ngspice's batch mode; the log
    goes to NAME.log. Fails on a non-zero exit or any error line; returns the output."""
    folder = run_dir()
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    res = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    out = res.stdout + res.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(out)
    if res.returncode != 0 or "rror" in out:
        raise SystemExit(f"ngspice failed: see {name}.log")
    return out


def pwl(points):
    """An ngspice pwl() source from (time, value) pairs, times forced strictly rising."""
    out, last = [], -1.0
    for a, b in points:
        a = max(a, last + 1e-12)
        out.append(f"{a:.12g} {b:.4g}")
        last = a
    return "pwl(" + " ".join(out) + ")"


def read_table(path, fail=SystemExit):
    """Columns of a whitespace table with a header line (ngspice's wrdata with wr_singlescale
    and wr_vecnames, or the model's file), by lower-case name; FAIL is raised on a short,
    ragged or unordered table."""
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise fail(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {header}")
    cols = {key.lower(): data[:, i] for i, key in enumerate(header)}
    if np.any(np.diff(cols["time"]) < 0):
        raise fail(f"{path}: time is not monotonic")
    return cols


def read(name):
    """Columns of a wrdata file in the run's folder, by name."""
    return read_table(os.path.join(run_dir(), name))


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule on the simulator's own points."""
    if t[0] > t0 or t[-1] < t1 - 1e-12:
        raise SystemExit(f"waveform covers {t[0]:.3g} to {t[-1]:.3g} s, not {t0:.3g} to {t1:.3g} s")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    return np.trapezoid(np.interp(grid, t, y), grid) / (t1 - t0)


def settle_time(t, y, t_start, final, band):
    """Time from t_start until y stays within final +- band (the last sample outside, or
    t_start if it never leaves)."""
    after = t >= t_start
    outside = np.abs(y[after] - final) > band
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    tt = t[after]
    if last + 1 >= len(tt):
        raise SystemExit("the waveform never settles within the band before its end")
    return tt[last + 1] - t_start


def first_rise(t, y, level, t_start):
    """First time at or after t_start where y reaches level, or None if it never does."""
    hit = np.nonzero((t >= t_start) & (y >= level))[0]
    return t[hit[0]] if len(hit) else None


PERIOD = 1e-6   # the bench clock
DIVIDER = 3.0   # (R1 + Rb) / Rb in aw_comp: VOUT over FB


def period_means(t, y, t0, t1, step=5e-9):
    """y averaged over each whole clock period sliding from t0 to t1: (centre times, means)."""
    grid = np.arange(t0, t1, step)
    n = int(round(PERIOD / step))
    avg = np.convolve(np.interp(grid, t, y), np.ones(n) / n, mode="valid")
    return grid[: len(avg)] + PERIOD / 2, avg


def lobes(t, d, floor):
    """The alternating lobes of d, as (time, value) of each lobe's extreme in time order. A
    lobe starts where d passes floor / 2 on the side opposite the last lobe (hysteresis, so
    noise about zero makes none), and only lobes whose extreme reaches floor count."""
    out = []
    side, best = 0, None
    for ti, di in zip(t, d):
        s = 1 if di > floor / 2 else (-1 if di < -floor / 2 else 0)
        if s != 0 and s != side:
            if best is not None:
                out.append(best)
            side, best = s, (ti, di)
        elif s == side and s != 0 and abs(di) > abs(best[1]):
            best = (ti, di)
    if best is not None:
        out.append(best)
    return [b for b in out if abs(b[1]) >= floor]


def tail_final(t, v, t_end):
    """VOUT's final value: the asymptote of vf - a exp(-x / tau) fitted to VOUT averaged over
    whole periods in the last 30 us (the slowest closed-loop pole, tau 15 to 21 us, still
    decays at the end of a run at the slow corners). The mean of the last 10 us stands in if
    the fit fails, its tau is outside 1 to 200 us, or it lands over 3 % from that mean.
    Returns (final, tau or None, why the fit was not used or None)."""
    end = mean_over(t, v, t_end - 10e-6, t_end)
    centre, avg = period_means(t, v, t_end - 31e-6, t_end)
    x = centre - (t_end - 30e-6)
    model = lambda x, vf, a, tau: vf - a * np.exp(-x / tau)
    try:
        (vf, a, tau), _ = curve_fit(model, x, avg, p0=[end, 0.0, 15e-6], maxfev=2000)
    except (RuntimeError, ValueError) as err:
        return end, None, f"tail fit failed ({err})"
    if not (1e-6 < tau < 200e-6) or abs(vf - end) > 0.03 * end:
        return end, None, f"tail fit not used (tau {tau * 1e6:.3g} us, asymptote {vf:.4f} V)"
    return vf, tau, None


def tail_fit(t, v, t0, t1, anchor, bound=1.5e-3):
    """VOUT's settled value and its tail's time constant: vf - a exp(-x / tau) fitted to VOUT
    averaged over whole periods from t0 to t1, with vf held within +- bound of anchor (three
    times the period-averaged FB at the end, which the EA holds at VREF while VOUT's tail is
    still in the network's capacitors). Without the bound a slow tail's asymptote lands
    several mV past the settled value. Returns (final, tau or None, why tau is None)."""
    centre, avg = period_means(t, v, t0 - PERIOD, t1)
    x = centre - t0
    model = lambda x, vf, a, tau: vf - a * np.exp(-x / tau)
    lo, hi = anchor - bound, anchor + bound
    start = float(np.clip(avg[-1], lo, hi))
    guess = [start, start - avg[0], max((t1 - t0) / 4, 1e-6)]
    try:
        (vf, a, tau), _ = curve_fit(model, x, avg, p0=guess, maxfev=5000,
                                    bounds=([lo, -np.inf, 0.2e-6], [hi, np.inf, 500e-6]))
    except (RuntimeError, ValueError) as err:
        return start, None, f"tail fit failed ({err})"
    if abs(a) < 0.5e-3:
        return vf, None, f"tail under 0.5 mV at {t0 * 1e6:.1f} us: no time constant"
    if not (0.3e-6 < tau < 400e-6):
        return vf, None, f"tail fit at its bound (tau {tau * 1e6:.3g} us)"
    return vf, tau, None


def wake_final(t, v, fb, t_tail, t_end):
    """VOUT's settled value after a wake: tail_fit from t_tail (SSDONE's rise), or from 30 us
    before the end where SSDONE comes later, with its asymptote held near three times FB's
    mean over the last 10 us. Returns (final, tau or None, why tau is None)."""
    fb_end = mean_over(t, fb, t_end - 10e-6, t_end)
    return tail_fit(t, v, min(t_tail, t_end - 30e-6), t_end, DIVIDER * fb_end)


def period_settle(t, v, t_start, t_end, final, band):
    """Time from t_start until VOUT averaged over whole periods stays within final +- band,
    or None if it is outside at the end."""
    centre, avg = period_means(t, v, t_start, t_end)
    outside = np.abs(avg - final) > band
    if outside[-1]:
        return None
    return settle_time(centre, avg, centre[0], final, band) + centre[0] - t_start


def tones(t, y, freqs, t0, t1, n=100_000, trend=1, ripple=(1e6, 2e6)):
    """Complex amplitude of each tone in y over [t0, t1] (y = Re(a exp(j 2 pi f t))), by one
    least-squares fit of the tones, the switching ripple and a polynomial trend of the given
    order on a uniform grid of n points. Fitted jointly, the trend takes the settling left
    from the operating point without taking the tones' own share: a line fitted first and
    taken off carries part of each low tone with it (some dB and degrees near crossover)."""
    if t[0] > t0 or t[-1] < t1 - 1e-12:
        raise SystemExit(f"waveform covers {t[0]:.3g} to {t[-1]:.3g} s, not {t0:.3g} to {t1:.3g} s")
    grid = t0 + (t1 - t0) * np.arange(n) / n
    x = (grid - t0) / (t1 - t0) - 0.5
    every = list(freqs) + list(ripple)
    cols = [x ** k for k in range(trend + 1)]
    for f in every:
        cols += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), np.interp(grid, t, y), rcond=None)
    k0 = trend + 1
    return np.array([coef[k0 + 2 * i] - 1j * coef[k0 + 2 * i + 1] for i in range(len(freqs))])


def emit(name, value, fmt="{:.4f}"):
    """One figure as signoff reads it: 'name = number'."""
    if not np.isfinite(value):
        raise SystemExit(f"{name} is not a number ({value})")
    print(f"{name} = " + fmt.format(value))
    sys.stdout.flush()
