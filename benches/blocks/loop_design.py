#!/usr/bin/env python3
"""Aarwake loop design: type III network values and |T(f)|, phase, margins.

Computes the full small-signal loop gain of the voltage-mode buck, no asymptotes:
  T(s) = Fm * Gvd(s) * H(s) * exp(-s*Td)
  Fm   = 0.75 /V (ramp 1.2 V over 0.9 us of 1 us); the ramp is a fixed current into a MIM
         cap, so Fm goes x cap_factor (x1.115 at slow, x0.885 at fast).
  Gvd  = VIN * Zo / (Zo + s*L + Rs), Zo = Rload || (ESR + 1/(s*C)), Rs = DCR + switch.
  H    = -VC/VOUT from a two-node solution (FB, VC) of the real network with the EA as a
         transconductor gm, output resistance Ro, C_VC at VC and C_FB at FB.
  Td   = 60 ns (comparator, dead time, drivers).
Resistors scale with res_factor (+14 % slow, -15 % fast), MIM caps with cap_factor.
EA gm tracks the bench's fixed 10 uA over n*kT/q (weak inversion): gm scaled by 300/T.

Run:  python3 loop_design.py   (prints network values and the corner table)
The network values in spice/aw_comp.spice and the predictions quoted there were printed by
running this script.
"""
import numpy as np

# ---------------------------------------------------------------- plant (architecture.md, "Loop design")
L, DCR, RSW = 4.7e-6, 0.1, 0.35
COUT, ESR = 10e-6, 10e-3
TD = 60e-9
FM = 0.75
VOUT = 1.8
LOADS = (0.010, 0.200)

# ---------------------------------------------------------------- EA (aw_ea bench figures at tt)
GM_TT = 272e-6      # measured by ea_ac.sp at tt (doc/blocks.md)
RO = 50e6           # ea_ac.sp: 51 Mohm at tt
C_VC = 0.20e-12     # comparator input 0.15 pF + EA output 0.028 pF (ea_ac.sp) + margin
C_FB = 0.30e-12     # EA FB input gate capacitance

# ---------------------------------------------------------------- network, nominal (tt) values
RUNIT = 80e3                 # one res_high_po_0p35 unit, l = 79.4 um (80 k at tt); 80 k, not 60 k:
                             # the EA loop gain around the network goes with the impedance level (R2 lag)
R1 = 6 * RUNIT               # 480 k, VOUT to FB
RB = 3 * RUNIT               # 240 k, FB to GND (R1 = 2 Rb, same units)
F_Z = 20.0e3                 # both zeros near f0 = 23.2 kHz, a little below: PM at ff_hot 2.7 V
F_P = 1.6e6                  # both poles at the ESR zero
FC_5V = 97e3                 # asymptotic crossover at 5.0 V, tt: R2 rounds to six units (measured 97 kHz)
CUNIT = 1.818e-12            # one cap_mim_m3_1 w=30 l=30 at tt (the kit model, read once by hand)


def design(f_z=F_Z, f_p=F_P, fc5=FC_5V):
    # fc ~ Fm*VIN*R2*C3/(2*pi*L*C) above the zeros
    r2c3 = fc5 * 2 * np.pi * L * COUT / (FM * 5.0)
    # (R1+R3)*C3 = 1/(2 pi fz), R3*C3 = 1/(2 pi fp)  ->  R1*C3 = 1/(2 pi fz) - 1/(2 pi fp)
    c3 = (1 / (2 * np.pi * f_z) - 1 / (2 * np.pi * f_p)) / R1
    r3 = 1 / (2 * np.pi * f_p * c3)
    r2 = r2c3 / c3
    c1 = 1 / (2 * np.pi * f_z * r2)
    c2 = 1 / (2 * np.pi * f_p * r2)
    return dict(R1=R1, RB=RB, R2=r2, R3=r3, C1=c1, C2=c2, C3=c3)


def realise(n):
    """Round to the units drawn in aw_comp.spice (40 k res units, MIM sizes)."""
    m = dict(n)
    m["R2"] = round(n["R2"] / RUNIT) * RUNIT
    fz = 1 / (2 * np.pi * n["R2"] * n["C1"])
    fp = 1 / (2 * np.pi * n["R2"] * n["C2"])
    m["C1"] = round(1 / (2 * np.pi * fz * m["R2"]) / CUNIT) * CUNIT
    m["C2"] = 1 / (2 * np.pi * fp * m["R2"])
    m["C3"] = round(n["C3"] / CUNIT) * CUNIT
    m["R3"] = 1 / (2 * np.pi * fp * m["C3"])
    return m


def loop(f, net, vin, load, res=1.0, cap=1.0, gm=GM_TT, ro=RO, c_vc=C_VC, c_fb=C_FB, td=TD):
    s = 2j * np.pi * f
    r1, rb, r2, r3 = (net[k] * res for k in ("R1", "RB", "R2", "R3"))
    c1, c2, c3 = (net[k] * cap for k in ("C1", "C2", "C3"))
    y1 = 1 / r1 + 1 / (r3 + 1 / (s * c3))          # VOUT-FB
    yf = 1 / (r2 + 1 / (s * c1)) + s * c2          # FB-VC
    yb = 1 / rb + s * c_fb                         # FB-GND
    yo = 1 / ro + s * c_vc                         # VC-GND
    # FB: (VOUT-FB) y1 + (VC-FB) yf - FB yb = 0
    # VC: -gm FB - VC yo - (VC-FB) yf = 0  -> VC = FB (yf - gm)/(yo + yf)
    k = (yf - gm) / (yo + yf)
    fb = y1 / (y1 + yb + yf - yf * k)              # FB per VOUT
    h = -(k * fb)                                  # -VC/VOUT
    rl = VOUT / load
    zc = ESR + 1 / (s * COUT)
    zo = rl * zc / (rl + zc)
    gvd = vin * zo / (zo + s * L + DCR + RSW)
    return FM * cap * gvd * h * np.exp(-s * td)


def margins(f, t):
    mag = np.abs(t)
    ph = np.unwrap(np.angle(t))
    i = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(i) == 0:
        return np.nan, np.nan, np.nan
    i = i[-1]
    lf = np.log(f)
    x = (0 - np.log(mag[i])) / (np.log(mag[i + 1]) - np.log(mag[i]))
    fc = np.exp(lf[i] + x * (lf[i + 1] - lf[i]))
    phc = ph[i] + x * (ph[i + 1] - ph[i])
    pm = 180 + np.degrees(phc)
    # gain margin: first -180 crossing above fc
    j = np.where((np.degrees(ph[:-1]) > -180) & (np.degrees(ph[1:]) <= -180) & (f[:-1] > fc))[0]
    gmarg = -20 * np.log10(mag[j[0]]) if len(j) else np.inf
    return fc, pm, gmarg


CORNERS = (  # name, res, cap, T (K), VINs
    ("tt", 1.0, 1.0, 300.15, (2.7, 5.0)),
    ("ss_cold", 1.14, 1.115, 233.15, (2.7, 5.0)),
    ("ss_hot", 1.14, 1.115, 358.15, (2.7, 5.0)),
    ("ff_hot", 0.85, 0.885, 358.15, (2.7, 5.0)),
)


def table(net, verbose=True):
    f = np.logspace(3, 7.3, 6000)
    rows = []
    for name, res, cap, tk, vins in CORNERS:
        gm = GM_TT * 300.15 / tk
        for vin in vins:
            for load in LOADS:
                fc, pm, gmg = margins(f, loop(f, net, vin, load, res, cap, gm=gm))
                rows.append((name, vin, load, fc, pm, gmg))
    if verbose:
        print(f"{'corner':8s} {'VIN':>4s} {'load':>6s} {'fc kHz':>8s} {'PM deg':>7s} {'GM dB':>6s}")
        for r in rows:
            print(f"{r[0]:8s} {r[1]:4.1f} {r[2]*1e3:4.0f}mA {r[3]/1e3:8.1f} {r[4]:7.1f} {r[5]:6.1f}")
    return rows


def network_phase_check(net, fc, gm=GM_TT):
    """Phase and gain of the real EA + network against the ideal (gm -> inf) network at fc."""
    f = np.array([fc])
    real = loop(f, net, 5.0, 0.1, gm=gm, td=0) / loop(f, net, 5.0, 0.1, gm=1e3, ro=1e12, c_vc=0, td=0)
    return np.degrees(np.angle(real))[0], 20 * np.log10(np.abs(real))[0]


if __name__ == "__main__":
    net = realise(design())
    print("Type III network (tt values):")
    for k in ("R1", "RB", "R2", "R3"):
        print(f"  {k} = {net[k]/1e3:.2f} kohm")
    for k in ("C1", "C2", "C3"):
        print(f"  {k} = {net[k]*1e12:.3f} pF")
    print(f"  zeros: R2C1 {1/(2*np.pi*net['R2']*net['C1'])/1e3:.1f} kHz, "
          f"(R1+R3)C3 {1/(2*np.pi*(net['R1']+net['R3'])*net['C3'])/1e3:.1f} kHz; "
          f"poles: R3C3 {1/(2*np.pi*net['R3']*net['C3'])/1e6:.2f} MHz, "
          f"R2C2 {1/(2*np.pi*net['R2']*net['C2'])/1e6:.2f} MHz")
    print(f"EA: gm {GM_TT*1e6:.0f} uS, Ro {RO/1e6:.0f} Mohm, C_VC {C_VC*1e12:.2f} pF, "
          f"gm/(2 pi C_VC) {GM_TT/(2*np.pi*C_VC)/1e6:.0f} MHz")
    rows = table(net)
    worst = min(rows, key=lambda r: r[4])
    print(f"worst PM {worst[4]:.1f} deg at {worst[0]} {worst[1]} V {worst[2]*1e3:.0f} mA "
          f"(fc {worst[3]/1e3:.1f} kHz)")
    for fc in (55e3, 100e3, 200e3):
        ph, g = network_phase_check(net, fc)
        print(f"EA lag vs ideal network at {fc/1e3:.0f} kHz: {ph:.2f} deg, {g:.2f} dB")
