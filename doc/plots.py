"""Writes the datasheet's plots (doc/*.png) from the waveforms of a signoff run at tt.

Usage: python3 doc/plots.py [RUN_FOLDER]   (default build/signoff/aarwake/spec, the folder
that `make test` leaves; `signoff sim ... --out build/X` leaves build/X/spec). Each plot
names the bench and run it was drawn from. Generated files: doc/wake_tt.png,
doc/step_tt.png, doc/loop_tt.png."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import aw_wave  # noqa: E402

spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/aarwake/spec"
out = os.path.dirname(os.path.abspath(__file__))


def load(rel, name):
    os.environ["SIGNOFF_DIR"] = os.path.join(spec, rel)
    return aw_wave.read(name)


# wake-up at both loads
fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for load_a in ("0.01", "0.2"):
    w = load(f"wake/tt_iload_{load_a}", "wake.dat")
    ax.plot(w["time"] * 1e6, w["v(vout)"], label=f"VOUT, {float(load_a) * 1e3:.0f} mA")
ax.plot(w["time"] * 1e6, w["v(xdut.xana.ss)"], label="SS", lw=0.8)
ax.plot(w["time"] * 1e6, w["v(pg)"], label="PG", lw=0.8)
ax.axvline(2, color="gray", lw=0.5)
ax.set_xlabel("time (us); RUN rises at 2 us")
ax.set_ylabel("V")
ax.set_title("Wake-up at tt, 3.6 V, 27 C (bench wake)")
ax.legend(fontsize=8)
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(os.path.join(out, "wake_tt.png"))

# load step
w = load("step/tt", "step.dat")
fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
ax.plot(w["time"] * 1e6, w["v(vout)"] * 1e3)
ax.axvline(40, color="gray", lw=0.5)
ax.set_xlabel("time (us); 20 to 200 mA at 40 us")
ax.set_ylabel("VOUT (mV)")
ax.set_title("Load step at tt, 3.6 V (bench step)")
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(os.path.join(out, "step_tt.png"))

# loop gain from the injected tones, read from each run's post.log
fig, (am, ph) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
for vdd in ("2.7", "5.0"):
    rows = []
    with open(os.path.join(spec, f"loop/tt_vdd_{vdd}", "post.log")) as f:
        for line in f:
            if line.startswith("tone_"):
                k, rest = line.split(":")
                mag = float(rest.split("|T| =")[1].split("dB")[0])
                pha = float(rest.split("phase =")[1].split("deg")[0])
                rows.append((float(k[5:-1]) , mag, pha))
    r = np.array(rows)
    am.semilogx(r[:, 0], r[:, 1], "o-", label=f"VIN {vdd} V")
    ph.semilogx(r[:, 0], r[:, 2], "o-")
am.axhline(0, color="gray", lw=0.5)
ph.axhline(-180, color="gray", lw=0.5)
am.set_ylabel("|T| (dB)")
ph.set_ylabel("phase (deg)")
ph.set_xlabel("tone (kHz)")
am.set_title("Loop gain from tones in the switching transient, tt (bench loop)")
am.legend(fontsize=8)
for a in (am, ph):
    a.grid(alpha=0.3, which="both")
fig.tight_layout()
fig.savefig(os.path.join(out, "loop_tt.png"))
print("wrote doc/wake_tt.png, doc/step_tt.png, doc/loop_tt.png")
