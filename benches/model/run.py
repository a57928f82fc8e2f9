# ------------------------------------------------------------------------------------------
# run.py: model bench, block parameters, model runs, transistor wake-up
# ------------------------------------------------------------------------------------------
"""Block decks at the corner, the model with their figures, the transistors beside it."""
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import aw_measure as meas  # noqa: E402

# ---- the bench's own points --------------------------------------------------------------
T_RUN = 2e-6               # RUN rises (benches/wake.sp)
T_WAKE = 160e-6            # wake-up run's end (benches/wake.sp)
WAKE_LOAD = 0.2            # A, the transistor wake-up's load (benches/model/wake.sp)
LOADS = [0.01, 0.02, 0.05, 0.1, 0.15, 0.2]   # A, the model's load sweep
EFF_LOAD = 0.1             # A, the efficiency row's point
EFF_SETTLE, EFF_PERIODS = 40e-6, 20          # from the operating point, then whole periods
STEP = (0.02, 0.2, 40e-6, 80e-6)             # 20 to 200 mA at 40 us, run to 80 us
DT_NS = 1.0                # the model's fixed step
# The wake-up runs take 2 ns: their settle time reads within 0.7 us of 1 ns (101.09 against
# 101.75 us at tt, 121.11 against 121.12 us at ss_hot), where efficiency moves by 0.1 to 0.2
# points.
WAKE_DT_NS = 2.0
VC_HELD = 1.5              # V, VC in core_gm.sp's transconductance sweep
PRE_ON, P_ON = 1e-6, 8e-6  # pre.sp: PRE starts (BEN rises), P starts switching


def fail(msg):
    print(f"model bench: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set (run through signoff)")
    return value


DIR = env("SIGNOFF_DIR")
HEADER = env("SIGNOFF_HEADER")
NETLIST = env("SIGNOFF_NETLIST")
VDD = float(env("SIGNOFF_VDD"))
VDDD = float(env("SIGNOFF_VDDD"))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def account(part, since):
    """Appends a part's child CPU seconds to cpu.txt in the run folder."""
    with open(os.path.join(DIR, "cpu.txt"), "a") as f:
        f.write(f"{part:<20s} {child_cpu() - since:9.2f}\n")


def emit(name, value, fmt="{:.4g}"):
    if value is None or not np.isfinite(value):
        fail(f"{name} is not a number ({value})")
    print(f"{name} = " + fmt.format(value))
    sys.stdout.flush()


# ---- SPICE numbers and the bench's files -------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        fail(f"not a SPICE number: {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def read(path):
    with open(os.path.join(ROOT, path)) as f:
        return f.read()


def element(text, name, path):
    """The value of a two-terminal element line NAME N1 N2 VALUE."""
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
    if not m:
        fail(f"{path}: no element {name}")
    return spice_number(m.group(1))


def param(text, name, path):
    m = re.search(rf"^\.param\b.*?\b{name}\s*=\s*([^\s{{}}]+)", text, re.M | re.I)
    if not m:
        fail(f"{path}: no .param {name}")
    return spice_number(m.group(1))


def without_includes(path, drop=(".include",)):
    """A level's text with its .include lines dropped (the cells come from signoff) and
    $ROOT set to the project's root."""
    lines = [ln for ln in read(path).splitlines() if not ln.lower().startswith(drop)]
    return "\n".join(lines).replace("$ROOT", ROOT) + "\n"


def prepare():
    with open(NETLIST) as f:        # the cells this run simulates
        if ".subckt" not in f.read().lower():
            fail(f"{NETLIST} holds no subcircuit")
    files = {}
    for name, target in (("header.spice", HEADER), ("cells.spice", NETLIST)):
        if os.path.abspath(target) != os.path.join(os.path.abspath(DIR), name):
            files[name] = f".include {target}\n"
    files.update({
        "aw_comp.spice": read("spice/aw_comp.spice"),
        "levels.spice": without_includes("spice/aw_analog.spice")
                        + without_includes("spice/aw_buck.spice"),
        "harness.spice": read("benches/sources.spice") + without_includes("benches/macro.spice")
                         + read("benches/plant.spice"),
        "idle.spice": read("benches/sources.spice") + read("benches/plant.spice")
                      + without_includes("benches/running.spice", (".include", ".ic")),
    })
    for name, text in files.items():
        with open(os.path.join(DIR, name), "w") as f:
            f.write(text)


# ---- ngspice decks ---------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", re.I)
FAILED = re.compile(r"^\s*error\b|failed!|simulation interrupted|timestep too small|"
                    r"no such vector|is not available", re.I)


def deck(name, needs=()):
    """Runs benches/model/NAME.sp in $SIGNOFF_DIR; returns its printed figures by name."""
    src = os.path.join(ROOT, "benches", "model", name + ".sp")
    dst = os.path.join(DIR, name + ".sp")
    with open(src) as f, open(dst, "w") as g:
        g.write(f.read())
    log = os.path.join(DIR, name + ".log")
    start = child_cpu()
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", dst], cwd=DIR, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    account(name + ".sp", start)
    text = open(log).read()
    bad = [ln for ln in text.splitlines() if FAILED.search(ln)]
    if rc != 0 or bad:
        fail(f"{name}.sp failed (exit {rc}): " + "; ".join(bad[:3]) + f" (see {log})")
    figures = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in needs if n not in figures]
    if missing:
        fail(f"{name}.sp printed no {', '.join(missing)} (see {log})")
    return figures


def table_columns(name):
    return meas.read(os.path.join(DIR, name))


def table(name):
    path = os.path.join(DIR, name)
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 5:
        fail(f"{path}: {data.shape[0]} rows")
    return data


# ---- parameters from the block decks ----------------------------------------------------
def parameters():
    p = {}
    src = read("benches/sources.spice")
    plant = read("benches/plant.spice")
    p["r_cell"] = param(src, "r_cell", "benches/sources.spice")
    p["c_in"] = param(src, "c_in", "benches/sources.spice")
    p["r_cin"] = param(src, "r_cin", "benches/sources.spice")
    p["vref"] = element(src, "vref", "benches/sources.spice")
    p["l"] = element(plant, "lf", "benches/plant.spice")
    p["r_l"] = element(plant, "rl", "benches/plant.spice")
    p["c_out"] = element(plant, "cf", "benches/plant.spice")
    p["r_esr"] = element(plant, "rc", "benches/plant.spice")

    # aw_dt and aw_drv: delays, dead times, on-resistances, diode, gate charge, edge losses
    deck("drv")
    i0 = 0.1                                        # A, drv.sp's i0
    d = meas.power_stage(table_columns("drv_tr.dat"), i0, VDD, meas.PERIOD, 2 * meas.PERIOD)
    t_p, t_da, t_db = d["t_p_ns"] * 1e-9, d["dead_a_ns"] * 1e-9, d["dead_b_ns"] * 1e-9
    t_n = meas.PERIOD - t_p - t_da - t_db
    e_known = (i0 * i0 * (d["r_p"] * t_p + d["r_n"] * t_n) + d["v_d"] * i0 * (t_da + t_db)
               + VDD * d["q_g"])
    p.update(r_p=d["r_p"], r_n=d["r_n"], v_d=d["v_d"], d_pon_ns=d["d_pon_ns"],
             d_noff_ns=d["d_pon_ns"] - d["dead_a_ns"], d_poff_ns=d["d_poff_ns"],
             dead_b_ns=d["dead_b_ns"], q_g=d["q_g"], e_edge=d["e_cycle"] - e_known)
    p["_dead_a_ns"] = d["dead_a_ns"]
    p["_mn_on"] = float(d["mn_on"])

    # aw_pwm: delay, current, input capacitance
    d = deck("pwm", ["c_vc", "t_cmp_ns"])
    p.update(t_cmp_ns=d["t_cmp_ns"], c_vc=d["c_vc"])

    # aw_ramp: valley, slope, BLANK
    d = deck("ramp", ["valley", "t_blank_ns", "slope_v_us"])
    p.update(valley=d["valley"], slope_v_us=d["slope_v_us"], t_blank_ns=d["t_blank_ns"])

    # aw_analog with switching halted: the controller's currents from VIN and VDDD
    d = deck("idle", ["iq_vin", "iq_vddd", "sw_max"])
    if d["sw_max"] > VDD - 0.5:
        fail("idle.sp: the switches did not stay off")
    p.update(iq_vin=d["iq_vin"], iq_vddd=d["iq_vddd"])

    # aw_core: transconductance, current limits, output resistance
    deck("core_gm")
    gmd = table("core_gm.dat")                      # VOUT near 1.8 V, FB, EA out, VOUT's current
    fb, ea = gmd[:, 1], gmd[:, 2]
    k = int(np.argmin(np.abs(ea)))
    near = np.abs(fb - fb[k]) < 0.006
    if not 3 <= k <= len(ea) - 4 or ea[0] * ea[-1] >= 0:
        fail("core_gm.dat: the EA's zero crossing is not inside its VOUT window")
    gm = -np.polyfit(fb[near], ea[near], 1)[0]
    fb0 = fb[k] - ea[k] / (-gm)
    ea_wide = table("core_is.dat")[:, 2]            # VOUT 1.2 to 2.4 V
    rod = table("core_ro.dat")                      # VC, EA out
    if abs(np.mean(rod[[0, -1], 0]) - VC_HELD) > 1e-6:
        fail("core_ro.dat is not centred on VC_HELD")
    g_o = -np.polyfit(rod[:, 0], rod[:, 1], 1)[0]
    p.update(gm=gm, i_s=(ea_wide.max() - ea_wide.min()) / 2, r_o=1.0 / g_o, vc_ro=VC_HELD,
             v_os=fb0 - p["vref"])

    # aw_core as a follower: the pair's soft minimum; the core's quiescent current
    fb_top = deck("core_fb", ["fb_top"])["fb_top"]  # SS at 1.0 V
    fbd = table("core_fb.dat")                      # SS 0.52 to 0.8 V, FB
    ss, fbs = fbd[:, 0], fbd[:, 1]
    if not (ss[0] < p["vref"] < ss[-1] and fbs[0] < fb_top - 0.012 < fbs[-1]):
        fail("core_fb.dat: VREF or the handover is not inside the SS window")
    fb_ref = np.interp(p["vref"], ss, fbs)
    p["n_ut"] = (fb_top - fb_ref) / math.log(2.0)
    hand = np.interp(fb_top - 0.012, fbs, ss) - p["vref"]
    p["_handover_mv"] = hand * 1e3

    # aw_core: anti-windup clamp, preset switch
    d = deck("core_op", ["v_clamp_rel", "v_preset_rel", "r_pre"])
    p.update(v_clamp=p["valley"] + d["v_clamp_rel"], r_pre=d["r_pre"])

    # aw_core: soft-start current, capacitor, SSDONE's trip
    d = deck("core_ss", ["i_ss", "slope_v_s", "ss_trip"])
    p.update(i_ss=d["i_ss"], c_ss=d["i_ss"] / d["slope_v_s"], ss_trip=d["ss_trip"])

    # aw_pre: SS tracker, duty servo, ready
    deck("pre")
    p.update(preset(table_columns("pre_tr.dat"), p["c_ss"], p["i_ss"]))
    p["ss_floor"] = deck("pre_floor", ["ss_floor"])["ss_floor"]

    # aw_comp: the network's elements at the corner
    d = deck("comp", ["g1", "g1b"])
    ac = table("comp_ac.dat")                       # f, Re Y1, Im Y1, Re Y2, Im Y2
    w = 2 * np.pi * ac[:, 0]
    y1 = ac[:, 1] + 1j * ac[:, 2]
    y2 = ac[:, 3] + 1j * ac[:, 4]
    r1 = 1.0 / d["g1"]
    rb = 1.0 / (d["g1b"] - d["g1"])

    def res1(x):
        r3, c3 = x[0] * 1e3, x[1] * 1e-12
        e = (1 / r1 + 1j * w * c3 / (1 + 1j * w * r3 * c3) - y1) / np.abs(y1)
        return np.concatenate([e.real, e.imag])

    def res2(x):
        r2, c1, c2 = x[0] * 1e3, x[1] * 1e-12, x[2] * 1e-12
        e = (1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r2 * c1) - y2) / np.abs(y2)
        return np.concatenate([e.real, e.imag])

    f1 = least_squares(res1, [5.0, 20.0])
    f2 = least_squares(res2, [400.0, 24.0, 0.25])
    if not (f1.success and f2.success) or max(np.abs(f1.fun).max(), np.abs(f2.fun).max()) > 0.02:
        fail("aw_comp's admittances do not fit the type III network within 2 %")
    p.update(r1=r1, rb=rb, r3=f1.x[0] * 1e3, c3=f1.x[1] * 1e-12,
             r2=f2.x[0] * 1e3, c1=f2.x[1] * 1e-12, c2=f2.x[2] * 1e-12)
    return p


def preset(w, c_ss, i_ss):
    """aw_pre's figures from pre.sp in the model's terms: dVP/dt = (FB - xc) / rc_pre, xc being
    k_pre P through the filter's two poles and the op-amp's lag, and BGOOD rising at
    FB - xc = v_ready. VP does not tell the lag from the poles, so ready is read on xc, the
    chain's end, not on the circuit's xb. The tracker's current is SS's slope less aw_ss's,
    and ss_top is where SS ends with FB over VREF."""
    t, vp, fb, ss, bgood, pwm = (w[k] for k in ("time", "v(vp)", "v(fb)", "v(ss)", "v(bgood)",
                                                "v(pwm)"))

    # integrator: VP's ramp with P low
    # With P low the filter divides FB onto xb, so rc_pre holds the filter's resistance beside
    # the integrator's 400 k (about 5.6 us, not 3.6 us).
    ramp = (t >= P_ON - 3e-6) & (t <= P_ON)
    slope = np.polyfit(t[ramp], vp[ramp], 1)[0]
    if slope <= 0:
        fail("pre.sp: VP does not ramp with P low")
    rc_pre = fb[ramp].mean() / slope

    # poles and divider: VP with P switching
    h = 2e-9
    grid = np.arange(P_ON - 0.1e-6, t[-1], h)
    p_in, fb_in, vp_ref = (np.interp(grid, t, y) for y in (pwm, fb, vp))

    def model(x):
        tau_a, tau_b, k, tau_c = x[0] * 1e-6, x[1] * 1e-6, x[2], x[3] * 1e-6
        aa, ab, ac = np.exp(-h / tau_a), np.exp(-h / tau_b), np.exp(-h / tau_c)
        xa = lfilter([1 - aa], [1, -aa], k * p_in)
        xb = lfilter([1 - ab], [1, -ab], xa)
        xc = lfilter([1 - ac], [1, -ac], xb)
        return vp_ref[0] + np.concatenate([[0.0], np.cumsum((fb_in - xc)[:-1]) * h / rc_pre]), xc

    def residual(x):
        return (model(x)[0] - vp_ref) / np.ptp(vp_ref)

    # the op-amp's lag: a Miller op-amp crossing near 0.7 MHz, about 0.2 us
    fit = least_squares(residual, [0.5, 0.8, 1 / 3, 0.2],
                        bounds=([0.05, 0.05, 0.2, 0.01], [5, 5, 0.5, 2]))
    if not fit.success or np.abs(fit.fun).max() > 0.05:
        fail(f"pre.sp: VP does not follow the servo's equations within 5 % "
             f"({np.abs(fit.fun).max() * 100:.1f} %)")
    xc = model(fit.x)[1]

    # ready: FB - xc where BGOOD rises
    high = bgood > 0.5 * bgood.max()
    if high[(t > P_ON - 1e-6) & (t < P_ON)].any():
        fail("pre.sp: BGOOD is high before P switches")
    rises = t[(t > P_ON) & high]
    if not len(rises):
        fail("pre.sp: BGOOD never rises")
    v_ready = float(np.interp(rises[0], grid, fb_in - xc))
    if v_ready <= 0:
        fail(f"pre.sp: ready at FB - xc = {v_ready * 1e3:.1f} mV, so a start from 0 V would never be ready")

    # tracker: SS's slope and its top
    up = lambda level: meas.first_rise(t, ss, level, PRE_ON)
    t_lo, t_hi = up(0.2), up(0.8)
    if t_lo is None or t_hi is None:
        fail("pre.sp: SS does not rise through 0.2 to 0.8 V")
    i_trk = c_ss * 0.6 / (t_hi - t_lo) - i_ss
    if i_trk <= i_ss:
        fail("pre.sp: the tracker's current is not over aw_ss's")
    tail = t >= t[-1] - 2e-6
    if abs(np.polyfit(t[tail], ss[tail], 1)[0]) > 5e3:
        fail("pre.sp: SS is still moving at the end")
    return {"rc_pre_us": rc_pre * 1e6, "tau_a_us": fit.x[0], "tau_b_us": fit.x[1],
            "k_pre": fit.x[2], "tau_c_us": fit.x[3], "v_ready": v_ready, "i_trk": i_trk,
            "ss_top": float(ss[tail].mean())}


# ---- the model --------------------------------------------------------------------------
def compile_model():
    vvp = os.path.join(DIR, "aw_buck_rnm.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp, "model/aw_buck_rnm.sv", "rtl/aw_seq.sv"],
                       cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        fail("the model does not compile: " + r.stdout + r.stderr)
    return vvp


def model_run(vvp, p, name, t_end, running, r_load=0.0, i1=0.0, i2=0.0, t_step=1.0,
              dt_ns=DT_NS):
    out = os.path.join(DIR, name + ".dat")
    args = dict(p, dt_ns=dt_ns, t_end_us=t_end * 1e6, run_us=T_RUN * 1e6, running=running,
                vin=VDD, vddd=VDDD, r_load=r_load, i_load1=i1, i_load2=i2,
                t_step_us=t_step * 1e6)
    plus = [f"+{k}={v:.9g}" for k, v in args.items() if not k.startswith("_")] + [f"+out={out}"]
    log = os.path.join(DIR, name + ".log")
    start = child_cpu()
    with open(log, "w") as f:
        rc = subprocess.run(["vvp", "-n", vvp] + plus, cwd=DIR, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    account(name, start)
    text = open(log).read()
    if rc != 0 or "$finish called" not in text:
        fail(f"model run {name} failed (exit {rc}, see {log})")
    w = meas.read(out)
    if abs(w["time"][-1] - t_end) > 20e-9:
        fail(f"model run {name} ended at {w['time'][-1]:.4g} s, not {t_end:.4g} s")
    return w


# ---- the bench --------------------------------------------------------------------------
def efficiency_point(vvp, p, load):
    w = model_run(vvp, p, f"model_eff_{int(load * 1e3)}ma", EFF_SETTLE
                  + EFF_PERIODS * meas.PERIOD, 1, i1=load, i2=load)
    e = meas.efficiency(w["time"], w["e_vin"], w["e_vddd"], w["e_out"], w["e_store"],
                        EFF_SETTLE, EFF_PERIODS)
    v = meas.mean_over(w["time"], w["v_out"], EFF_SETTLE, EFF_SETTLE + EFF_PERIODS * meas.PERIOD)
    return e, v


def main(part):
    prepare()
    p = parameters()
    for key in sorted(p):
        emit("par_" + key.lstrip("_"), p[key])
    vvp = compile_model()

    # efficiency alone: the block decks and one model run at the efficiency row's point
    if part == "efficiency":
        e, v = efficiency_point(vvp, p, EFF_LOAD)
        emit("eff_pct", e["eff_pct"], "{:.2f}")
        emit("eff_p_in_mw", e["p_in_mw"], "{:.3f}")
        emit("eff_p_out_mw", e["p_out_mw"], "{:.3f}")
        emit("vout_v", v, "{:.4f}")
        return

    res = {}
    for load in (0.01, WAKE_LOAD):
        w = model_run(vvp, p, f"model_wake_{int(load * 1e3)}ma", T_WAKE, 0, r_load=1.8 / load,
                      dt_ns=WAKE_DT_NS)
        t_done = meas.first_rise(w["time"], w["ssdone"], 0.5, T_RUN)
        res[load] = meas.wake(w["time"], w["v_out"], w["fb"], t_done, T_RUN, T_WAKE)
        tag = f"{int(load * 1e3)}ma"
        emit(f"wake_model_{tag}_us", res[load]["settle_us"], "{:.2f}")
        emit(f"overshoot_model_{tag}_pct", res[load]["overshoot_pct"], "{:.3f}")
        if load == WAKE_LOAD:
            t_pg = meas.first_rise(w["time"], w["pg"], 0.5, T_RUN)
            if t_pg is not None:
                emit("pg_model_us", (t_pg - T_RUN) * 1e6, "{:.2f}")
            t_ssv = meas.first_rise(w["time"], w["ss"], p["vref"], T_RUN)
            emit("ss_vref_model_us", (t_ssv - T_RUN) * 1e6, "{:.2f}")

    for load in LOADS:
        e, v = efficiency_point(vvp, p, load)
        emit(f"eff_{int(load * 1e3)}ma_pct", e["eff_pct"], "{:.2f}")
        if load == EFF_LOAD:
            emit("eff_pct", e["eff_pct"], "{:.2f}")
            emit("eff_p_in_mw", e["p_in_mw"], "{:.3f}")
            emit("eff_p_out_mw", e["p_out_mw"], "{:.3f}")
        emit(f"vout_{int(load * 1e3)}ma_v", v, "{:.4f}")

    i1, i2, t_step, t_end = STEP
    w = model_run(vvp, p, "model_step", t_end, 1, i1=i1, i2=i2, t_step=t_step)
    s = meas.step(w["time"], w["v_out"], t_step, t_end)
    emit("step_model_undershoot_mv", s["undershoot_mv"], "{:.2f}")
    emit("step_model_recovery_us", s["recovery_us"], "{:.3f}")

    # the transistors' wake-up at the same point
    deck("wake")
    tr = meas.read(os.path.join(DIR, "wake_tr.dat"))
    t_done = meas.first_rise(tr["time"], tr["v(xdut.xana.ssdone)"], VDD / 2, T_RUN)
    wt = meas.wake(tr["time"], tr["v(vout)"], tr["v(xdut.xana.fb)"], t_done, T_RUN, T_WAKE)
    emit("wake_transistor_us", wt["settle_us"], "{:.2f}")
    emit("overshoot_transistor_pct", wt["overshoot_pct"], "{:.3f}")
    emit("final_transistor_v", wt["final_v"], "{:.4f}")
    t_ssv = meas.first_rise(tr["time"], tr["v(xdut.xana.ss)"], p["vref"], T_RUN)
    if t_ssv is not None:
        emit("ss_vref_transistor_us", (t_ssv - T_RUN) * 1e6, "{:.2f}")
    tm = res[WAKE_LOAD]["settle_us"]
    emit("final_model_v", res[WAKE_LOAD]["final_v"], "{:.4f}")
    emit("wake_error_pct", abs(tm - wt["settle_us"]) / wt["settle_us"] * 100, "{:.2f}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["efficiency"]):
        fail(f"unknown arguments {sys.argv[1:]} (none, or efficiency)")
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "all")
    except (ValueError, OSError) as err:
        fail(str(err))
