# ==========================================================================================
# seq.py  the sequencer's benches on the RTL and on gates
# ==========================================================================================
"""make seq: the self-checking bench (aw_seq_tb) and the reset test (aw_seq_reset_tb), each
on the RTL and on the gates that the flow's own synthesis (flow/config.mk) makes of
rtl/aw_seq.sv, with the kit's sky130_fd_sc_hd Verilog models. Prints every failure, one
line of counts a run, then "failures = N" (all four runs) and "N passed, N failed".
Exits non-zero when a step can't run: synthesis, a compile, a simulation, or a count
that is missing."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
from common import die, env  # noqa: E402  (flow/common.py)

# ---- the runs -------------------------------------------------------------------------------
RTL    = ["rtl/aw_seq.sv"]
BENCH  = ["tb/aw_analog_model.sv", "tb/aw_seq_tb.sv"]
RESET  = ["tb/aw_seq_reset_tb.sv"]
GATE_DEFS = ["-DGATE", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def synthesise(out: Path) -> Path:
    """The flow's synthesis step alone (ORFS `synth`), into OUT; returns the netlist."""
    flow_home = env("FLOW_HOME")
    work = out / "orfs"
    cmd = ["make", "--no-print-directory", "-C", str(flow_home),
           f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}", "synth"]
    log = out / "synth.log"
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode
    netlist = work / "results/sky130hd/aw_seq/base/1_2_yosys.v"
    if rc != 0 or not netlist.is_file():
        die(f"synthesis failed (exit {rc}), see {log}")
    text = netlist.read_text()
    if "module aw_seq" not in text or re.search(r"\balways\b", text):
        die(f"{netlist} is not a gate netlist of aw_seq")
    return netlist


def simulate(name: str, sources: list, defines: list, out: Path) -> tuple:
    """Compiles and runs one bench; returns (passed, failed)."""
    vvp = out / f"{name}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), *defines,
                           "-o", str(vvp), *sources], capture_output=True, text=True)
    if comp.returncode != 0:
        print(comp.stdout + comp.stderr, file=sys.stderr)
        die(f"{name}: iverilog failed (exit {comp.returncode})")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=out)
    (out / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout + run.stderr, file=sys.stderr)
        die(f"{name}: vvp failed (exit {run.returncode})")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    fails = re.findall(r"^failures = (\d+)$", run.stdout, re.M)
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    if len(fails) != 1 or len(counts) != 1 or "$finish called" not in run.stdout:
        die(f"{name}: no single failure count printed, see {out / (name + '.log')}")
    passed, failed = int(counts[0][0]), int(counts[0][1])
    if failed != int(fails[0]):
        die(f"{name}: counts disagree")
    print(f"{name}: {passed} passed, {failed} failed")
    return passed, failed


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/seq", help="work folder, emptied first")
    args = ap.parse_args()
    out = (ROOT / args.out).resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    cells = env("PDK_ROOT") / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")]
    netlist = synthesise(out)

    src = lambda files: [str(ROOT / f) for f in files]
    runs = [
        ("rtl_bench",   src(RTL + BENCH), []),
        ("rtl_reset",   src(RTL + RESET), []),
        ("gates_bench", models + [str(netlist)] + src(BENCH), GATE_DEFS),
        ("gates_reset", models + [str(netlist)] + src(RESET), GATE_DEFS),
    ]
    passed = failed = 0
    for name, sources, defines in runs:
        p, f = simulate(name, sources, defines, out)
        passed += p
        failed += f
    print(f"failures = {failed}")
    print(f"{passed} passed, {failed} failed")


if __name__ == "__main__":
    main()
