"""Post script of the wake bench. Reads wake.dat and prints:
settle_us      from RUN rising (2 us) until VOUT stays within 2 % of its final value (the
               mean of the last 10 us)
overshoot_pct  highest VOUT after RUN above that final value, in % (0 if it never passes it)
vout_start_mv  VOUT when RUN rises (R12: within 10 mV of 0 V)
ben_us, swen_us, ss_vref_us, ssdone_us, pg_us   when BEN, SWEN rise, SS reaches VREF,
               SSDONE and PG rise, from RUN (R4, R6); an event that never comes
               is printed as a line without a figure
pg_after_settle_us   PG's rise less the settling time (R6: PG after VOUT within 2 %)"""
import numpy as np

import aw_wave as wave

T_RUN = 2e-6
T_END = 140e-6

w = wave.read("wake.dat")
t, v = w["time"], w["v(vout)"]
final = wave.mean_over(t, v, T_END - 10e-6, T_END)
after = t >= T_RUN
wave.emit("vout_final_v", final)
wave.emit("settle_us", wave.settle_time(t, v, T_RUN, final, 0.02 * final) * 1e6, "{:.2f}")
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
settle = wave.settle_time(t, v, T_RUN, final, 0.02 * final) * 1e6
if events["pg_us"] is not None:
    wave.emit("pg_after_settle_us", events["pg_us"] - settle, "{:.2f}")
