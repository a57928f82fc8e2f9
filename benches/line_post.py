# ------------------------------------------------------------------------------------------
# line_post.py: the input ramp's excursion and tail
# ------------------------------------------------------------------------------------------
import aw_wave as wave

T_RAMP = (60e-6, 80e-6)
T_END = 140e-6

w = wave.read("line.dat")
t, v, fb = w["time"], w["v(vout)"], w["v(xdut.fb)"]

# ---- line regulation, 20 periods at each end
before = wave.mean_over(t, v, T_RAMP[0] - 20e-6, T_RAMP[0])
after = wave.mean_over(t, v, T_END - 20e-6, T_END)
wave.emit("vout_lo", before)
wave.emit("vout_hi", after)
wave.emit("delta_mv", abs(after - before) * 1e3, "{:.3f}")

# ---- excursion from the value before the ramp
centre, avg = wave.period_means(t, v, T_RAMP[0], T_END)
peak = avg[abs(avg - before).argmax()] - before
wave.emit("ramp_peak_mv", abs(peak) * 1e3, "{:.2f}")
wave.emit("ramp_peak_signed_mv", peak * 1e3, "{:.2f}")

# ---- settled value and tail, from 20 us after the ramp (past the peak's rounding)
end = wave.mean_over(t, v, T_END - 10e-6, T_END)
wave.emit("final_drift_mv", (end - wave.mean_over(t, v, T_END - 20e-6, T_END - 10e-6)) * 1e3, "{:.2f}")
anchor = wave.DIVIDER * wave.mean_over(t, fb, T_END - 10e-6, T_END)
final, tau, why = wave.tail_fit(t, v, T_RAMP[1] + 20e-6, T_END, anchor)
if why:
    print(why)
wave.emit("vout_final_v", final)
wave.emit("fb_final_v", anchor)
if tau is not None:
    wave.emit("tail_tau_us", tau * 1e6, "{:.1f}")

# ---- time from the ramp's start to within 5 mV and 1 mV, for good
for band, name in ((5e-3, "ramp_settle_us"), (1e-3, "ramp_settle_1mv_us")):
    at = wave.period_settle(t, v, T_RAMP[0], T_END, final, band)
    if at is None:
        print(f"{name}: VOUT is outside {band * 1e3:.0f} mV of its final value at the end")
    else:
        wave.emit(name, at * 1e6, "{:.2f}")

# ---- the operating point's own settling at 2.7 V, against the mean before the ramp
centre, avg = wave.period_means(t, v, 0.0, T_RAMP[0])
outside = (abs(avg - before) > 1e-3).nonzero()[0]
last = centre[min(outside[-1] + 1, len(centre) - 1)] if len(outside) else 0.0
wave.emit("start_settle_1mv_us", last * 1e6, "{:.2f}")
