# ------------------------------------------------------------------------------------------
# datasheet.py: writes doc/datasheet.md and its plots from a sign-off run
# ------------------------------------------------------------------------------------------
"""make datasheet: figures from the last sign-off run (build/signoff/aarwake, or a `make bench`
run with --run build/bench), the model bench's sweeps in it, and the review table."""
import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import aw_wave  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
CORNER_TEXT = {
    "tt": "tt, 3.6 V, 27 C", "ss_cold": "ss, 2.7 V, -40 C", "ss_hot": "ss, 2.7 V, 85 C",
    "ff_hot": "ff, 5.0 V, 85 C", "ff_cold": "ff, 5.0 V, -40 C",
}

# ---- pins of aw_buck -----------------------------------------------------------------------
PINS = [
    ("VIN",   "supply", "VIN",  "2.7 to 5.0 V, from the cell"),
    ("GND",   "supply", "-",    "0 V; substrate"),
    ("VDDD",  "supply", "VDDD", "1.6 to 1.95 V logic supply"),
    ("SW",    "output", "VIN",  "switch node, 0 to VIN, to the 4.7 uH inductor"),
    ("VOUT",  "input",  "VIN",  "output sense, 1.8 V; the divider's top"),
    ("RUN",   "input",  "VDDD", "logic; high runs, low shuts down (asynchronous)"),
    ("CLK",   "input",  "VDDD", "logic; 1 MHz, 50 % duty"),
    ("VREF",  "input",  "VIN",  "0.6 V reference; gates only, no DC current"),
    ("IBIAS", "input",  "VIN",  "10 uA into the macro while RUN is high; with RUN low held near "
                                "GND, sinking the source's current outside the shutdown current: "
                                "source off while RUN is low"),
    ("PG",    "output", "VDDD", "logic; power good"),
]

OPERATING = [
    ("VIN", "2.7", "5.0", "V", "cell through 0.1 ohm, 10 uF at the pin"),
    ("VDDD", "1.6", "1.95", "V", "slow corners 1.6 V, fast 1.95 V"),
    ("temperature", "-40", "85", "C", ""),
    ("CLK", "1", "1", "MHz", "through 200 ohm with 1 ns edges"),
    ("VREF", "0.6", "0.6", "V", "up to 40 kohm of source resistance"),
    ("IBIAS", "10", "10", "uA", "into the macro while RUN is high. With RUN low the pin is held "
                                "near GND and sinks the source's current, which the shutdown current "
                                "does not count: the source is to be off while RUN is low"),
    ("load", "0", "200", "mA", "at 1.8 V"),
    ("inductor", "4.7", "4.7", "uH", "0.1 ohm"),
    ("output capacitor", "10", "10", "uF", "10 mohm ESR"),
]


# ---- reading a run -------------------------------------------------------------------------
def values(spec):
    """Rows of values.csv: (row, where) -> (value, unit, netlist)."""
    path = spec / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path}: no sign-off values (run make test first)")
    out = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            out[(r["row"], r["where"])] = (float(r["value"]), r["unit"], r["netlist"])
    return out


def figures(folder):
    """Every 'name = number' a run printed (its deck's log and its post script's)."""
    figs = {}
    for log in ("run.log", "post.log", "command.log"):
        p = folder / log
        if p.exists():
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", p.read_text(), re.M):
                try:
                    figs[m[1].lower()] = float(m[2])
                except ValueError:
                    pass
    return figs


def run_folder(spec, bench, corner, at=""):
    return spec / bench / (corner + (("_" + at) if at else ""))


def fmt(v, nd=2):
    if v is None:
        return "-"
    return f"{v:.{nd}f}"


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


# ---- plots ---------------------------------------------------------------------------------
def dress(ax, xlabel, ylabel, title, legend=True):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    if legend:
        ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_wake(spec, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    w = None
    for load in ("0.01", "0.2"):
        os.environ["SIGNOFF_DIR"] = str(run_folder(spec, "wake", "tt", f"iload_{load}"))
        w = aw_wave.read("wake.dat")
        ax.plot(w["time"] * 1e6, w["v(vout)"], label=f"VOUT, {float(load) * 1e3:.0f} mA")
    ax.plot(w["time"] * 1e6, w["v(xdut.xana.ss)"], label="SS", lw=0.8)
    ax.plot(w["time"] * 1e6, w["v(pg)"], label="PG", lw=0.8)
    dress(ax, "time (us); RUN rises at 2 us", "V", "Wake-up, tt, 3.6 V, 27 C (bench wake)")
    save(fig, out / "wake_tt.png")


def plot_step(spec, out):
    os.environ["SIGNOFF_DIR"] = str(run_folder(spec, "step", "tt"))
    w = aw_wave.read("step.dat")
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    keep = w["time"] > 30e-6
    ax.plot(w["time"][keep] * 1e6, w["v(vout)"][keep] * 1e3, lw=0.8)
    dress(ax, "time (us); 20 to 200 mA at 40 us", "VOUT (mV)", "Load step, tt, 3.6 V (bench step)",
          legend=False)
    save(fig, out / "step_tt.png")


def loop_tones(spec, corner, vdd):
    f = figures(run_folder(spec, "loop", corner, f"vdd_{vdd}"))
    k = sorted(int(m[5:-1]) for m in f if m.startswith("t_db_"))
    return np.array([(x, f[f"t_db_{x}k"], f[f"t_deg_{x}k"]) for x in k])


def plot_loop(spec, out):
    fig, (am, ph) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=90, sharex=True)
    for vdd in ("2.7", "5.0"):
        # the 10 kHz tone is left out: one period of it spans the window (doc/benches.md)
        r = loop_tones(spec, "tt", vdd)
        r = r[r[:, 0] > 10]
        am.semilogx(r[:, 0], r[:, 1], "o-", label=f"VIN {vdd} V")
        ph.semilogx(r[:, 0], r[:, 2], "o-")
    am.axhline(0, color="gray", lw=0.5)
    ph.axhline(-180, color="gray", lw=0.5)
    am.set_ylabel("|T| (dB)")
    ph.set_ylabel("phase (deg)")
    ph.set_xlabel("tone (kHz)")
    am.set_title("Loop gain from tones in the switching run, tt (bench loop)")
    am.legend(fontsize=8)
    for a in (am, ph):
        a.grid(alpha=0.3, which="both")
    save(fig, out / "loop_tt.png")


def sweeps(spec):
    """The model's load sweeps as the model bench printed them at tt, at 3.6 V and at any
    other input it was run at (model/tt, model/tt_vdd_2.7, ...): rows of vin, mA, %, V."""
    rows = []
    for folder in sorted((spec / "model").glob("tt*")):
        m = re.search(r"vdd_([0-9.]+)", folder.name)
        vin = float(m[1]) if m else 3.6
        f = figures(folder)
        for key, eff in f.items():
            k = re.fullmatch(r"eff_(\d+)ma_pct", key)
            if k:
                rows.append((vin, float(k[1]), eff, f.get(f"vout_{k[1]}ma_v", np.nan)))
    if not rows:
        return None
    return np.array(sorted(rows), dtype=[("vin", float), ("iload_ma", float),
                                         ("eff_pct", float), ("vout_v", float)])


def plot_eff(sw, transistor, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=90)
    for vin in sorted(set(sw["vin"])):
        k = sw["vin"] == vin
        ax.plot(sw["iload_ma"][k], sw["eff_pct"][k], "-", label=f"model, VIN {vin:.1f} V")
    if transistor is not None:
        ax.plot([100], [transistor], "ks", label="transistors, 3.6 V, tt")
    dress(ax, "load (mA)", "efficiency (%)", "Efficiency against load (model, tt; bench model and eff)")
    save(fig, out / "eff_tt.png")


def spread(spec, bench, name):
    """'a to b' (or 'a') of a figure over the corners where a bench ran, or None."""
    got = [f[name] for c in CORNERS for f in [figures(run_folder(spec, bench, c))] if name in f]
    if not got:
        return None
    lo, hi = min(got), max(got)
    return f"{lo:.2f}" if abs(hi - lo) < 0.005 else f"{lo:.2f} to {hi:.2f}"


def second_wakes(spec):
    """The load and VOUT at RUN's return that the restart, toggle and rewake rows hold for."""
    toggle = spread(spec, "runtoggle", "vout_at_rise_v") or "not measured"
    rewake = spread(spec, "rewake", "vout_at_run_v") or "not measured"
    return ("The restart rows hold for a start with no load but the divider and VOUT at 1.8 V "
            "when RUN rises. The RUN-toggle rows hold for 10 mA, with RUN low for 20 us from "
            f"40 us into a wake and VOUT at {toggle} V when RUN returns. The rewake rows hold "
            "for 10 mA, with RUN raised 20 us after a shutdown from regulation and VOUT at "
            f"{rewake} V when it returns.\n")


# ---- the sheet -----------------------------------------------------------------------------
ROWS = [  # row, figure's words, bench, condition
    ("vout_accuracy", "output error at 10 mA, with mismatch", "vout", "3 samples a corner"),
    ("line_regulation", "VOUT(5.0 V) - VOUT(2.7 V) at 100 mA", "line", ""),
    ("load_step_undershoot", "undershoot, 20 to 200 mA", "step", ""),
    ("load_step_recovery", "recovery to 2 %", "step", ""),
    ("phase_margin", "phase margin", "loop", "VIN 2.7 and 5.0 V"),
    ("wake_time", "wake-up to within 2 %", "wake", "10 and 200 mA"),
    ("wake_overshoot", "wake-up overshoot", "wake", "10 and 200 mA"),
    ("shutdown_current", "shutdown current, VIN and VDDD", "off", "5.0 V, 85 C"),
    ("quiescent_current", "quiescent current, switching halted", "iq", "tt"),
    ("model_wake_match", "model against transistors, wake-up time", "model", ""),
    ("efficiency", "efficiency at 100 mA, 3.6 V (model)", "model", "tt"),
    ("load_step_recovery_fast", "recovery to 2 % (stretch, 5 us)", "step", ""),
]


def kind(netlist, bench):
    if bench == "model":
        return "model"
    return "extracted core, rest schematic" if netlist in ("extracted", "layout", "schematic") else netlist


def over_band(spec):
    """The corners whose undershoot exceeds 2 % of VOUT before the step, as a sentence."""
    over = []
    for c in CORNERS:
        f = figures(run_folder(spec, "step", c))
        if f and f["undershoot_mv"] > 20 * f["vout_before_v"]:
            over.append(f"{c} ({fmt(f['undershoot_mv'])} against {fmt(20 * f['vout_before_v'])} "
                        f"mV; out of the band for {fmt(f['recovery_us'], 3)} us)")
    if not over:
        return "At no corner does the undershoot exceed 2 % of VOUT before the step."
    return "The undershoot exceeds 2 % of VOUT before the step at " + " and ".join(over) + "."


def limits():
    import tomllib
    lim = {}
    for f in ("signoff/aarwake.limits.toml", "signoff/aarwake.toml"):
        data = tomllib.loads((ROOT / f).read_text())
        for r in data.get("spec", []):
            lim[r["name"]] = (r.get("min"), r.get("max"), r.get("unit", ""), r.get("about", ""))
    return lim


def limit_text(lim):
    lo, hi, unit, _ = lim
    if lo is not None and hi is not None:
        return f"{lo} to {hi} {unit}"
    return (f">= {lo}" if lo is not None else f"<= {hi}") + f" {unit}"


def review_summary():
    text = (ROOT / "doc/design_review.rst").read_text()
    ids = re.findall(r"^   \* - ([RCD]\d+)\s*$", text, re.M)
    return ids


def worst_of(got, lo, hi):
    """The worst value of a row's points and where: the least for a lone minimum, else the
    greatest."""
    allv = [v[0] for v in got.values()]
    worst = min(allv) if lo is not None and hi is None else max(allv)
    return worst, [w for w, v in got.items() if v[0] == worst][0]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="build/signoff/aarwake", help="sign-off run folder")
    ap.add_argument("--name", default="", help="how the datasheet names the run")
    a = ap.parse_args()
    run = ROOT / a.run
    spec = run / "spec"
    out = ROOT / "doc"
    vals = values(spec)
    lim = limits()
    name = a.name or f"`signoff run signoff/aarwake.toml` in {a.run}"

    plot_wake(spec, out)
    plot_step(spec, out)
    plot_loop(spec, out)
    sw = sweeps(spec)
    eff_tr = vals.get(("efficiency_transistors", "tt"), (None,))[0]
    if sw is not None:
        plot_eff(sw, eff_tr, out)

    md = []
    md.append("# Aarwake datasheet\n")
    md.append(f"Generated by `doc/datasheet.py` (`make datasheet`) on "
              f"{datetime.date.today().isoformat()} from {name} (the model's sweeps are its model "
              f"bench's) and doc/design_review.rst. Do not edit by hand.\n")

    md.append("## 1. Description\n")
    md.append("Aarwake is a synchronous voltage-mode buck converter hard macro on SKY130 "
              "g5v0d10v5 devices. It makes 1.8 V at up to 200 mA from a 2.7 to 5.0 V cell, "
              "switches at 1 MHz from the bench clock, has a RUN pin for power-down, and wakes "
              "to regulation within 150 us. A folded-cascode error amplifier with a type III "
              "network in res_high_po and cap_mim_m3_1 drives a PWM comparator against a "
              "0.7 to 1.9 V ramp; dead-time control with a 90 % duty limit feeds tapered "
              "drivers and the PMOS and NMOS power switches. A soft-start of 0.75 uA into "
              "100 pF ramps the reference in about 80 us; a SystemVerilog sequencer on "
              "sky130_fd_sc_hd releases bias, then switching and soft-start, then power-good. "
              "Block descriptions are in doc/design.md.\n")

    md.append("## 2. Pins\n")
    md.append("The macro's pins, with their direction, supply domain and level, follow.\n")
    md.append(table(["pin", "direction", "domain", "level"], PINS) + "\n")

    md.append("## 3. Operating conditions\n")
    md.append("Every figure below holds over these conditions, with the bench's sources as "
              "listed (benches/sources.spice, benches/plant.spice).\n")
    md.append(table(["quantity", "min", "max", "unit", "note"], OPERATING) + "\n")

    md.append("## 4. Electrical characteristics\n")
    md.append("Each row of the specification follows, with its limit, its value at tt and its "
              "worst value over the locked corners that the run holds (" +
              "; ".join(f"{c}: {CORNER_TEXT[c]}" for c in CORNERS) + "). "
              f"Every figure is from {name}; the netlist column says what was simulated.\n")
    rows = []
    for row, words, bench, cond in ROWS:
        got = {w: v for (r, w), v in vals.items() if r == row}
        if not got:
            rows.append((words, limit_text(lim[row]) if row in lim else "-", "-", "-", "-",
                         "not measured in this run", bench))
            continue
        unit = next(iter(got.values()))[1]
        tt = [v[0] for w, v in got.items() if w.split()[0] == "tt"]
        lo, hi = lim[row][0], lim[row][1]
        worst, wh = worst_of(got, lo, hi)
        net = kind(next(iter(got.values()))[2], bench)
        rows.append((words, limit_text(lim[row]),
                     "/".join(fmt(x) for x in tt) if tt else "-", fmt(worst), wh, net, bench))
    md.append(table(["characteristic", "limit", "tt", "worst", "at", "netlist", "bench"], rows) + "\n")

    proj = sorted({r for (r, w) in vals} - {r for r, *_ in ROWS})
    if proj:
        md.append("The project's own rows (design review findings kept as rows) follow, with "
                  "their worst value over the corners they run at.\n")
        prow = []
        for row in proj:
            got = {w: v for (r, w), v in vals.items() if r == row}
            lo, hi = lim.get(row, (None, None, "", ""))[:2]
            worst, wh = worst_of(got, lo, hi)
            prow.append((row, limit_text(lim[row]) if row in lim else "-", fmt(worst, 3), wh,
                         len(got)))
        md.append(table(["row", "limit", "worst", "at", "points"], prow) + "\n")
        md.append(second_wakes(spec))

    md.append("## 5. Wake-up sequence\n")
    md.append("RUN rises at 2 us; the sequence's events, from RUN, at each corner and both "
              "loads (bench wake; post script benches/wake_post.py) follow.\n")
    wrows = []
    for c in CORNERS:
        for load in ("0.01", "0.2"):
            f = figures(run_folder(spec, "wake", c, f"iload_{load}"))
            if not f:
                continue
            wrows.append((c, f"{float(load) * 1e3:.0f}", fmt(f.get("ben_us")), fmt(f.get("swen_us")),
                          fmt(f.get("ss_vref_us")), fmt(f.get("ssdone_us")), fmt(f.get("settle_us")),
                          fmt(f.get("pg_us")), fmt(f.get("overshoot_pct"), 3), fmt(f.get("tail_tau_us"), 1)))
    md.append(table(["corner", "mA", "BEN us", "SWEN us", "SS = VREF us", "SSDONE us",
                     "settled us", "PG us", "overshoot %", "tail us"], wrows) + "\n")
    md.append("The tail is the time constant of VOUT's last approach, fitted from SSDONE to the "
              "run's end with the final value held within 1.5 mV of three times FB.\n")
    md.append("![wake-up at tt](wake_tt.png)\n")

    md.append("## 6. Loop\n")
    md.append("The loop gain is read from thirteen tones on odd multiples of 10 kHz injected "
              "between the filter and the sense pin in the switching run (bench loop, post "
              "script benches/loop_post.py); the crossover and phase margin at each corner and "
              "input follow. The step's damping at each corner is in section 8 and "
              "doc/loop_reading.md.\n")
    lrows = []
    for c in CORNERS:
        for vdd in ("2.7", "5.0"):
            f = figures(run_folder(spec, "loop", c, f"vdd_{vdd}"))
            if f:
                lrows.append((c, vdd, fmt(f.get("fc_khz"), 1), fmt(f.get("pm_deg"), 1),
                              fmt(f.get("gm_db", f.get("gm_bound_db")), 1)))
    md.append(table(["corner", "VIN V", "fc kHz", "PM deg", "GM (or its bound) dB"], lrows) + "\n")
    md.append("![loop gain at tt](loop_tt.png)\n")

    md.append("## 7. Efficiency\n")
    if sw is not None:
        md.append("Efficiency against load at each input the run holds, from the real-number model "
                  "(model/aw_buck_rnm.sv, parameters measured on transistors at tt), with the "
                  "transistor figure at 100 mA, 3.6 V (bench eff) beside it.\n")
        erows = [(f"{r['vin']:.1f}", f"{r['iload_ma']:.0f}", fmt(r["eff_pct"], 1), fmt(r["vout_v"], 4))
                 for r in sw if int(r["iload_ma"]) in (10, 50, 100, 150, 200)]
        md.append(table(["VIN V", "load mA", "efficiency %", "VOUT V"], erows) + "\n")
        md.append("![efficiency](eff_tt.png)\n")
    else:
        md.append("The model bench was not in this run: no efficiency curve.\n")

    md.append("## 8. Load step\n")
    md.append("A 20 to 200 mA step (100 ns edge) from the settled operating point (bench step, "
              "post script benches/step_post.py). Recovery runs from the step until VOUT stays "
              "within 2 % of its mean 35 to 40 us after the step, and reads 0 where VOUT never "
              "leaves that band. " + over_band(spec) + " At each corner:\n")
    srows = []
    for c in CORNERS:
        f = figures(run_folder(spec, "step", c))
        if f:
            srows.append((c, fmt(f.get("undershoot_mv")), fmt(f.get("recovery_us"), 3),
                          fmt(f.get("ring_khz"), 1) if 0 < f.get("damping", 0) else "-",
                          fmt(f.get("damping"), 2) if 0 < f.get("damping", 0) else "-"))
    md.append(table(["corner", "undershoot mV", "recovery us", "ring kHz", "damping"], srows) + "\n")
    md.append("The ring and its damping are read from VOUT averaged over whole periods after the "
              "step; a dash means no decaying ring was seen.\n")
    md.append("![load step at tt](step_tt.png)\n")

    md.append("### 8.1 Input ramp\n")
    md.append("VIN ramps from 2.7 to 5.0 V in 20 us at 100 mA (bench line, post script "
              "benches/line_post.py). The peak is VOUT's largest excursion from its value before "
              "the ramp, and the settling times run from the ramp's start, on VOUT averaged over "
              "whole periods.\n")
    rrows = []
    for c in CORNERS:
        f = figures(run_folder(spec, "line", c))
        if f:
            rrows.append((c, fmt(f.get("ramp_peak_signed_mv")), fmt(f.get("ramp_settle_us")),
                          fmt(f.get("ramp_settle_1mv_us")), fmt(f.get("tail_tau_us"), 1),
                          fmt(f.get("delta_mv"))))
    md.append(table(["corner", "peak mV", "within 5 mV us", "within 1 mV us", "tail us",
                     "line regulation mV"], rrows) + "\n")

    md.append("## 9. Layout of the core\n")
    gds = ROOT / "build/layout/aw_core.gds"
    area = ""
    if gds.exists():
        area = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c",
                               "import klayout.db as d,sys;l=d.Layout();l.read(sys.argv[1]);"
                               "b=l.top_cell().dbbox();print(f'{b.width():.1f} x {b.height():.1f} um')",
                               str(gds)], capture_output=True, text=True).stdout.strip()
    md.append("The drawn core (aw_ea, aw_comp, aw_ss) is laid out in Magic Tcl from the kit's "
              "device generators (layout/aw_core.tcl), with a common-centroid input pair and "
              f"guard rings; its bounding box is {area or 'not read (no GDS)'}. Every macro bench "
              "simulates its extraction.\n")
    md.append("![the drawn core](aw_core_layout.png)\n")

    md.append("## 10. Design review\n")
    ids = review_summary()
    md.append(f"doc/design_review.rst holds {len(ids)} findings ({', '.join(ids)}), each with its "
              "failing case, the fix and the run that covers it. Items still open stand in "
              "signoff/pending:\n")
    pend = [ln for ln in (ROOT / "signoff/pending").read_text().splitlines() if ln.strip()]
    md.append(table(["open item", "reason"], [(p.split(None, 1)[0], p.split(None, 1)[1] if " " in p else "")
                                             for p in pend]) + "\n")
    (out / "datasheet.md").write_text("\n".join(md))
    print("wrote doc/datasheet.md and its plots")


if __name__ == "__main__":
    main()
