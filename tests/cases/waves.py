# ------------------------------------------------------------------------------------------
# waves.py: known-answer waveforms for the measurement tests
# ------------------------------------------------------------------------------------------
"""Signals with answers known in closed form, written as ngspice wrdata files
(wr_singlescale, wr_vecnames), so that the post scripts read them as they read a run."""
import numpy as np

DT = 5e-9                       # 5 ns grid, near the benches' step


def write(path, t, cols):
    """A wrdata file: a header of names, then one row a time point."""
    names = ["time"] + list(cols)
    data = np.column_stack([t] + [np.asarray(cols[k], float) for k in cols])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")


def grid(t_end, dt=DT):
    return np.arange(0.0, t_end + dt / 2, dt)


def pulses(t, t_from, period, width, first=0.0, high=1.0, widths=None):
    """A pulse train from t_from: each period starts high for `width` (or widths[k])."""
    y = np.zeros_like(t)
    k = np.floor((t - t_from) / period)
    phase = t - t_from - k * period
    w = np.full_like(t, width)
    if widths is not None:
        for i, wk in widths.items():
            w[k == i] = wk
    y[(t >= t_from) & (phase >= first) & (phase < first + w)] = high
    return y


# ---- step ----------------------------------------------------------------------------
STEP_T, STEP_END = 40e-6, 80e-6


def step_wave(dip=0.05, before=1.8, final=1.79, tau=2e-6, fall=1e-6, second_dip=None):
    """VOUT flat at `before`, at 40 us a linear fall of `dip` over 1 us, then an exponential
    to `final`; second_dip = (time, depth) adds a later, separate dip below `final`."""
    t = grid(STEP_END)
    v = np.full_like(t, before)
    lo = before - dip
    on = (t >= STEP_T) & (t < STEP_T + fall)
    v[on] = before - dip * (t[on] - STEP_T) / fall
    rec = t >= STEP_T + fall
    v[rec] = final - (final - lo) * np.exp(-(t[rec] - STEP_T - fall) / tau)
    if second_dip is not None:
        t2, depth = second_dip
        v -= depth * np.exp(-((t - t2) / 0.3e-6) ** 2)
    return t, {"v(vout)": v}


def ring_wave(zeta=0.3, f_ring=50e3, dip=0.04, level=1.79, ripple=5e-3):
    """VOUT at `level`, and from the 40 us step a damped ring about it, level - dip'
    exp(-sigma x) sin(omega x) (dip' so that the first lobe is about `dip` deep), with
    switching ripple on top: successive lobes in the ratio exp(-sigma pi / omega)."""
    t = grid(STEP_END)
    w = 2 * np.pi * f_ring
    sigma = zeta * w / np.sqrt(1 - zeta ** 2)
    x = np.maximum(t - STEP_T, 0.0)
    v = level - dip * np.exp(-sigma * x) * np.sin(w * x)
    return t, {"v(vout)": v + ripple * np.sin(2 * np.pi * 1e6 * t)}


def step_answer(dip=0.05, final=1.79, tau=2e-6, fall=1e-6, before=1.8):
    """Recovery: the exponential's last entry into final +- 2 %."""
    lo = before - dip
    band = 0.02 * final
    return fall + tau * np.log((final - lo) / band)


# ---- loop ----------------------------------------------------------------------------
LOOP_TONES = np.array([10, 30, 50, 70, 90, 110, 130, 150, 170, 190, 210, 290, 410]) * 1e3
SPLIT_TONES = np.array([20, 40, 60, 80, 100, 140, 200, 280, 400, 560]) * 1e3


def loop_wave(fc=70e3, phase_deg=lambda f: -120.0 + 0 * f, amp=1e-3, t_end=140e-6,
              ripple=5e-3, drift=2e3, swap=False, tones=LOOP_TONES):
    """VOUT = 1.8 V + the sum of the tones (+ 1 MHz ripple and a slow drift); VOUTF =
    -T(f) x VOUT's tone, with |T| = fc/f and the phase given (degrees)."""
    t = grid(t_end, 2.5e-9)
    y = np.full_like(t, 1.8) + drift * 1e-6 * t + ripple * np.sin(2 * np.pi * 1e6 * t)
    x = np.full_like(t, 1.8) + drift * 1e-6 * t + ripple * np.sin(2 * np.pi * 1e6 * t)
    for f in tones:
        th = 2 * np.pi * f * t
        g = fc / f
        ph = np.radians(phase_deg(f))
        y += amp * np.sin(th)
        x += -g * amp * np.sin(th + ph)
    cols = {"v(vout)": y, "v(voutf)": x}
    if swap:
        cols = {"v(vout)": x, "v(voutf)": y}
    return t, cols


# ---- wake ----------------------------------------------------------------------------
WAKE_RUN, WAKE_END = 2e-6, 160e-6


def wake_wave(peak=1.7, final=1.8, tau=10e-6, t_ramp=(12e-6, 92e-6), vin=3.6, vddd=1.8,
              ripple=0.0, dp_widths=None, t_pg=125e-6, fb_final=None):
    """A wake-up: VOUT 0 until 12 us, a line to `peak` at 92 us, then an exponential to
    `final`. BEN at 4 us, SWEN at 9 us, SS at 7.5 mV/us from SWEN, SSDONE at 100 us, PG at
    t_pg; BLANK 100 ns each us from BEN; DP 500 ns each us from SWEN (dp_widths: period
    index -> width); FB = VOUT/3, or held at fb_final/3 from the ramp's end as the EA holds it
    while the tail is in the network's capacitors; VREF = 0.6 V."""
    t = grid(WAKE_END)
    t0, t1 = t_ramp
    v = np.zeros_like(t)
    on = (t >= t0) & (t < t1)
    v[on] = peak * (t[on] - t0) / (t1 - t0)
    tail = t >= t1
    v[tail] = final + (peak - final) * np.exp(-(t[tail] - t1) / tau)
    if ripple:
        saw = (t * 1e6) % 1.0
        v[tail] += ripple * (2 * np.abs(saw[tail] - 0.5) - 0.5)   # zero-mean triangle
    step = lambda at, hi: np.where(t >= at, hi, 0.0)
    ss = np.clip((t - 9e-6) * 7.5e3, 0, None)
    cols = {
        "v(vout)": v,
        "v(pg)": step(t_pg, vddd),
        "v(xdut.xana.ben)": step(4e-6, vin),
        "v(xdut.xana.swen)": step(9e-6, vin),
        "v(xdut.xana.ss)": ss,
        "v(xdut.xana.ssdone)": step(100e-6, vin),
        "v(vref)": np.full_like(t, 0.6),
        "v(xdut.xana.fb)": np.where(t >= t1, fb_final / 3, v / 3) if fb_final else v / 3,
        "v(xdut.xana.dp)": pulses(t, 9e-6, 1e-6, 0.5e-6, first=0.2025e-6, high=vin, widths=dp_widths),
        "v(xdut.xana.blank)": pulses(t, 4e-6, 1e-6, 0.1e-6, first=0.0025e-6, high=vin),
    }
    return t, cols


def wake_settle(peak=1.7, final=1.8, tau=10e-6, t_ramp=(12e-6, 92e-6)):
    """Settling time from RUN for wake_wave with no ripple: the tail's entry into 2 %."""
    band = 0.02 * final
    return t_ramp[1] + tau * np.log(abs(final - peak) / band) - WAKE_RUN


# ---- line ----------------------------------------------------------------------------
LINE_END = 140e-6


def line_wave(excursion=0.04, final_shift=0.005, tau=8e-6, start=0.01, ripple=0.0):
    """The line bench's VOUT at 100 mA: 1.8 V plus `start` decaying with 5 us from 0, a line
    from 60 us to 1.8 + excursion at 78 us, held to 82 us, then an exponential with tau to
    1.8 + final_shift; FB = VOUT/3 before 82 us and (1.8 + final_shift)/3 after."""
    t = grid(LINE_END)
    v = 1.8 + start * np.exp(-t / 5e-6)
    on = (t >= 60e-6) & (t < 78e-6)
    v[on] = 1.8 + excursion * (t[on] - 60e-6) / 18e-6
    v[(t >= 78e-6) & (t < 82e-6)] = 1.8 + excursion
    tail = t >= 82e-6
    v[tail] = 1.8 + final_shift + (excursion - final_shift) * np.exp(-(t[tail] - 82e-6) / tau)
    fb = np.where(tail, (1.8 + final_shift) / 3, v / 3)
    if ripple:
        v = v + ripple * (2 * np.abs((t * 1e6) % 1.0 - 0.5) - 0.5)
    return t, {"v(vout)": v, "v(xdut.fb)": fb}


def line_settle(band, excursion=0.04, final_shift=0.005, tau=8e-6):
    """Time from the ramp's start (60 us) until line_wave stays within band of its end."""
    return 82e-6 + tau * np.log(abs(excursion - final_shift) / band) - 60e-6


# ---- restart -------------------------------------------------------------------------
RESTART_END = 60e-6


def bumps(t, events, width=0.5e-6):
    """Gaussian bumps of the given heights at the given times."""
    out = np.zeros_like(t)
    for at, value in events:
        out += value * np.exp(-((t - at) / width) ** 2)
    return out


def restart_wave(dips=((10e-6, 0.004), (30e-6, 0.010)), sinks=((12e-6, -0.05), (32e-6, -0.2)),
                 vin=3.6):
    """VOUT at 1.8 V with Gaussian dips (time, depth); I(L) 0 with Gaussian excursions
    (time, value); SSDONE at 20 us; DP pulses from 25 us; BEN at VIN."""
    t = grid(RESTART_END)
    v = np.full_like(t, 1.8)
    for at, depth in dips:
        v -= depth * np.exp(-((t - at) / 0.5e-6) ** 2)
    il = bumps(t, sinks)
    cols = {
        "v(vout)": v,
        "i(vil)": il,
        "v(xdut.xana.ssdone)": np.where(t >= 20e-6, vin, 0.0),
        "v(xdut.xana.dp)": pulses(t, 25e-6, 1e-6, 0.3e-6, first=0.0025e-6, high=vin),
        "v(xdut.xana.ben)": np.full_like(t, vin),
    }
    return t, cols


# ---- efficiency (benches/eff_post.py; filter 4.7 uH, 0.1 ohm, 10 uF of benches/plant.spice)
EFF_END = 60e-6
EFF_L, EFF_RL = 4.7e-6, 0.1


def eff_wave(i_in=0.0525, i_vddd=50e-6, il=(0.10, 0.12), vin=3.6, vddd=1.8, vout=1.8):
    """The VIN source delivering i_in (ngspice's i(vin) negative) with a 1 MHz ripple of
    whole periods, VDDD delivering i_vddd, VOUTF at vout, the inductor's current rising
    linearly from il[0] at 40 us to il[1] at 60 us, the capacitor's voltage constant."""
    t = grid(EFF_END)
    ramp = np.clip((t - 40e-6) / 20e-6, 0.0, 1.0)
    i_l = il[0] + (il[1] - il[0]) * ramp
    cols = {
        "v(vin)": np.full_like(t, vin),
        "i(vin)": -(i_in + 0.02 * np.sin(2 * np.pi * 1e6 * t)),
        "v(cinx)": np.zeros_like(t),
        "v(vddd)": np.full_like(t, vddd),
        "i(vddd)": np.full_like(t, -i_vddd),
        "v(voutf)": np.full_like(t, vout),
        "v(xf.nl)": vout + i_l * EFF_RL,
        "v(xf.nc)": np.zeros_like(t),
    }
    return t, cols


def eff_answer(i_in=0.0525, i_vddd=50e-6, il=(0.10, 0.12), vin=3.6, vddd=1.8, vout=1.8):
    """Efficiency in % over 40 to 60 us: 0.1 A out over VIN's and VDDD's power less the
    inductor's stored energy gained in the window."""
    stored = 0.5 * EFF_L * (il[1] ** 2 - il[0] ** 2) / 20e-6
    return vout * 0.1 / (vin * i_in + vddd * i_vddd - stored) * 100


# ---- second wakes: RUN toggled during a wake, and RUN raised into a regulated output ----
def second_wake(t, v, t0, v0, droop, t_low, peak, t_peak, final, tau):
    """v from t0 on: a line from v0 down by `droop` to t_low, a line up to `peak` at t_peak,
    then an exponential to `final`."""
    down = (t >= t0) & (t < t_low)
    v[down] = v0 - droop * (t[down] - t0) / (t_low - t0)
    low = v0 - droop
    rise = (t >= t_low) & (t < t_peak)
    v[rise] = low + (peak - low) * (t[rise] - t_low) / (t_peak - t_low)
    tail = t >= t_peak
    v[tail] = final + (peak - final) * np.exp(-(t[tail] - t_peak) / tau)
    return v


def settle_after(t_from, peak, final, tau, t_peak):
    """From t_from until an exponential tail from `peak` at t_peak enters 2 % of `final`."""
    return t_peak + tau * np.log(abs(final - peak) / (0.02 * final)) - t_from


TOGGLE_FALL, TOGGLE_RISE, TOGGLE_END = 42e-6, 62e-6, 200e-6


def runtoggle_wave(v_fall=0.6, droop=0.02, t_low=95e-6, peak=1.7, final=1.8, tau=10e-6,
                   t_peak=165e-6, sinks=((20e-6, -0.25), (90e-6, -0.1)), vin=3.6,
                   t_end=TOGGLE_END):
    """VOUT 0 until 12 us, a line to v_fall at RUN's fall (42 us) with a deeper dip at 30 us,
    then second_wake from there. I(L) 0 with Gaussian excursions (time, value); DP 300 ns
    each us from 95 us; BEN at VIN but for RUN's low time."""
    t = grid(t_end)
    v = np.zeros_like(t)
    up = (t >= 12e-6) & (t < TOGGLE_FALL)
    v[up] = v_fall * (t[up] - 12e-6) / (TOGGLE_FALL - 12e-6)
    v -= 0.1 * np.exp(-((t - 30e-6) / 0.5e-6) ** 2) * (t < TOGGLE_FALL)
    v = second_wake(t, v, TOGGLE_FALL, v_fall, droop, t_low, peak, t_peak, final, tau)
    cols = {
        "v(vout)": v,
        "i(vil)": bumps(t, sinks),
        "v(xdut.xana.ss)": np.zeros_like(t),
        "v(xdut.xana.dp)": pulses(t, 95e-6, 1e-6, 0.3e-6, first=0.0025e-6, high=vin),
        "v(xdut.xana.ben)": np.where((t > TOGGLE_FALL + 1e-6) & (t < TOGGLE_RISE + 2e-6), 0.0, vin),
    }
    return t, cols


def runtoggle_settle(peak=1.7, final=1.8, tau=10e-6, t_peak=165e-6):
    """The second wake's settling from RUN's second rise: the tail's entry into 2 %."""
    return settle_after(TOGGLE_RISE, peak, final, tau, t_peak)


REWAKE_RUN, REWAKE_END = 20e-6, 200e-6


def rewake_wave(droop=0.1, t_low=60e-6, peak=1.85, t_peak=100e-6, final=1.8, tau=20e-6,
                sinks=((10e-6, -0.3), (80e-6, -0.02)), vin=3.6, fb=None,
                t_end=REWAKE_END):
    """VOUT at 1.8 V at 0, then second_wake from there (a drop of `droop` to t_low); FB a
    third of VOUT (or `fb` flat); SWEN at VIN from 27 us; DP 300 ns each us from 60 us;
    SSDONE at 70 us."""
    t = grid(t_end)
    v = second_wake(t, np.zeros_like(t), 0.0, 1.8, droop, t_low, peak, t_peak, final, tau)
    cols = {
        "v(vout)": v,
        "i(vil)": bumps(t, sinks),
        "v(xdut.xana.fb)": v / 3 if fb is None else np.full_like(t, fb),
        "v(xdut.xana.swen)": np.where(t >= 27e-6, vin, 0.0),
        "v(xdut.xana.dp)": pulses(t, 60e-6, 1e-6, 0.3e-6, first=0.0025e-6, high=vin),
        "v(xdut.xana.ssdone)": np.where(t >= 70e-6, vin, 0.0),
    }
    return t, cols


def rewake_settle(peak=1.85, final=1.8, tau=20e-6, t_peak=100e-6):
    """From RUN until the tail enters 2 % of `final` for good."""
    return settle_after(REWAKE_RUN, peak, final, tau, t_peak)


# ---- power stage (benches/model/drv.sp) --------------------------------------------------
# edges in each 1 us period, from its start (s); SW levels (V)
STAGE = {"blank_fall": 120e-9, "mn_off": 125e-9, "mp_on": 135e-9, "pwm_fall": 620e-9,
         "mp_off": 626e-9, "mn_on": 640e-9}
STAGE_VIN, STAGE_I0, STAGE_RP, STAGE_RN, STAGE_DIODE = 3.6, 0.1, 0.25, 0.2, 0.8


def stage_wave(mn_works=True, mp_works=True, i_gate=0.25e-3, p_net=5e-3):
    """Two periods of aw_dt and aw_drv into 0.1 A: SW moves in 1 ns ramps between MN on
    (-I0 RN), the body diode (-DIODE) and MP on (VIN - I0 RP). MN that never turns on leaves
    the diode through the whole off time; MP that never turns on leaves SW low."""
    t = grid(2e-6, 0.1e-9)
    e, on_p, on_n, diode = STAGE, STAGE_VIN - STAGE_I0 * STAGE_RP, -STAGE_I0 * STAGE_RN, -STAGE_DIODE
    low = on_n if mn_works else diode
    high = on_p if mp_works else diode
    points = []
    for k in range(2):
        t0 = k * 1e-6
        points += [(t0, low), (t0 + e["mn_off"], low), (t0 + e["mn_off"] + 1e-9, diode),
                   (t0 + e["mp_on"], diode), (t0 + e["mp_on"] + 1e-9, high),
                   (t0 + e["mp_off"], high), (t0 + e["mp_off"] + 1e-9, diode),
                   (t0 + e["mn_on"], diode), (t0 + e["mn_on"] + 1e-9, low)]
    points.append((2e-6 + 1e-9, low))
    x, y = zip(*points)
    sw = np.interp(t, x, y)
    # BLANK and PWM fall through VIN/2 exactly at their edges (2 ns ramps centred there)
    phase = np.mod(t, 1e-6)
    blank = STAGE_VIN * np.clip((e["blank_fall"] + 1e-9 - phase) / 2e-9, 0.0, 1.0)
    pwm = STAGE_VIN * np.clip((e["pwm_fall"] + 1e-9 - phase) / 2e-9, 0.0, 1.0)
    pwm[phase < 20e-9] = 0.0
    return t, {"v(sw)": sw, "v(blank)": blank, "v(pwm)": pwm,
               "v(vin)": np.full_like(t, STAGE_VIN), "i_gate": np.full_like(t, i_gate),
               "p_net": np.full_like(t, p_net)}
