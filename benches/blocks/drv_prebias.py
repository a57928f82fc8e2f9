"""Aarwake block bench: aw_drv's pre-bias mode (design review R8, case C1) against stimuli.

aw_drv alone at the corner's VIN, DP and DN from ideal sources, SW driven through 20 ohm by a
source that imitates the switch node:
  1. 2 us idle (DP and DN low): the mode must be set (PBM high, MN held off).
  2. DN high with SW at 1.8 V (a charged output before the loop switches): 1 us.
  3. 18 periods of discontinuous conduction: a P pulse (DN low for 10 to 150 ns, DP inside
     it), SW at VIN during DP, at -0.7 V for 40 ns (body diode), then ringing around 1.8 V
     (2.5 V, 5 MHz, decaying in 400 ns): the mode must hold through every window.
  4. 3 periods of continuous conduction (SW at -0.7 V through the whole N window): the mode
     must clear, and GN must then rise with DN.
A command bench (cell aw_drv): signoff runs it at each corner with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; it works in $SIGNOFF_DIR and prints
  set_after_idle    1 if PBM was above VIN/2 at the end of the idle time
  false_clears      the number of discontinuous windows after which PBM fell below VIN/2
  cleared_in_ccm    1 if PBM fell in the continuous-conduction periods
  gn_on_after       1 if GN rose above VIN/2 in the last period
  en_min_frac       the lowest end-of-window signal EN in the discontinuous windows, as a
                    share of VIN (a false clear needs it near 0)"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import aw_wave as wave  # noqa: E402

run = os.environ.get("SIGNOFF_DIR", ".")
vdd = float(os.environ["SIGNOFF_VDD"])
WIDTHS = [10, 14, 18, 22, 26, 30, 34, 38, 42, 46, 50, 55, 60, 70, 80, 100, 120, 150]
T = 1e-6
T0 = 3e-6

dn = [(0, 0), (2e-6, 0), (2.001e-6, vdd)]
dp = [(0, 0)]
sw = [(0, 1.8)]
t = T0
for w_ns in WIDTHS:
    w = w_ns * 1e-9
    pw = max(w - 10e-9, 2e-9)
    dn += [(t, vdd), (t + 1e-9, 0), (t + w, 0), (t + w + 1e-9, vdd)]
    dp += [(t + 5e-9, 0), (t + 6e-9, vdd), (t + 5e-9 + pw, vdd), (t + 6e-9 + pw, 0)]
    sw += [(t + 5e-9, 1.8), (t + 7e-9, vdd), (t + 6e-9 + pw, vdd), (t + 8e-9 + pw, -0.7),
           (t + 48e-9 + pw, -0.7)]
    ts = t + 48e-9 + pw
    k = 1
    while ts + k * 4e-9 < t + T - 2e-9:
        tr = k * 4e-9
        sw.append((ts + tr, 1.8 - 2.5 * math.exp(-tr / 400e-9) * math.cos(2 * math.pi * 5e6 * tr)))
        k += 1
    sw.append((t + T, 1.8))
    t += T
t_ccm = t
for _ in range(3):
    dn += [(t, vdd), (t + 1e-9, 0), (t + 100e-9, 0), (t + 101e-9, vdd)]
    dp += [(t + 5e-9, 0), (t + 6e-9, vdd), (t + 95e-9, vdd), (t + 96e-9, 0)]
    sw += [(t + 1e-9, -0.7), (t + 5e-9, -0.7), (t + 7e-9, vdd), (t + 96e-9, vdd),
           (t + 98e-9, -0.7), (t + T, -0.7)]
    t += T
t_end = t


deck = f"""aw_drv pre-bias mode
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
vin  VIN 0 {vdd}
vdn  DN 0 {wave.pwl(dn)}
vdp  DP 0 {wave.pwl(dp)}
vsw  swi 0 {wave.pwl(sw)}
rsw  swi SW 20
xdrv DP DN SW GP GN VIN 0 aw_drv
.ic v(xdrv.pbm)=0
.tran 1n {t_end:.6g}
.options method=gear reltol=1e-3
.control
run
set wr_singlescale
set wr_vecnames
wrdata drv_prebias.dat v(xdrv.pbm) v(xdrv.en) v(GN)
.endc
.end
"""
wave.run_ngspice("drv_prebias", deck)

d = np.loadtxt(os.path.join(run, "drv_prebias.dat"), skiprows=1)
tt, pbm, en, gn = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
if tt[-1] < t_end * 0.999:
    sys.exit(f"the run stopped at {tt[-1]:.3g} s")
half = vdd / 2
print(f"set_after_idle = {int(np.interp(1.99e-6, tt, pbm) > half)}")
false_clears = 0
for i in range(len(WIDTHS)):
    end = T0 + (i + 1) * T - 5e-9
    if np.interp(end, tt, pbm) < half:
        false_clears += 1
print(f"false_clears = {false_clears}")
dcm = (tt >= T0) & (tt < t_ccm)
print(f"en_min_frac = {en[dcm].min() / vdd:.3f}")
print(f"cleared_in_ccm = {int(pbm[tt >= t_ccm].min() < half)}")
print(f"gn_on_after = {int(gn[tt >= t_end - T].max() > half)}")
