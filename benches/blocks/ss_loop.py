"""Aarwake block bench: loop gain of aw_ss's threshold buffer A1 (VTH = 1.25 VREF).

Every feedback amplifier's stability is shown: A1's loop is cut at the gate of its input
XMA1 (the divider tap fbt) by a zero-volt probe, and the return ratio is read with
Middlebrook's double injection (a series voltage, then a shunt current, at the same point),
which counts the loading of both sides of the cut. The probe copy is aw_ss from the netlist
that signoff supplies ($SIGNOFF_NETLIST) with that one gate moved to a new port; every device
and size is the cell's own. Bias: the corner's VIN, VREF 0.6 V, IB 2.5 uA, BEN and SWEN high,
SS at 0.3 V.

A command bench (cell aw_core, run with --schematic: the extracted core is one flat cell with
no aw_ss in it): signoff runs it at each corner with $SIGNOFF_HEADER (models, corner,
temperature, parameters) and $SIGNOFF_NETLIST; it works in $SIGNOFF_DIR and prints
vth_v, dc_gain_db, fc_khz, pm_deg and gm_db (gain margin at the -180 degree point)."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import aw_wave as wave  # noqa: E402

run = os.environ.get("SIGNOFF_DIR", ".")
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]

text = open(netlist).read()
m = re.search(r"^\.subckt aw_ss .*?^\.ends aw_ss\b", text, re.M | re.S | re.I)
if not m:
    sys.exit(f"{netlist}: no subcircuit aw_ss")
cell = m.group(0)
first, rest = cell.split("\n", 1)
probe = first.replace("aw_ss ", "aw_ss_probe ", 1) + " fbt fbg\n"
cut = re.subn(r"^(XMA1\s+\S+\s+)fbt(\s)", r"\1fbg\2", rest, flags=re.M | re.I)
if cut[1] != 1:
    sys.exit("aw_ss: the gate of XMA1 on fbt was not found once")
probe += cut[0].replace(".ends aw_ss", ".ends aw_ss_probe")

deck = f"""aw_ss A1 loop gain
.include {header}
.include {netlist}
{probe}
vin   VIN 0 {{vdd}}
vref  VREF 0 0.6
vben  BEN 0 {{vdd}}
vbenb BENB 0 0
vswen SWEN 0 {{vdd}}
vswnb SWENB 0 0
ib    IB 0 2.5u
vss   SS 0 0.3
xss   SS SSDONE VREF IB BEN BENB SWEN SWENB VIN 0 fbt fbg aw_ss_probe
vp    fbg fbt dc 0 ac 1
ii    0 fbg dc 0 ac 0
.control
set num_threads=1
op
print v(xss.vth)
ac dec 50 10 100meg
alter vp ac = 0
alter ii ac = 1
ac dec 50 10 100meg
set wr_singlescale
wrdata ss_loop.dat ac1.v(fbt) ac1.v(fbg) ac2.i(vp)
.endc
.end
"""
out = wave.run_ngspice("ss_loop", deck)
vth = re.search(r"v\(xss\.vth\)\s*=\s*(\S+)", out)
if not vth:
    sys.exit("no operating point printed")

# wrdata of complex vectors with one scale: frequency, then real and imaginary part of each
d = np.loadtxt(os.path.join(run, "ss_loop.dat"))
if d.ndim != 2 or d.shape[1] != 7:
    sys.exit(f"ss_loop.dat: {d.shape} is not frequency and three complex columns")
f = d[:, 0]
vy = d[:, 1] + 1j * d[:, 2]   # return side (divider tap), voltage injection
vx = d[:, 3] + 1j * d[:, 4]   # amplifier side (gate of XMA1), voltage injection
ip = d[:, 5] + 1j * d[:, 6]   # probe current towards the tap, current injection into the gate side
tv = -vy / vx
ti = ip / (1 - ip)
t = (tv * ti - 1) / (tv + ti + 2)
mag = 20 * np.log10(np.abs(t))
ph = np.degrees(np.unwrap(np.angle(t)))
if abs(ph[0]) > 90:
    sys.exit(f"loop gain at {f[0]:.3g} Hz has phase {ph[0]:.1f} deg: positive feedback or a wrong cut")
down = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
if len(down) != 1:
    sys.exit(f"{len(down)} unity-gain crossings")
k = down[0]
a = mag[k] / (mag[k] - mag[k + 1])
fc = f[k] * (f[k + 1] / f[k]) ** a
phc = ph[k] + a * (ph[k + 1] - ph[k])
print(f"vth_v = {float(vth.group(1)):.5f}")
print(f"dc_gain_db = {mag[0]:.2f}")
print(f"fc_khz = {fc / 1e3:.2f}")
print(f"pm_deg = {180 + phc:.2f}")
below = np.nonzero(ph <= -180)[0]
if len(below):
    print(f"gm_db = {-mag[below[0]]:.2f}")
else:
    print(f"gain margin: the phase stays above -180 deg up to {f[-1]:.3g} Hz")
