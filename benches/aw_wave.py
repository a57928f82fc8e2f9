"""Reading the waveforms that Aarwake's benches write with ngspice's wrdata, and the
measurements that several benches share. Every function fails loudly: a missing file, a
missing column or a waveform too short for its window raises, and the bench's run fails."""
import os
import sys

import numpy as np


def run_dir():
    """The run's folder: $SIGNOFF_DIR under signoff, else the current folder."""
    return os.environ.get("SIGNOFF_DIR", ".")


def read(name):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = os.path.join(run_dir(), name)
    with open(path) as f:
        header = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise SystemExit(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {header}")
    cols = {key.lower(): data[:, i] for i, key in enumerate(header)}
    t = cols["time"]
    if np.any(np.diff(t) < 0):
        raise SystemExit(f"{path}: time is not monotonic")
    return cols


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


def emit(name, value, fmt="{:.4f}"):
    """One figure as signoff reads it: 'name = number'."""
    if not np.isfinite(value):
        raise SystemExit(f"{name} is not a number ({value})")
    print(f"{name} = " + fmt.format(value))
    sys.stdout.flush()
