# ------------------------------------------------------------------------------------------
# test_measure.py: known answers for aw_wave and the post scripts
# ------------------------------------------------------------------------------------------
"""Each post script runs as signoff runs it (python3 benches/X_post.py, SIGNOFF_DIR set) on
a waveform from tests/cases/waves.py whose figures are known in closed form; tolerances are
far inside a factor of 2, a swapped edge or a flipped sign. Missing, short and garbled
wrdata files must make the script fail."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import aw_wave  # noqa: E402
import waves    # noqa: E402


def post(script, folder, env=None):
    """Run a post script in `folder`; return (exit code, figures, output)."""
    e = dict(os.environ, SIGNOFF_DIR=str(folder))
    e.update(env or {})
    p = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=e,
                       capture_output=True, text=True, timeout=300)
    figs = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", p.stdout, re.M)}
    return p.returncode, figs, p.stdout + p.stderr


def figures(script, folder, env=None):
    rc, figs, out = post(script, folder, env)
    assert rc == 0, out
    return figs


# ---- aw_wave ---------------------------------------------------------------------------
def test_read_by_name(tmp_path, monkeypatch):
    t = waves.grid(1e-6)
    waves.write(tmp_path / "a.dat", t, {"v(VOUT)": 2 * t, "i(vil)": -t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    w = aw_wave.read("a.dat")
    assert set(w) == {"time", "v(vout)", "i(vil)"}
    assert np.allclose(w["v(vout)"], 2 * t) and np.allclose(w["i(vil)"], -t)


@pytest.mark.parametrize("text", [
    None,                                                    # missing
    "time v(vout)\n0 1\n1e-9 1\n",                           # short: 2 rows
    "time v(vout)\n" + "".join(f"{i}e-9 1.8 0.3\n" for i in range(20)),   # a column too many
    "time v(vout)\n" + "".join(f"{i}e-9 1.8\n" for i in range(12)) + "3e-9 1.8\n",  # time back
    "time v(vout)\n" + "".join(f"{i}e-9 1.8\n" for i in range(12)) + "13e-9 nan?x\n",  # garbled
    "",                                                      # empty
])
def test_read_refuses_bad_files(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "a.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, ValueError, OSError)):
        aw_wave.read("a.dat")


def test_mean_over():
    t = waves.grid(10e-6)
    y = 1.8 + 0.1 * np.sin(2 * np.pi * 1e6 * t) + 1e3 * t     # 1 mV/us ramp
    # whole periods: the sine averages out, the line gives its midpoint
    assert aw_wave.mean_over(t, y, 2e-6, 6e-6) == pytest.approx(1.8 + 4e-3, abs=2e-6)
    with pytest.raises(SystemExit):
        aw_wave.mean_over(t, y, 5e-6, 12e-6)                  # past the end


def test_settle_time():
    t = waves.grid(20e-6)
    y = 1.0 - np.exp(-t / 2e-6)
    # within 2 % of 1.0 from t = 2 ln 50 us
    assert aw_wave.settle_time(t, y, 0.0, 1.0, 0.02) == pytest.approx(2e-6 * np.log(50), abs=1e-8)
    # measured from a later start
    assert aw_wave.settle_time(t, y, 1e-6, 1.0, 0.02) == pytest.approx(2e-6 * np.log(50) - 1e-6, abs=1e-8)
    assert aw_wave.settle_time(t, np.ones_like(t), 0.0, 1.0, 0.02) == 0.0
    with pytest.raises(SystemExit):
        aw_wave.settle_time(t, y, 0.0, 2.0, 0.02)             # never within the band


def test_first_rise():
    t = waves.grid(10e-6)
    y = np.where((t > 2e-6) & (t < 3e-6), 1.0, 0.0) + np.where(t > 6e-6, 1.0, 0.0)
    assert aw_wave.first_rise(t, y, 0.5, 0.0) == pytest.approx(2e-6, abs=1e-8)
    assert aw_wave.first_rise(t, y, 0.5, 4e-6) == pytest.approx(6e-6, abs=1e-8)
    assert aw_wave.first_rise(t, y, 1.5, 0.0) is None


def test_emit_refuses_nan(capsys):
    aw_wave.emit("x_v", 1.23456)
    assert capsys.readouterr().out == "x_v = 1.2346\n"
    with pytest.raises(SystemExit):
        aw_wave.emit("x_v", float("nan"))


# ---- step_post -------------------------------------------------------------------------
def test_step_known(tmp_path):
    t, cols = waves.step_wave()
    waves.write(tmp_path / "step.dat", t, cols)
    f = figures("step_post.py", tmp_path)
    assert f["undershoot_mv"] == pytest.approx(50.0, abs=0.05)
    assert f["recovery_us"] == pytest.approx(waves.step_answer() * 1e6, abs=0.01)
    assert f["vout_before_v"] == pytest.approx(1.8, abs=1e-4)


@pytest.mark.parametrize("zeta", [0.4, 0.6])
def test_step_ringing_damping(tmp_path, zeta):
    t, cols = waves.ring_wave(zeta=zeta, f_ring=50e3)
    waves.write(tmp_path / "step.dat", t, cols)
    f = figures("step_post.py", tmp_path)
    assert f["damping"] == pytest.approx(zeta, abs=0.02)
    assert f["ring_ratio"] == pytest.approx(np.exp(-zeta * np.pi / np.sqrt(1 - zeta ** 2)), rel=0.05)
    assert f["ring_khz"] == pytest.approx(50.0, rel=0.05)


def test_step_growing_second_lobe_gives_no_damping(tmp_path):
    # a second lobe larger than the first: the ratio is printed, no damping
    t, cols = waves.ring_wave(zeta=0.4, f_ring=50e3)
    v = cols["v(vout)"]
    first = (t > 40e-6) & (t < 50e-6)
    v[first] = 1.79 + (v[first] - 1.79) * 0.2
    waves.write(tmp_path / "step.dat", t, cols)
    f = figures("step_post.py", tmp_path)
    assert f["ring_ratio"] > 1 and "damping" not in f


def test_step_no_ringing(tmp_path):
    # the plain exponential recovery never crosses its final value: no second lobe
    t, cols = waves.step_wave()
    waves.write(tmp_path / "step.dat", t, cols)
    f = figures("step_post.py", tmp_path)
    assert f["ring_ratio"] == 0.0 and "damping" not in f


@pytest.mark.parametrize("first, second", [(0.08, 0.03), (0.03, 0.08)])
def test_step_deepest_dip_in_either_order(tmp_path, first, second):
    # a first dip, then a separate second one after recovery: the deeper counts, and the
    # recovery runs to the last entry into the band
    t, cols = waves.step_wave(dip=first, second_dip=(70e-6, second + 0.01))
    waves.write(tmp_path / "step.dat", t, cols)
    f = figures("step_post.py", tmp_path)
    deepest = max(first, second + 0.01 + 0.01)               # the second sits on 1.79 V
    assert f["undershoot_mv"] == pytest.approx(deepest * 1e3, abs=0.2)
    band = 0.02 * 1.79
    if second + 0.01 > band:
        assert f["recovery_us"] > 30.0                        # it left the band at 70 us


def test_step_fails_on_missing_and_garbled(tmp_path):
    rc, _, _ = post("step_post.py", tmp_path)
    assert rc != 0
    (tmp_path / "step.dat").write_text("time v(vout)\n0 1.8\n1e-6 x\n")
    rc, _, _ = post("step_post.py", tmp_path)
    assert rc != 0


def test_step_fails_on_short_run(tmp_path):
    t, cols = waves.step_wave()
    keep = t < 60e-6                                         # the run stopped at 60 us
    waves.write(tmp_path / "step.dat", t[keep], {k: v[keep] for k, v in cols.items()})
    rc, _, _ = post("step_post.py", tmp_path)
    assert rc != 0


# ---- loop_post -------------------------------------------------------------------------
def test_loop_crossover_and_margin(tmp_path):
    t, cols = waves.loop_wave(fc=80e3)
    waves.write(tmp_path / "loop.dat", t, cols)
    f = figures("loop_post.py", tmp_path)
    assert f["fc_khz"] == pytest.approx(80.0, rel=2e-3)       # read between 70 and 90 kHz
    assert f["pm_deg"] == pytest.approx(60.0, abs=0.2)


def test_loop_margin_sign_and_gain_margin(tmp_path):
    # phase falling through -180 at 300 kHz: PM at 80 kHz and GM between 290 and 410 kHz
    ph = lambda f: -90.0 - 90.0 * f / 300e3
    t, cols = waves.loop_wave(fc=80e3, phase_deg=ph)
    waves.write(tmp_path / "loop.dat", t, cols)
    f = figures("loop_post.py", tmp_path)
    assert f["pm_deg"] == pytest.approx(180 + ph(80e3), abs=0.5)
    assert f["gm_db"] == pytest.approx(20 * np.log10(300e3 / 80e3), abs=0.3)


def test_loop_branch_taken_at_crossover(tmp_path):
    # the lowest tone's phase read 123 deg off (+3 deg), as at ss_hot, 5.0 V: the margin
    # is read on the branch of the tones around crossover, not the lowest tone's
    ph = lambda f: np.where(f < 20e3, 3.0, -120.0)
    t, cols = waves.loop_wave(fc=80e3, phase_deg=ph)
    waves.write(tmp_path / "loop.dat", t, cols)
    f = figures("loop_post.py", tmp_path)
    assert f["pm_deg"] == pytest.approx(60.0, abs=0.2)
    assert f["t_deg_10k"] == pytest.approx(3.0, abs=0.5)
    assert "gm_db" not in f


def test_loop_low_tone_below_minus_180_is_no_gain_margin(tmp_path):
    # the 10 kHz tone read at -265 deg (tt, 5.0 V): no gain margin below crossover
    ph = lambda f: np.where(f < 20e3, -265.0, -120.0)
    t, cols = waves.loop_wave(fc=80e3, phase_deg=ph)
    waves.write(tmp_path / "loop.dat", t, cols)
    f = figures("loop_post.py", tmp_path)
    assert f["pm_deg"] == pytest.approx(60.0, abs=0.2)
    assert "gm_db" not in f and f["gm_bound_db"] > 10


def test_loop_lowest_tone_below_0_db_is_not_the_crossover(tmp_path):
    # the 10 kHz tone read -3.2 dB at ss_cold, 2.7 V: the crossover is still read at 80 kHz
    t, cols = waves.loop_wave(fc=80e3)
    # the 10 kHz share of VOUTF swapped for one at |T| = 0.5
    _, low = waves.loop_wave(fc=80e3, tones=waves.LOOP_TONES[:1])
    _, low_weak = waves.loop_wave(fc=5e3, tones=waves.LOOP_TONES[:1])
    cols["v(voutf)"] = cols["v(voutf)"] - low["v(voutf)"] + low_weak["v(voutf)"]
    waves.write(tmp_path / "loop.dat", t, cols)
    f = figures("loop_post.py", tmp_path)
    assert f["t_db_10k"] < 0
    assert f["fc_khz"] == pytest.approx(80.0, rel=2e-3)
    assert f["pm_deg"] == pytest.approx(60.0, abs=0.2)


def test_loop_crossover_between_other_tones(tmp_path):
    t, cols = waves.loop_wave(fc=160e3, phase_deg=lambda f: -135.0 + 0 * f)
    waves.write(tmp_path / "loop.dat", t, cols)
    f = figures("loop_post.py", tmp_path)
    assert f["fc_khz"] == pytest.approx(160.0, rel=2e-3)      # between 150 and 170 kHz
    assert f["pm_deg"] == pytest.approx(45.0, abs=0.2)


def test_loop_swapped_columns_fail(tmp_path):
    # VOUT and VOUTF swapped: |T| rises with f, so there is no single crossing of 0 dB
    t, cols = waves.loop_wave(fc=70e3, swap=True)
    waves.write(tmp_path / "loop.dat", t, cols)
    rc, figs, _ = post("loop_post.py", tmp_path)
    assert rc != 0 and "pm_deg" not in figs


def test_loop_fails_on_short_window(tmp_path):
    t, cols = waves.loop_wave(t_end=120e-6)
    waves.write(tmp_path / "loop.dat", t, cols)
    rc, _, _ = post("loop_post.py", tmp_path)
    assert rc != 0


# ---- wake_post -------------------------------------------------------------------------
def test_wake_settle_and_events(tmp_path):
    t, cols = waves.wake_wave()
    waves.write(tmp_path / "wake.dat", t, cols)
    f = figures("wake_post.py", tmp_path)
    settle = waves.wake_settle() * 1e6
    assert f["vout_final_v"] == pytest.approx(1.8, abs=2e-4)
    assert f["settle_us"] == pytest.approx(settle, abs=0.02)
    assert f["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["ben_us"] == pytest.approx(2.0, abs=0.01)
    assert f["swen_us"] == pytest.approx(7.0, abs=0.01)
    assert f["ss_vref_us"] == pytest.approx(87.0, abs=0.01)   # 0.6 V / 7.5 mV/us after SWEN
    assert f["ssdone_us"] == pytest.approx(98.0, abs=0.01)
    assert f["pg_us"] == pytest.approx(123.0, abs=0.01)
    assert f["pg_after_settle_us"] == pytest.approx(123.0 - settle, abs=0.03)
    assert f["blank_ns"] == pytest.approx(100.0, abs=1.0)
    assert f["duty_max_pct"] == pytest.approx(50.0, abs=0.1)
    # handover: FB at VREF - 12 mV, so VOUT at 1.764 V, on the tail
    t_hit = 92e-6 + 10e-6 * np.log(0.1 / 0.036)
    assert f["handover_mv"] == pytest.approx((t_hit - 9e-6) * 7.5e3 * 1e3 - 600, abs=2.5)


def test_wake_overshoot(tmp_path):
    t, cols = waves.wake_wave(peak=1.85)
    waves.write(tmp_path / "wake.dat", t, cols)
    f = figures("wake_post.py", tmp_path)
    assert f["overshoot_pct"] == pytest.approx(0.05 / 1.8 * 100, abs=0.02)
    assert f["settle_us"] == pytest.approx(waves.wake_settle(peak=1.85) * 1e6, abs=0.02)


def test_wake_pg_before_settle_is_negative(tmp_path):
    t, cols = waves.wake_wave(t_pg=95e-6)
    waves.write(tmp_path / "wake.dat", t, cols)
    f = figures("wake_post.py", tmp_path)
    assert f["pg_after_settle_us"] == pytest.approx(93.0 - waves.wake_settle() * 1e6, abs=0.03)
    assert f["pg_after_settle_us"] < 0
    assert f["pg_vout_dev_pct"] > 2.0


def test_wake_final_value_from_the_tail_with_ripple(tmp_path):
    # a slow tail (tau 20 us) still 2.5 mV short at the end, under a 20 mV triangle ripple:
    # the fitted final value is the asymptote, not the last 10 us' mean
    t, cols = waves.wake_wave(peak=1.75, tau=20e-6, ripple=0.02, fb_final=1.8)
    waves.write(tmp_path / "wake.dat", t, cols)
    f = figures("wake_post.py", tmp_path)
    assert f["vout_final_v"] == pytest.approx(1.8, abs=5e-4)
    assert f["tail_tau_us"] == pytest.approx(20.0, rel=0.1)
    assert f["vout_end_v"] < 1.8 - 1e-3


@pytest.mark.parametrize("fb_final, expected", [(1.8, 1.8015), (1.812, 1.8105)])
def test_wake_final_value_held_near_fb(tmp_path, fb_final, expected):
    # the tail runs to 1.806 V but FB says 1.8 (or 1.812) V: the final value stops 1.5 mV
    # from three times FB, on the side of the tail's own asymptote
    t, cols = waves.wake_wave(final=1.806, tau=10e-6, fb_final=fb_final)
    waves.write(tmp_path / "wake.dat", t, cols)
    f = figures("wake_post.py", tmp_path)
    assert f["fb_final_v"] == pytest.approx(fb_final, abs=1e-5)
    assert f["vout_final_v"] == pytest.approx(expected, abs=5e-5)


def test_wake_tail_tau_and_1mv(tmp_path):
    # tau 10 us from 92 us, 100 mV under: 1 mV at 92 + 10 ln(100) = 138.05 us, from RUN 136.05
    t, cols = waves.wake_wave(fb_final=1.8)
    waves.write(tmp_path / "wake.dat", t, cols)
    f = figures("wake_post.py", tmp_path)
    assert f["tail_tau_us"] == pytest.approx(10.0, rel=0.03)
    assert f["settle_1mv_us"] == pytest.approx(92.0 + 10.0 * np.log(100.0) - 2.0, abs=0.1)


@pytest.mark.parametrize("order", [(0.7e-6, 0.6e-6), (0.6e-6, 0.7e-6)])
def test_wake_longest_duty_in_either_order(tmp_path, order):
    t, cols = waves.wake_wave(dp_widths={10: order[0], 50: order[1]})
    waves.write(tmp_path / "wake.dat", t, cols)
    f = figures("wake_post.py", tmp_path)
    assert f["duty_max_pct"] == pytest.approx(70.0, abs=0.1)
    assert f["duty_headroom_pct"] == pytest.approx(100 - 10 - 70, abs=0.2)


def test_wake_fails_on_missing_and_short(tmp_path):
    rc, _, _ = post("wake_post.py", tmp_path)
    assert rc != 0
    t, cols = waves.wake_wave()
    keep = t < 120e-6
    waves.write(tmp_path / "wake.dat", t[keep], {k: v[keep] for k, v in cols.items()})
    rc, _, _ = post("wake_post.py", tmp_path)
    assert rc != 0


# ---- line_post -------------------------------------------------------------------------
@pytest.mark.parametrize("ripple", [0.0, 0.02])
def test_line_ramp_figures(tmp_path, ripple):
    t, cols = waves.line_wave(ripple=ripple)
    waves.write(tmp_path / "line.dat", t, cols)
    f = figures("line_post.py", tmp_path)
    assert f["ramp_peak_mv"] == pytest.approx(40.0, abs=0.05)
    assert f["ramp_peak_signed_mv"] == pytest.approx(40.0, abs=0.05)
    assert f["vout_final_v"] == pytest.approx(1.805, abs=5e-5)
    assert f["tail_tau_us"] == pytest.approx(8.0, rel=0.03)
    assert f["ramp_settle_us"] == pytest.approx(waves.line_settle(5e-3) * 1e6, abs=0.1)
    assert f["ramp_settle_1mv_us"] == pytest.approx(waves.line_settle(1e-3) * 1e6, abs=0.1)
    assert f["start_settle_1mv_us"] == pytest.approx(5.0 * np.log(10.0), abs=0.1)
    tail = 0.035 * 8.0 / 20.0 * (np.exp(-38.0 / 8.0) - np.exp(-58.0 / 8.0))
    assert f["delta_mv"] == pytest.approx((0.005 + tail) * 1e3, abs=0.01)


def test_line_downward_excursion(tmp_path):
    t, cols = waves.line_wave(excursion=-0.03, final_shift=-0.002, tau=16e-6)
    waves.write(tmp_path / "line.dat", t, cols)
    f = figures("line_post.py", tmp_path)
    assert f["ramp_peak_mv"] == pytest.approx(30.0, abs=0.05)
    assert f["ramp_peak_signed_mv"] == pytest.approx(-30.0, abs=0.05)
    assert f["tail_tau_us"] == pytest.approx(16.0, rel=0.03)
    assert f["ramp_settle_us"] == pytest.approx(
        waves.line_settle(5e-3, excursion=-0.03, final_shift=-0.002, tau=16e-6) * 1e6, abs=0.1)


def test_line_unsettled_tail_prints_no_settle_time(tmp_path):
    # tau 60 us: still 7 mV out at 140 us, so no time to within 5 mV is given
    t, cols = waves.line_wave(tau=60e-6)
    waves.write(tmp_path / "line.dat", t, cols)
    f = figures("line_post.py", tmp_path)
    assert "ramp_settle_us" not in f and "ramp_settle_1mv_us" not in f


def test_line_fails_on_missing_garbled_and_short(tmp_path):
    rc, _, _ = post("line_post.py", tmp_path)
    assert rc != 0
    t, cols = waves.line_wave()
    del cols["v(xdut.fb)"]
    waves.write(tmp_path / "line.dat", t, cols)
    rc, _, _ = post("line_post.py", tmp_path)
    assert rc != 0
    t, cols = waves.line_wave()
    keep = t < 120e-6
    waves.write(tmp_path / "line.dat", t[keep], {k: v[keep] for k, v in cols.items()})
    rc, _, _ = post("line_post.py", tmp_path)
    assert rc != 0
    (tmp_path / "line.dat").write_text("time v(vout) v(xdut.fb)\n0 1.8 0.6\n1e-9 x 0.6\n")
    rc, _, _ = post("line_post.py", tmp_path)
    assert rc != 0


# ---- restart_post ----------------------------------------------------------------------
@pytest.mark.parametrize("sinks, dips", [
    (((12e-6, -0.05), (32e-6, -0.2)), ((10e-6, 0.004), (30e-6, 0.010))),
    (((12e-6, -0.2), (32e-6, -0.05)), ((10e-6, 0.010), (30e-6, 0.004))),
])
def test_restart_worst_in_either_order(tmp_path, sinks, dips):
    t, cols = waves.restart_wave(dips=dips, sinks=sinks)
    waves.write(tmp_path / "restart.dat", t, cols)
    f = figures("restart_post.py", tmp_path)
    assert f["il_min_a"] == pytest.approx(-0.2, abs=1e-3)
    assert f["dip_mv"] == pytest.approx(10.0, abs=0.05)
    assert f["ssdone_us"] == pytest.approx(18.0, abs=0.01)
    assert f["first_pulse_us"] == pytest.approx(23.0, abs=0.01)
    assert f["regulating_us"] == pytest.approx(35.0, abs=0.01)


def test_restart_rising_output_has_no_dip(tmp_path):
    t, cols = waves.restart_wave(dips=((10e-6, -0.02),))     # a bump up, never below the start
    waves.write(tmp_path / "restart.dat", t, cols)
    f = figures("restart_post.py", tmp_path)
    assert f["dip_mv"] == pytest.approx(0.0, abs=1e-3)


def test_restart_fails_on_missing_column(tmp_path):
    t, cols = waves.restart_wave()
    del cols["i(vil)"]
    waves.write(tmp_path / "restart.dat", t, cols)
    rc, _, _ = post("restart_post.py", tmp_path)
    assert rc != 0


# ---- runtoggle_post --------------------------------------------------------------------
def test_runtoggle_figures(tmp_path):
    # the deeper dip and sink before RUN's fall must not count
    t, cols = waves.runtoggle_wave()
    waves.write(tmp_path / "runtoggle.dat", t, cols)
    f = figures("runtoggle_post.py", tmp_path)
    assert f["vout_at_fall_v"] == pytest.approx(0.6, abs=1e-3)
    assert f["vout_at_rise_v"] == pytest.approx(0.6 - 0.02 * 20 / 53, abs=1e-4)
    assert f["il_min_a"] == pytest.approx(-0.1, abs=1e-3)
    assert f["drop_mv"] == pytest.approx(20.0, abs=0.05)
    assert f["vout_final_v"] == pytest.approx(1.8, abs=2e-4)
    assert f["settle_us"] == pytest.approx(waves.runtoggle_settle() * 1e6, abs=0.02)
    assert f["overshoot_pct"] == pytest.approx(0.0, abs=1e-3)
    assert f["first_pulse_us"] == pytest.approx(33.0, abs=0.01)


def test_runtoggle_rising_output_has_no_drop(tmp_path):
    t, cols = waves.runtoggle_wave(droop=-0.05, sinks=((90e-6, -0.3),))
    waves.write(tmp_path / "runtoggle.dat", t, cols)
    f = figures("runtoggle_post.py", tmp_path)
    assert f["drop_mv"] == pytest.approx(0.0, abs=1e-3)
    assert f["il_min_a"] == pytest.approx(-0.3, abs=1e-3)


def test_runtoggle_fails_on_missing_and_short(tmp_path):
    rc, _, _ = post("runtoggle_post.py", tmp_path)
    assert rc != 0
    t, cols = waves.runtoggle_wave()
    del cols["i(vil)"]
    waves.write(tmp_path / "runtoggle.dat", t, cols)
    rc, _, _ = post("runtoggle_post.py", tmp_path)
    assert rc != 0
    t, cols = waves.runtoggle_wave(t_end=150e-6)
    waves.write(tmp_path / "runtoggle.dat", t, cols)
    rc, _, _ = post("runtoggle_post.py", tmp_path)
    assert rc != 0


# ---- rewake_post -----------------------------------------------------------------------
def test_rewake_figures(tmp_path):
    # the sink before RUN must not count; VOUT 1.8 V less 20 us of droop at RUN
    t, cols = waves.rewake_wave()
    waves.write(tmp_path / "rewake.dat", t, cols)
    f = figures("rewake_post.py", tmp_path)
    v_run = 1.8 - 0.1 * 20 / 60
    assert f["vout_at_run_v"] == pytest.approx(v_run, abs=1e-4)
    assert f["drop_mv"] == pytest.approx((v_run - 1.7) * 1e3, abs=0.05)
    assert f["il_min_a"] == pytest.approx(-0.02, abs=1e-3)
    assert f["vout_final_v"] == pytest.approx(1.8, abs=2e-4)
    assert f["settle_us"] == pytest.approx(waves.rewake_settle() * 1e6, abs=0.02)
    assert f["overshoot_pct"] == pytest.approx(0.05 / 1.8 * 100, abs=0.01)
    assert f["first_pulse_us"] == pytest.approx(40.0, abs=0.02)
    assert f["ssdone_us"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("sinks", [((70e-6, -0.05), (150e-6, -0.08)),
                                   ((70e-6, -0.08), (150e-6, -0.05))])
def test_rewake_lowest_current_in_either_order(tmp_path, sinks):
    t, cols = waves.rewake_wave(sinks=sinks)
    waves.write(tmp_path / "rewake.dat", t, cols)
    assert figures("rewake_post.py", tmp_path)["il_min_a"] == pytest.approx(-0.08, abs=1e-3)


def test_rewake_final_value_held_near_fb(tmp_path):
    # FB says 1.812 V where VOUT ends at 1.8 V: the final value stops 1.5 mV from 3 FB
    t, cols = waves.rewake_wave(fb=0.604)
    waves.write(tmp_path / "rewake.dat", t, cols)
    f = figures("rewake_post.py", tmp_path)
    assert f["vout_final_v"] == pytest.approx(1.8105, abs=5e-5)
    assert f["overshoot_pct"] == pytest.approx((1.85 - 1.8105) / 1.8105 * 100, abs=0.01)


def test_rewake_fails_on_missing_and_short(tmp_path):
    rc, _, _ = post("rewake_post.py", tmp_path)
    assert rc != 0
    t, cols = waves.rewake_wave()
    del cols["v(xdut.xana.fb)"]
    waves.write(tmp_path / "rewake.dat", t, cols)
    rc, _, _ = post("rewake_post.py", tmp_path)
    assert rc != 0
    t, cols = waves.rewake_wave(t_end=150e-6)
    waves.write(tmp_path / "rewake.dat", t, cols)
    rc, _, _ = post("rewake_post.py", tmp_path)
    assert rc != 0

# ---- loop_split_post -------------------------------------------------------------------
def test_loop_split_ramp_slope_and_vc_ripple(tmp_path):
    # VOUT and VOUTF as in the loop case; VC 1.2 V with a 20 mV triangle at 1 MHz and tones
    # of 10 uV; RAMP a 0.7 to 1.9 V sawtooth over 0.9 us of each 1 us period
    t, cols = waves.loop_wave(fc=70e3, t_end=170e-6, tones=waves.SPLIT_TONES)
    ph = (t * 1e6) % 1.0
    vc = 1.2 + 0.02 * (np.abs(ph - 0.5) - 0.25) * 2
    for f in waves.SPLIT_TONES:
        vc = vc + 1e-5 * np.sin(2 * np.pi * f * t)
    ramp = np.where(ph < 0.9, 0.7 + 1.2 * ph / 0.9, 1.9 - 1.2 * (ph - 0.9) / 0.1)
    cols.update({"v(xdut.vc)": vc, "v(xdut.ramp)": ramp})
    waves.write(tmp_path / "loop_split.dat", t, cols)
    rc, f, out = post("loop_split_post.py", tmp_path, {"SIGNOFF_VDD": "3.6"})
    assert rc == 0, out
    assert f["ramp_slope_v_per_us"] == pytest.approx(1.2 / 0.9, rel=1e-3)
    assert f["vc_ripple_mv"] == pytest.approx(20.0, abs=0.3)
    # the loop gain line of the crossover's neighbours: |T| = 70/60 and 70/80
    assert re.search(r"tone_60k: T 1\.34 dB -120\.0 deg", out), out
    assert re.search(r"tone_80k: T -1\.16 dB -120\.0 deg", out), out


def test_loop_split_fails_without_vc(tmp_path):
    t, cols = waves.loop_wave(fc=70e3, t_end=170e-6, tones=waves.SPLIT_TONES)
    waves.write(tmp_path / "loop_split.dat", t, cols)
    rc, _, _ = post("loop_split_post.py", tmp_path, {"SIGNOFF_VDD": "3.6"})
    assert rc != 0


# ---- model/aw_measure (the model bench's figures) ----------------------------------------
def test_model_measure_wake_and_step():
    sys.path.insert(0, str(ROOT / "model"))
    import aw_measure
    t, cols = waves.wake_wave(peak=1.85)
    t_done = aw_measure.first_rise(t, cols["v(xdut.xana.ssdone)"], 1.8, waves.WAKE_RUN)
    r = aw_measure.wake(t, cols["v(vout)"], cols["v(xdut.xana.fb)"], t_done, waves.WAKE_RUN,
                        waves.WAKE_END)
    assert r["settle_us"] == pytest.approx(waves.wake_settle(peak=1.85) * 1e6, abs=0.02)
    assert r["overshoot_pct"] == pytest.approx(0.05 / 1.8 * 100, abs=0.02)
    t, cols = waves.step_wave()
    s = aw_measure.step(t, cols["v(vout)"], waves.STEP_T, waves.STEP_END)
    assert s["undershoot_mv"] == pytest.approx(50.0, abs=0.05)
    assert s["recovery_us"] == pytest.approx(waves.step_answer() * 1e6, abs=0.01)


# ---- eff_post (power out over power in, filter energy kept) -------------------------------
def test_eff_known(tmp_path):
    t, cols = waves.eff_wave()
    waves.write(tmp_path / "eff.dat", t, cols)
    f = figures("eff_post.py", tmp_path)
    assert f["eff_pct"] == pytest.approx(waves.eff_answer(), abs=0.01)
    assert f["p_vin_mw"] == pytest.approx(3.6 * 52.5, rel=1e-3)
    assert f["p_vddd_uw"] == pytest.approx(90.0, rel=1e-3)
    assert f["p_out_mw"] == pytest.approx(180.0, rel=1e-4)
    assert f["stored_nj"] == pytest.approx(0.5 * 4.7e-6 * (0.12 ** 2 - 0.1 ** 2) * 1e9, rel=1e-3)


def test_eff_counts_vddd_and_the_stored_energy_with_their_signs(tmp_path):
    # more VDDD power lowers the figure; an inductor that gives energy back raises it
    t, cols = waves.eff_wave(i_vddd=2e-3, il=(0.12, 0.10))
    waves.write(tmp_path / "eff.dat", t, cols)
    f = figures("eff_post.py", tmp_path)
    assert f["eff_pct"] == pytest.approx(waves.eff_answer(i_vddd=2e-3, il=(0.12, 0.10)), abs=0.01)
    assert f["eff_pct"] < waves.eff_answer(i_vddd=0.0, il=(0.12, 0.10))
    assert f["stored_nj"] < 0


def test_eff_fails_on_missing_column_and_short_run(tmp_path):
    t, cols = waves.eff_wave()
    del cols["i(vddd)"]
    waves.write(tmp_path / "eff.dat", t, cols)
    assert post("eff_post.py", tmp_path)[0] != 0
    t, cols = waves.eff_wave()
    keep = t < 50e-6
    waves.write(tmp_path / "eff.dat", t[keep], {k: v[keep] for k, v in cols.items()})
    assert post("eff_post.py", tmp_path)[0] != 0


def test_model_measure_efficiency():
    sys.path.insert(0, str(ROOT / "model"))
    import aw_measure
    t = np.linspace(0.0, 60e-6, 6001)
    # cumulative energies: 189 mW from VIN, 90 uW from VDDD, 180 mW out, 10.34 nJ stored
    e_store = np.clip((t - 40e-6) / 20e-6, 0.0, 1.0) * 10.34e-9
    r = aw_measure.efficiency(t, 0.189 * t, 90e-6 * t, 0.180 * t, e_store, 40e-6, 20)
    p_in = 0.189 + 90e-6 - 10.34e-9 / 20e-6
    assert r["eff_pct"] == pytest.approx(0.180 / p_in * 100, abs=1e-6)
    assert r["p_in_mw"] == pytest.approx(p_in * 1e3, rel=1e-9)
    with pytest.raises(ValueError):
        aw_measure.efficiency(t, 0.189 * t, 90e-6 * t, 0.180 * t, e_store, 50e-6, 20)
    with pytest.raises(ValueError):
        aw_measure.efficiency(t, -0.189 * t, 0 * t, 0.180 * t, 0 * t, 40e-6, 20)


# ---- model/aw_measure.power_stage (the model bench's drv.sp) -----------------------------
def stage(**kw):
    sys.path.insert(0, str(ROOT / "model"))
    import aw_measure
    t, cols = waves.stage_wave(**kw)
    cols["time"] = t
    return aw_measure, aw_measure.power_stage(cols, waves.STAGE_I0, waves.STAGE_VIN, 1e-6, 2e-6)


def test_power_stage_known():
    _, r = stage()
    e = waves.STAGE
    half = lambda a: e[a] + 1e-9 * (waves.STAGE_VIN / 2 + waves.STAGE_DIODE) / (
        waves.STAGE_VIN - waves.STAGE_I0 * waves.STAGE_RP + waves.STAGE_DIODE)
    swr = half("mp_on")
    swf = e["mp_off"] + 1e-9 - (half("mp_on") - e["mp_on"])
    da = e["mn_off"] + 1e-9 * (0.3 - 0.02) / (0.8 - 0.02)
    db = e["mn_on"] + 1e-9 * (0.8 - 0.3) / (0.8 - 0.02)
    assert r["d_pon_ns"] == pytest.approx((swr - e["blank_fall"]) * 1e9, abs=1e-3)
    assert r["dead_a_ns"] == pytest.approx((swr - da) * 1e9, abs=1e-3)
    assert r["d_poff_ns"] == pytest.approx((swf - e["pwm_fall"]) * 1e9, abs=1e-3)
    assert r["dead_b_ns"] == pytest.approx((db - swf) * 1e9, abs=1e-3)
    assert r["t_p_ns"] == pytest.approx((swf - swr) * 1e9, abs=1e-3)
    assert r["r_p"] == pytest.approx(waves.STAGE_RP, rel=1e-6)
    assert r["r_n"] == pytest.approx(waves.STAGE_RN, rel=1e-6)
    assert r["v_d"] == pytest.approx(waves.STAGE_DIODE, rel=1e-6)
    assert r["q_g"] == pytest.approx(0.25e-3 * 1e-6, rel=1e-6)
    assert r["e_cycle"] == pytest.approx(5e-3 * 1e-6, rel=1e-6)
    assert r["mn_on"]


def test_power_stage_mn_never_on_reads_the_diode_over_the_period():
    _, r = stage(mn_works=False)
    e = waves.STAGE
    assert not r["mn_on"]
    assert r["r_n"] == pytest.approx(waves.STAGE_DIODE / waves.STAGE_I0, rel=1e-6)
    # the diode's edges are missing, so the dead times run to the period's ends
    assert r["dead_a_ns"] == pytest.approx(e["mp_on"] * 1e9, abs=1.0)
    assert r["dead_b_ns"] == pytest.approx((1e-6 - e["mp_off"]) * 1e9, abs=1.0)
    assert r["dead_a_ns"] + r["t_p_ns"] + r["dead_b_ns"] == pytest.approx(1000.0, abs=1e-6)
    assert r["r_p"] == pytest.approx(waves.STAGE_RP, rel=1e-6)


def test_power_stage_fails_without_mp_or_a_column_or_the_period():
    sys.path.insert(0, str(ROOT / "model"))
    import aw_measure
    with pytest.raises(ValueError, match="MP never"):
        stage(mp_works=False)
    t, cols = waves.stage_wave()
    cols["time"] = t
    for name in ("v(blank)", "p_net"):
        short = {k: v for k, v in cols.items() if k != name}
        with pytest.raises(ValueError):
            aw_measure.power_stage(short, 0.1, 3.6, 1e-6, 2e-6)
    keep = t < 1.5e-6
    with pytest.raises(ValueError):
        aw_measure.power_stage({k: v[keep] for k, v in cols.items()}, 0.1, 3.6, 1e-6, 2e-6)


# ---- benches/model/run.py: a deck that cannot run gives no figure -------------------------
def model_bench(folder, netlist_text, *args):
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text(".include nokit_models.spice\n")
    netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="3.6", SIGNOFF_VDDD="1.8")
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "run.py"), *args],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return p.returncode, p.stdout


@pytest.mark.parametrize("netlist, args", [
    ("* no cells\n", ()),                                  # no subcircuit
    (".subckt aw_drv a b\n.ends\n", ()),                   # models missing: drv.sp errors
    (".subckt aw_drv a b\n.ends\n", ("efficiency",)),
    (".subckt aw_drv a b\n.ends\n", ("wake",)),            # unknown part
])
def test_model_bench_fails_with_no_figure(tmp_path, netlist, args):
    rc, out = model_bench(tmp_path, netlist, *args)
    assert rc != 0
    assert "eff_pct" not in out and "wake_error_pct" not in out
