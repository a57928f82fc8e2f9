# ------------------------------------------------------------------------------------------
# pre_loop.py: loop gains of aw_pre's three amplifiers
# ------------------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import aw_wave as wave  # noqa: E402

run = wave.run_dir()
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
vdd = float(os.environ["SIGNOFF_VDD"])

# ---- cuts
# Each amplifier follows FB, and its output reaches FB again (N1 through R2, VC through C1
# and C2, SS through aw_ea and VC): a positive loop, under 0.5 with every amplifier closed
# but well over 1 with one of them open, which puts poles of the cut system in the right
# half plane and voids its phase margin. So aw_pre's FB inputs move to FBI,
# held at FB's DC and grounded for AC while each amplifier's own loop is cut at its inverting
# gate; the loop through FB is then read on its own, at FBI, with all three closed.
FB_GATES = [("XTF", 2), ("XNF", 2), ("XAP", 2), ("XRF", 2)]
LOOPS = {
    # name: (gate cut, injected side x, driving side y)
    "tracker": (("XTS", 2, "SS"), "LOOP", "SS"),
    "follower": (("XNN", 2, "N1"), "LOOP", "N1"),
    "servo": (("XAM", 2, "Y"), "LOOP", "YN"),
    "fb": (None, "FBI", "FB"),
}

# charged outputs: FB at 0.2, 0.4, VREF - 33 mV and VREF
VOUTS = (0.6, 1.2, 1.7, 1.8)

text = open(netlist).read()
m = re.search(r"^\.subckt aw_pre .*?^\.ends aw_pre\b", text, re.M | re.S | re.I)
if not m:
    sys.exit(f"{netlist}: no subcircuit aw_pre")
first, rest = m.group(0).split("\n", 1)


def move(body, device, terminal, old, new):
    pattern = rf"^({device}" + r"\s+\S+" * (terminal - 1) + rf"\s+){old}(\s)"
    body, n = re.subn(pattern, rf"\g<1>{new}\2", body, flags=re.M | re.I)
    if n != 1:
        sys.exit(f"aw_pre: terminal {terminal} of {device} on {old} was not found once")
    return body


def probe(cut):
    """aw_pre with its FB gates on a new port FBI, the cut gate (if any) on LOOP, and the
    integrator's node Y brought out for the bench's DC path."""
    body = rest
    for device, terminal in FB_GATES:
        body = move(body, device, terminal, "FB", "FBI")
    ports = " Y FBI"
    if cut:
        body = move(body, *cut, "LOOP")
        ports += " LOOP"
    head = first.replace("aw_pre ", "aw_pre_probe ", 1) + ports + "\n"
    return head + body.replace(".ends aw_pre", ".ends aw_pre_probe"), ports


# ---- the bench's input, reference and bias sources (IBIAS with its source's clamp)
SOURCES = """vin    VIN 0 {vdd}
vrefs  VREFS 0 0.6
rref   VREFS VREF 40k
ibias  0 IBIAS 10u
dcl    IBIAS ibcl dcl
vcl    ibcl 0 {vdd}
.model dcl d(is=1e-14)"""


def ramp_slope():
    """aw_ramp's slope at this corner, from one period of its own (V/us)."""
    out = wave.run_ngspice("pre_loop_ramp", f"""aw_ramp slope
.include {header}
.include {netlist}
{SOURCES}
vben   BEN 0 {{vdd}}
vbenb  BENB 0 0
vclk   CLKS 0 pulse(0 {{vdd}} 1u 1n 1n 499n 1u)
rclk   CLKS CLKH 200
xbias  IBIAS BEN BENB VREF VIN VIN IB_RAMP VIN VIN VIN VIN BGOODI VIN 0 aw_bias
xramp  CLKH RAMP BLANK VALLEY VREF IB_RAMP BEN BENB VIN 0 aw_ramp
.control
tran 1n 2.9u
meas tran t_lo when v(RAMP)=0.9 rise=1 td=2u
meas tran t_hi when v(RAMP)=1.3 rise=1 td=2u
let slope = 0.4 / (t_hi - t_lo) * 1e-6
print slope
.endc
.end
""")
    found = re.search(r"^slope\s*=\s*(\S+)", out, re.M)
    if not found:
        sys.exit("aw_ramp's slope was not printed")
    slope = float(found.group(1))
    if not 0.8 < slope < 2.0:
        sys.exit(f"aw_ramp's slope {slope:.3f} V/us is not a ramp's")
    return slope


def vc_target(vout, slope):
    return 0.7 + slope * vout / vdd


def deck(loop, vout, tag, slope):
    cut, x, y = LOOPS[loop]
    cell, ports = probe(cut)
    # The integrator has no DC feedback of its own (the duty closes it through PWM), so a
    # 1 TH inductor from VC to Y, with a level shift, holds VC where the duty gives VOUT:
    # VALLEY plus the ramp for VOUT/VIN of the period. Above 1 Hz it is open.
    shift = vc_target(vout, slope) - vout / wave.DIVIDER
    if cut:
        fbi = "lfbi  FB FBI 1e12\ncfbi  FBI 0 1"
    else:
        fbi = ""
    return f"""aw_pre {loop} loop gain at VOUT {vout} V
.include {header}
.include {netlist}
{cell}
* ---- supplies and bench sources
{SOURCES}
vben   BENS 0 {{vdd}}
rben   BENS BEN 200
vbenb  BENBS 0 0
rbenb  BENBS BENB 200
vswen  SWENS 0 0
rswen  SWENS SWEN 200
vswenb SWENBS 0 {{vdd}}
rswenb SWENBS SWENB 200
vclk   CLKS 0 0
rclk   CLKS CLKH 200
vouts  VOUTS 0 {vout}
rout   VOUTS VOUT 0.1

* ---- blocks
xbias IBIAS BEN BENB VREF IB_EA IB_PWM IB_RAMP IB_SS VIN VIN IB_PRE BGOODI VIN 0 aw_bias
xcore VOUT VREF VC SS SSDONE VALLEY VP FB N1 IB_EA IB_SS BEN BENB SWEN SWENB VIN 0 aw_core
xramp CLKH RAMP BLANK VALLEY VREF IB_RAMP BEN BENB VIN 0 aw_ramp
xpwm  VC RAMP PWM IB_PWM BEN BENB VIN 0 aw_pwm
xpre  PWM BLANK FB N1 SS VREF VP BGOODI BGOOD IB_PRE BEN BENB SWEN SWENB VIN 0 {ports.replace("Y ", "YN ")} aw_pre_probe
cbg   BGOOD 0 20f

* ---- integrator's DC point, FB inputs
lfb   VC ydc 1e12
vsh   ydc YN dc {shift:.4f}
{fbi}

* ---- probe
vinj  {x} {y} dc 0 ac 1
iinj  0 {x} dc 0 ac 0
.control
op
print v(SS) v(FB) v(N1) v(VP) v(VC) v(YN)
ac dec 40 10 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
set wr_singlescale
wrdata pre_loop_{loop}_{tag}.dat ac1.v({y}) ac1.v({x}) ac2.i(vinj)
.endc
.end
"""


def loop_gain(name):
    """Return ratio from the double injection, as in ss_loop.py."""
    d = np.loadtxt(os.path.join(run, f"pre_loop_{name}.dat"))
    if d.ndim != 2 or d.shape[1] != 7:
        sys.exit(f"pre_loop_{name}.dat: {d.shape} is not frequency and three complex columns")
    f = d[:, 0]
    vy = d[:, 1] + 1j * d[:, 2]
    vx = d[:, 3] + 1j * d[:, 4]
    ip = d[:, 5] + 1j * d[:, 6]
    tv = -vy / vx
    ti = ip / (1 - ip)
    return f, (tv * ti - 1) / (tv + ti + 2)


def margins(name, f, t):
    """Peak gain, crossover, phase margin and gain margin of an amplifier's loop gain. The
    peak stands for the DC gain: the servo's rises from DC as its capacitor's feedback does."""
    mag = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    top = np.argmax(mag)
    wave.emit(f"{name}_peak_gain_db", mag[top], "{:.2f}")
    if mag[top] < 0:
        print(f"{name}: loop gain below 0 dB at every frequency, no crossover")
        return
    if abs(ph[top]) > 90:
        sys.exit(f"{name}: phase {ph[top]:.1f} deg at {f[top]:.3g} Hz: positive feedback or a wrong cut")
    down = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if len(down) != 1:
        sys.exit(f"{name}: {len(down)} unity-gain crossings")
    k = down[0]
    a = mag[k] / (mag[k] - mag[k + 1])
    fc = f[k] * (f[k + 1] / f[k]) ** a
    phc = ph[k] + a * (ph[k + 1] - ph[k])
    wave.emit(f"{name}_fc_khz", fc / 1e3, "{:.2f}")
    wave.emit(f"{name}_pm_deg", 180 + phc, "{:.2f}")
    below = np.nonzero(ph <= -180)[0]
    if len(below):
        wave.emit(f"{name}_gm_db", -mag[below[0]], "{:.2f}")
    else:
        print(f"{name}: phase above -180 deg up to {f[-1]:.3g} Hz, no gain margin point")


def coupling(name, f, t):
    """The loop through FB must stay under 0 dB at every frequency: its margin is the gap."""
    mag = 20 * np.log10(np.abs(t))
    top = np.argmax(mag)
    wave.emit(f"{name}_peak_gain_db", mag[top], "{:.2f}")
    wave.emit(f"{name}_peak_khz", f[top] / 1e3, "{:.3g}")
    wave.emit(f"{name}_peak_phase_deg", np.degrees(np.angle(t[top])), "{:.1f}")
    if mag[top] >= 0:
        failed.append(f"{name}: the loop through FB reaches {mag[top]:.1f} dB")


slope = ramp_slope()
wave.emit("ramp_slope_v_us", slope, "{:.3f}")
failed = []
for vout in VOUTS:
    tag = f"{vout:.1f}".replace(".", "v")
    for loop in LOOPS:
        out = wave.run_ngspice(f"pre_loop_{loop}_{tag}", deck(loop, vout, tag, slope))
        op = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", out, re.M | re.I))
        if len(op) != 6:
            sys.exit(f"{loop} at VOUT {vout} V: the operating point was not printed")
        op = {k.lower(): float(v) for k, v in op.items()}
        if loop == "fb":
            wave.emit(f"op_{tag}_ss_v", op["ss"])
            wave.emit(f"op_{tag}_n1_fb_mv", 1e3 * (op["n1"] - op["fb"]), "{:.2f}")
            wave.emit(f"op_{tag}_vc_v", op["vc"])
            wave.emit(f"op_{tag}_vp_v", op["vp"])
            error = op["vc"] - vc_target(vout, slope)
            wave.emit(f"op_{tag}_vc_error_mv", 1e3 * error, "{:.1f}")
            if abs(error) > 0.02:
                failed.append(f"VOUT {vout} V: VC {1e3 * error:.0f} mV from where the duty gives"
                              f" VOUT, VP at {op['vp']:.3f} V")
        f, t = loop_gain(f"{loop}_{tag}")
        if loop == "fb":
            coupling(f"{loop}_{tag}", f, t)
        else:
            margins(f"{loop}_{tag}", f, t)

# ---- VC not held, or the loop through FB over 0 dB
if failed:
    sys.exit("; ".join(failed))
