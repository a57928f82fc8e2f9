# ==========================================================================================
# flow.py  aw_seq through ORFS, then STA, DRC and LVS
# ==========================================================================================
"""make flow, and the `flow` bench: runs the stock ORFS flow on sky130hd (flow/config.mk,
flow/aw_seq.sdc) into an emptied work folder, then judges what it made:
  setup_slack_ns, hold_slack_ns   OpenSTA on the routed netlist and its SPEF, with the SDC's
                                  5 % derate, worst over the slow and fast Liberty corners
                                  (and the clock gate's enable against CLK at the AND)
  drc_violations                  markers of the kit's KLayout deck (sky130A_mr.drc: FEOL,
                                  BEOL, off-grid) on the routed GDS
  lvs_mismatches                  Magic's extraction of that GDS against the routed netlist
                                  with supplies, compared by netgen with the kit's setup
Exits non-zero when a step can't run or a report can't be read."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
from common import die, env  # noqa: E402  (flow/common.py)
FLOW = ROOT / "flow"

# ---- corners: the flow repairs slow and fast; STA also reads each at the other temperature
STA_CORNERS = [
    ("slow",      "ss_100C_1v60"),
    ("slow_cold", "ss_n40C_1v60"),
    ("fast",      "ff_n40C_1v95"),
    ("fast_hot",  "ff_100C_1v95"),
]


def run(cmd: list, log: Path, cwd: Path = None, extra: dict = None) -> str:
    """Runs CMD with its output in LOG; dies on a non-zero exit; returns the output."""
    e = dict(os.environ)
    e.update(extra or {})
    t0 = time.monotonic()
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=e).returncode
    text = log.read_text(errors="replace")
    if rc != 0:
        print(text[-3000:], file=sys.stderr)
        die(f"{Path(cmd[0]).name} failed (exit {rc}), see {log}")
    print(f"{log.stem}: {time.monotonic() - t0:.0f} s")
    return text


# ---- ORFS ----------------------------------------------------------------------------------
def orfs(out: Path, cores: int) -> Path:
    cmd = ["make", "--no-print-directory", "-C", str(env("FLOW_HOME")),
           f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={out / 'orfs'}",
           f"NUM_CORES={cores}"]
    run(cmd, out / "orfs.log")
    res = out / "orfs/results/sky130hd/aw_seq/base"
    for f in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.spef"):
        if not (res / f).is_file():
            die(f"the flow wrote no {f}")
    return res


# ---- STA -----------------------------------------------------------------------------------
def sta(res: Path, out: Path) -> tuple:
    libs = env("PDK_ROOT") / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    worst = {"setup": (None, ""), "hold": (None, "")}
    for name, lib in STA_CORNERS:
        text = run(["sta", "-no_splash", "-exit", str(FLOW / "sta.tcl")], out / f"sta_{name}.log",
                   extra={"AW_LIB": str(libs / f"sky130_fd_sc_hd__{lib}.lib"),
                          "AW_NETLIST": str(res / "6_final.v"),
                          "AW_SPEF": str(res / "6_final.spef"),
                          "AW_SDC": str(FLOW / "aw_seq.sdc")})
        if re.search(r"^Error", text, re.M):
            die(f"STA at {lib} reported an error, see {out / f'sta_{name}.log'}")
        got = dict(re.findall(r"^(setup|hold|gate_setup|gate_hold|unconstrained) (\S+)$", text, re.M))
        for key in ("setup", "hold", "gate_setup", "gate_hold", "unconstrained"):
            if key not in got or not re.fullmatch(r"-?[0-9.]+", got[key]):
                die(f"STA at {lib}: no {key} figure, see {out / f'sta_{name}.log'}")
        if int(got["unconstrained"]) != 0:
            die(f"STA at {lib}: {got['unconstrained']} endpoints unconstrained")
        setup = min(float(got["setup"]), float(got["gate_setup"]))
        hold = min(float(got["hold"]), float(got["gate_hold"]))
        print(f"  {name:9s} {lib}: setup {setup:.3f} ns, hold {hold:.3f} ns "
              f"(clock gate: setup {float(got['gate_setup']):.3f}, hold {float(got['gate_hold']):.3f})")
        for key, v in (("setup", setup), ("hold", hold)):
            if worst[key][0] is None or v < worst[key][0]:
                worst[key] = (v, name)
    print(f"  worst setup at {worst['setup'][1]}, worst hold at {worst['hold'][1]}")
    return worst["setup"][0], worst["hold"][0]


# ---- DRC -----------------------------------------------------------------------------------
def drc(res: Path, out: Path) -> int:
    deck = env("PDK_ROOT") / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    rdb = out / "drc.lyrdb"
    text = run(["klayout", "-b", "-r", str(deck),
                "-rd", f"input={res / '6_final.gds'}", "-rd", "top_cell=aw_seq",
                "-rd", f"report={rdb}", "-rd", "feol=true", "-rd", "beol=true",
                "-rd", "offgrid=true", "-rd", "floating_met=false", "-rd", "thr=1"],
               out / "drc.log")
    if re.search(r"^ERROR", text, re.M) or not rdb.is_file():
        die(f"KLayout DRC did not finish, see {out / 'drc.log'}")
    root = ET.parse(rdb).getroot()
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None or len(list(cats)) < 100:
        die(f"{rdb} holds too few rule categories: the deck did not run its rules")
    markers = list(items)
    counts = {}
    for item in markers:
        rule = item.findtext("category", "?").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    for rule, n in sorted(counts.items()):
        print(f"  drc {rule}: {n}")
    print(f"  drc: {len(list(cats))} rules run")
    return len(markers)


# ---- LVS -----------------------------------------------------------------------------------
def lvs(res: Path, out: Path) -> int:
    pdk = env("PDK_ROOT") / "sky130A"
    work = out / "lvs"
    work.mkdir()
    netlist = work / "aw_seq_pwr.v"
    run(["openroad", "-no_splash", "-exit", str(FLOW / "pwr_netlist.tcl")], work / "netlist.log",
        extra={"AW_ODB": str(res / "6_final.odb"), "AW_OUT": str(netlist)})
    spice = work / "aw_seq.ext.spice"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk / "libs.tech/magic/sky130A.magicrc"),
         str(FLOW / "extract.tcl")], work / "extract.log", cwd=work,
        extra={"AW_GDS": str(res / "6_final.gds"), "AW_SPICE": str(spice)})
    if not spice.is_file() or not re.search(r"^\.subckt aw_seq ", spice.read_text(), re.M):
        die(f"Magic wrote no aw_seq subcircuit, see {work / 'extract.log'}")
    report = work / "lvs.report"
    text = run(["netgen", "-batch", "source", str(FLOW / "lvs.tcl")], work / "netgen.log", cwd=work,
               extra={"AW_LAYOUT": str(spice), "AW_NETLIST": str(netlist),
                      "AW_CELLS": str(pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                      "AW_SETUP": str(pdk / "libs.tech/netgen/sky130A_setup.tcl"),
                      "AW_REPORT": str(report)})
    js = work / "lvs.json"
    if not js.is_file():
        die(f"netgen wrote no {js.name}, see {work / 'netgen.log'}")
    mismatches = 0
    top = None
    for circuit in json.loads(js.read_text()):
        if "name" not in circuit:
            continue
        n = len(circuit.get("badnets", [])) + len(circuit.get("badelements", []))
        devs = circuit.get("devices", [[], []])
        a, b = dict(map(tuple, devs[0])), dict(map(tuple, devs[1]))
        n += sum(abs(a.get(k, 0) - b.get(k, 0)) for k in set(a) | set(b))
        nets = circuit.get("nets", [0, 0])
        n += abs(nets[0] - nets[1])
        pins = circuit.get("pins", [[], []])
        n += len(set(pins[0]) ^ set(pins[1]))
        if n:
            print(f"  lvs {circuit['name'][0]}: {n} mismatches")
        mismatches += n
        if circuit["name"][0] == "aw_seq":
            top = circuit
    if top is None:
        die("netgen compared no aw_seq")
    total = sum(k for _, k in top["devices"][0])
    print(f"  lvs: aw_seq holds {total} cells and {top['nets'][0]} nets in the layout")
    final = re.search(r"Final result:\s*Circuits match uniquely\.", text) is not None
    if mismatches == 0 and not final:
        mismatches = 1
        print("  lvs: netgen did not end on a unique match")
    return mismatches


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="work folder, emptied first (default: $SIGNOFF_DIR/flow "
                                  "under signoff, else build/flow)")
    ap.add_argument("--cores", type=int, default=1, help="ORFS's NUM_CORES")
    args = ap.parse_args()
    if args.out:
        out = (ROOT / args.out).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        out = ROOT / "build/flow"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    t0 = time.monotonic()
    res = orfs(out, args.cores)
    setup, hold = sta(res, out)
    markers = drc(res, out)
    mismatches = lvs(res, out)
    print(f"flow and checks: {time.monotonic() - t0:.0f} s")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_violations = {markers}")
    print(f"lvs_mismatches = {mismatches}")


if __name__ == "__main__":
    main()
