# ------------------------------------------------------------------------------------------
# wake_post.py: wake-up figures from wake.dat
# ------------------------------------------------------------------------------------------
"""Settling, overshoot, the sequence's events, the handover and the highest duty."""
import numpy as np

import aw_wave as wave

T_RUN = 2e-6
T_END = 160e-6
PERIOD = wave.PERIOD

w = wave.read("wake.dat")
t, v = w["time"], w["v(vout)"]
end = wave.mean_over(t, v, T_END - 10e-6, T_END)
wave.emit("vout_end_v", end)                                    # mean of the last 10 us
wave.emit("final_drift_mv", (end - wave.mean_over(t, v, T_END - 20e-6, T_END - 10e-6)) * 1e3, "{:.2f}")



def rise(name, level):
    at = wave.first_rise(t, w[name], level, T_RUN)
    if at is None:
        print(f"{name}: never reaches {level:.3g} V after RUN")
        return None
    return (at - T_RUN) * 1e6


# ---- final value and tail, from SSDONE on
vin = w["v(xdut.xana.ben)"].max()
fb_end = wave.mean_over(t, w["v(xdut.xana.fb)"], T_END - 10e-6, T_END)
ssdone = rise("v(xdut.xana.ssdone)", vin / 2)
t_tail = T_END if ssdone is None else T_RUN + ssdone * 1e-6
final, tau, why = wave.wake_final(t, v, w["v(xdut.xana.fb)"], t_tail, T_END)
if why:
    print(why)
after = t >= T_RUN
settle = wave.settle_time(t, v, T_RUN, final, 0.02 * final) * 1e6
wave.emit("vout_final_v", final)
wave.emit("fb_final_v", wave.DIVIDER * fb_end)
if tau is not None:
    wave.emit("tail_tau_us", tau * 1e6, "{:.1f}")
settle_1mv = wave.period_settle(t, v, T_RUN, T_END, final, 1e-3)
if settle_1mv is None:
    print("VOUT is not within 1 mV of its final value at the end")
else:
    wave.emit("settle_1mv_us", settle_1mv * 1e6, "{:.2f}")
wave.emit("settle_us", settle, "{:.2f}")                         # RUN to within 2 % for good
wave.emit("overshoot_pct", max(0.0, (v[after].max() - final) / final * 100), "{:.3f}")
wave.emit("vout_start_mv", np.interp(T_RUN, t, v) * 1e3, "{:.2f}")  # design review R12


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
    wave.emit("pg_after_settle_us", events["pg_us"] - settle, "{:.2f}")   # R6, D5: above 0
    from_pg = t >= T_RUN + events["pg_us"] * 1e-6
    wave.emit("pg_vout_dev_pct", np.abs(v[from_pg] - final).max() / final * 100, "{:.3f}")

# R4 and R5 need FB, the VREF pin, DP and BLANK (saved by benches/wake.sp)
needed = ["v(vref)", "v(xdut.xana.fb)", "v(xdut.xana.dp)", "v(xdut.xana.blank)"]
missing = [name for name in needed if name not in w]
if missing:
    print("no handover or duty figures: wake.dat lacks " + " ".join(missing))
    raise SystemExit(0)

# ---- R4: SS - VREF when the period-averaged FB first reaches VREF - 12 mV
t_ben = T_RUN + events["ben_us"] * 1e-6 if events["ben_us"] is not None else T_RUN
vref = wave.mean_over(t, w["v(vref)"], t_ben, T_END)
t_avg, fb_avg = wave.period_means(t, w["v(xdut.xana.fb)"], T_RUN, T_END)
hit = np.nonzero(fb_avg >= vref - 0.012)[0]
if len(hit):
    ss_at = np.interp(t_avg[hit[0]], t, w["v(xdut.xana.ss)"])
    wave.emit("handover_mv", (ss_at - vref) * 1e3, "{:.1f}")
else:
    print("FB never reaches VREF - 12 mV")


# ---- R5: the longest DP high time in a period against what BLANK leaves (>= 5 points)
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
