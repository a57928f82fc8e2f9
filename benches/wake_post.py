"""Post script of the wake bench. Reads wake.dat and prints:
vout_final_v   VOUT's final value: the asymptote of Vf - A exp(-t/tau) fitted to VOUT, averaged
               over each 1 us period, in the last 30 us. The loop's slowest closed-loop pole
               (tau 15 to 21 us, from the type III zeros below crossover) is still decaying
               at the end of the run at the slow corners, so the mean of the last 10 us sat
               up to 16 mV under the value VOUT goes to (ss_hot, 200 mA); if the fit fails, or
               its tau is outside 1 to 200 us, or it lands over 3 % from that mean, the mean is
               used and a line says so
vout_end_v     the mean of the last 10 us; final_drift_mv: that mean less the mean of the
               10 us before (how far from settled the run still was)
tail_tau_us    the fitted time constant
settle_us      from RUN rising (2 us) until VOUT stays within 2 % of its final value
overshoot_pct  highest VOUT after RUN above that final value, in % (0 if it never passes it)
vout_start_mv  VOUT when RUN rises (R12: within 10 mV of 0 V)
ben_us, swen_us, ss_vref_us, ssdone_us, pg_us   when BEN, SWEN rise, SS reaches VREF,
               SSDONE and PG rise, from RUN (R4, R6); an event that never comes
               is printed as a line without a figure
pg_after_settle_us   PG's rise less the settling time (R6, D5: above 0 when PG rises only
               after VOUT stays within 2 %)
pg_vout_dev_pct      the largest |VOUT - final| from PG's rise to the end, in % of final
               (R6: at most 2)
handover_mv    SS - VREF when FB, averaged over each 1 us clock period, first reaches
               VREF - 12 mV (R4); VREF is the macro's pin, averaged after BEN
blank_ns       BLANK's mean width after BEN
duty_max_pct   the longest high time of DP (the high-side command, after the dead time) in
               one 1 us period after SWEN, in % of the period (R5)
duty_headroom_pct    100 - blank_ns/10 - duty_max_pct: what BLANK leaves over the highest
               duty of the wake, in points of duty (R5: at least 5)"""
import numpy as np
from scipy.optimize import curve_fit

import aw_wave as wave

T_RUN = 2e-6
T_END = 160e-6
PERIOD = 1e-6

w = wave.read("wake.dat")
t, v = w["time"], w["v(vout)"]
end = wave.mean_over(t, v, T_END - 10e-6, T_END)
wave.emit("vout_end_v", end)
wave.emit("final_drift_mv", (end - wave.mean_over(t, v, T_END - 20e-6, T_END - 10e-6)) * 1e3, "{:.2f}")


def fitted_final():
    """Asymptote of the tail, from VOUT averaged over each 1 us period in the last 30 us."""
    grid = np.arange(T_END - 31e-6, T_END, 5e-9)
    n = int(round(PERIOD / 5e-9))
    avg = np.convolve(np.interp(grid, t, v), np.ones(n) / n, mode="valid")
    x = grid[: len(avg)] + PERIOD / 2 - (T_END - 30e-6)
    model = lambda x, vf, a, tau: vf - a * np.exp(-x / tau)
    try:
        (vf, a, tau), _ = curve_fit(model, x, avg, p0=[end, 0.0, 15e-6], maxfev=2000)
    except (RuntimeError, ValueError) as err:
        print(f"tail fit failed ({err}): the final value is the mean of the last 10 us")
        return end, None
    if not (1e-6 < tau < 200e-6) or abs(vf - end) > 0.03 * end:
        print(f"tail fit not used (tau {tau * 1e6:.3g} us, asymptote {vf:.4f} V): "
              "the final value is the mean of the last 10 us")
        return end, None
    return vf, tau


final, tau = fitted_final()
after = t >= T_RUN
settle = wave.settle_time(t, v, T_RUN, final, 0.02 * final) * 1e6
wave.emit("vout_final_v", final)
if tau is not None:
    wave.emit("tail_tau_us", tau * 1e6, "{:.1f}")
wave.emit("settle_us", settle, "{:.2f}")
wave.emit("overshoot_pct", max(0.0, (v[after].max() - final) / final * 100), "{:.3f}")
wave.emit("vout_start_mv", np.interp(T_RUN, t, v) * 1e3, "{:.2f}")


def rise(name, level):
    at = wave.first_rise(t, w[name], level, T_RUN)
    if at is None:
        print(f"{name}: never reaches {level:.3g} V after RUN")
        return None
    return (at - T_RUN) * 1e6


vin = w["v(xdut.xana.ben)"].max()
events = {
    "ben_us": rise("v(xdut.xana.ben)", vin / 2),
    "swen_us": rise("v(xdut.xana.swen)", vin / 2),
    "ss_vref_us": rise("v(xdut.xana.ss)", 0.6),
    "ssdone_us": rise("v(xdut.xana.ssdone)", vin / 2),
    "pg_us": rise("v(pg)", w["v(pg)"].max() / 2),
}
for key, value in events.items():
    if value is not None:
        wave.emit(key, value, "{:.2f}")
if events["pg_us"] is not None:
    wave.emit("pg_after_settle_us", events["pg_us"] - settle, "{:.2f}")
    from_pg = t >= T_RUN + events["pg_us"] * 1e-6
    wave.emit("pg_vout_dev_pct", np.abs(v[from_pg] - final).max() / final * 100, "{:.3f}")

# R4 and R5 need FB, the VREF pin, DP and BLANK (saved by benches/wake.sp)
needed = ["v(vref)", "v(xdut.xana.xcore.fb)", "v(xdut.xana.dp)", "v(xdut.xana.blank)"]
missing = [name for name in needed if name not in w]
if missing:
    print("no handover or duty figures: wake.dat lacks " + " ".join(missing))
    raise SystemExit(0)

# R4: the handover point, on FB averaged over whole clock periods (its ripple is removed)
t_ben = T_RUN + events["ben_us"] * 1e-6 if events["ben_us"] is not None else T_RUN
vref = wave.mean_over(t, w["v(vref)"], t_ben, T_END)
grid = np.arange(T_RUN, T_END, 5e-9)
fb = np.interp(grid, t, w["v(xdut.xana.xcore.fb)"])
n = int(round(PERIOD / 5e-9))
fb_avg = np.convolve(fb, np.ones(n) / n, mode="valid")
t_avg = grid[: len(fb_avg)] + PERIOD / 2
hit = np.nonzero(fb_avg >= vref - 0.012)[0]
if len(hit):
    ss_at = np.interp(t_avg[hit[0]], t, w["v(xdut.xana.ss)"])
    wave.emit("handover_mv", (ss_at - vref) * 1e3, "{:.1f}")
else:
    print("FB never reaches VREF - 12 mV")


# R5: the highest duty of the wake against what BLANK leaves
def pulses(name, t_from):
    y = w[name] > vin / 2
    up = np.nonzero(~y[:-1] & y[1:])[0] + 1
    down = np.nonzero(y[:-1] & ~y[1:])[0] + 1
    up = up[t[up] >= t_from]
    widths = []
    for i in up:
        later = down[down > i]
        if len(later):
            widths.append(t[later[0]] - t[i])
    return np.array(widths)


blank = pulses("v(xdut.xana.blank)", t_ben)
t_swen = T_RUN + events["swen_us"] * 1e-6 if events["swen_us"] is not None else T_END
dp = pulses("v(xdut.xana.dp)", t_swen)
if len(blank) and len(dp):
    blank_ns = blank.mean() * 1e9
    duty_max = dp.max() / PERIOD * 100
    wave.emit("blank_ns", blank_ns, "{:.1f}")
    wave.emit("duty_max_pct", duty_max, "{:.2f}")
    wave.emit("duty_headroom_pct", 100 - blank_ns / 10 - duty_max, "{:.2f}")
else:
    print(f"no BLANK ({len(blank)}) or DP ({len(dp)}) pulses to read the duty from")
