import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_post(script, rundir, **env):
    environ = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environ.update(SIGNOFF_DIR=str(rundir), **env)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                          env=environ, capture_output=True, text=True, timeout=60)


def write_wrdata(path, x, *ys):
    cols = []
    for y in ys:
        cols += [x, y]
    np.savetxt(path, np.column_stack(cols), fmt="%.10e")


def startup_record(tramp=1e-6, tau=3e-6, final=1.2268, mode=(20e-6, 60e-6)):
    """A start-up record: vout, vdd and the mode line sm, high from mode[0] to mode[1]."""
    t = np.linspace(0, 200e-6, 20001)
    vdd = np.clip(t / tramp, 0, 1) * 1.8
    vout = np.where(t < tramp, 0.0, final * (1 - np.exp(-(t - tramp) / tau)))
    sm = np.where((t > mode[0]) & (t < mode[1]), vdd, 0.0)
    return t, vout, vdd, sm


def figure(stdout, name):
    lines = [l for l in stdout.splitlines() if l.startswith(f"{name} = ")]
    assert len(lines) == 1, stdout
    return float(lines[0].split("=")[1])


def test_startup_post(tmp_path):
    tau = 3e-6
    t, vout, vdd, sm = startup_record(tau=tau)
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd, sm)
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode == 0, res.stderr
    deficit = 1.2268 - vout[-1]
    expected = -tau * math.log((0.005 * vout[-1] + deficit) / 1.2268) * 1e6
    assert figure(res.stdout, "t_settle_us") == pytest.approx(expected, rel=1e-3)


def test_startup_post_tramp_from_deck(tmp_path):
    t, vout, vdd, sm = startup_record(tramp=5e-6)
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd, sm)
    (tmp_path / "run.sp").write_text(".param tramp=1e-6 code=16\n.param tramp=5e-06\n")
    res = run_post("startup_post.py", tmp_path)
    assert res.returncode == 0, res.stderr
    from_env = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="5e-6")
    assert figure(res.stdout, "t_settle_us") == figure(from_env.stdout, "t_settle_us")


def test_startup_post_missing_file(tmp_path):
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode != 0
    assert "t_settle_us" not in res.stdout
    assert "vout_peak_mv" not in res.stdout


def test_startup_post_garbled_file(tmp_path):
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "startup.txt")
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode != 0
    assert "t_settle_us" not in res.stdout


def test_startup_post_no_tramp(tmp_path):
    t, vout, vdd, sm = startup_record()
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd, sm)
    res = run_post("startup_post.py", tmp_path)
    assert res.returncode != 0


def test_startup_post_dead_circuit(tmp_path):
    # no settling time and no figure, but no error either: the run's vout_v must still reach
    # the function rows as a miss
    t, vout, vdd, sm = startup_record(final=5e-5)
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd, sm)
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode == 0
    assert "t_settle_us" not in res.stdout
    assert "vout_peak_mv" not in res.stdout
    assert "did not start" in res.stderr


def test_startup_post_overshoot(tmp_path):
    # tests/cases/startup_overshoot.txt: a 1 us ramp, Vout peaks at 1.2775 V at 6 us and ends
    # at 1.2275 V, 50 mV under its peak; it last leaves the 0.5% band at 10 us (1.24 V) and is
    # back in it at 12 us (1.23 V): linear crossing at 11.2725 us, 10.2725 us after the ramp.
    # The mode line sm (the third vector) is 0 V up to 1 us, 1.8 V from 2 to 20 us and 0 V from
    # 40 us: it passes half the supply at 1.5 us and at 30 us, when Vout is 1.2278 V (between
    # 1.2280 at 20 us and 1.2276 at 40 us), 0.3 mV over its final value
    shutil.copy(CASES / "startup_overshoot.txt", tmp_path / "startup.txt")
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "vout_peak_mv") == pytest.approx(50.0, abs=1e-6)
    assert figure(res.stdout, "t_settle_us") == pytest.approx(10.2725, rel=1e-4)
    assert figure(res.stdout, "mode_us") == pytest.approx(28.5, rel=1e-6)
    assert figure(res.stdout, "mode_end_us") == pytest.approx(30.0, rel=1e-6)
    assert figure(res.stdout, "mode_step_mv") == pytest.approx(0.3, rel=1e-6)


def test_startup_post_mode_step(tmp_path):
    # a record settled before the mode ends, with a 1.5 mV step when it ends at 60 us that the
    # loop takes back with 10 us: the step is the largest deviation after the mode's end
    t, vout, vdd, sm = startup_record(mode=(20e-6, 60e-6))
    vout = vout + np.where(t >= 60e-6, 1.5e-3 * np.exp(-(t - 60e-6) / 10e-6), 0.0)
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd, sm)
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "mode_step_mv") == pytest.approx(1.5, rel=2e-3)
    assert figure(res.stdout, "mode_end_us") == pytest.approx(60.0, abs=0.01)


def test_startup_post_mode_not_ended(tmp_path):
    t, vout, vdd, sm = startup_record(mode=(20e-6, 1.0))
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd, sm)
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode != 0
    assert "mode_step_mv" not in res.stdout
    assert "has not ended" in res.stdout + res.stderr


def test_startup_post_mode_never_on(tmp_path):
    t, vout, vdd, sm = startup_record(mode=(1.0, 2.0))
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd, sm)
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode != 0
    assert "mode_step_mv" not in res.stdout


def test_startup_post_two_vectors_refused(tmp_path):
    # the record of the start-up before the settling mode (vout and vdd in pairs, four columns)
    # has the columns of three vectors in a single scale: it must be refused, not misread
    t, vout, vdd, _ = startup_record()
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd)
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode != 0
    assert "t_settle_us" not in res.stdout


def test_startup_post_no_overshoot(tmp_path):
    # tests/cases/startup_no_overshoot.txt: Vout rises to 1.2275 V without passing it
    shutil.copy(CASES / "startup_no_overshoot.txt", tmp_path / "startup.txt")
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "vout_peak_mv") == 0.0


def test_startup_post_overshoot_during_ramp(tmp_path):
    # a slow ramp (1 ms) whose Vout passes its final value while the supply still ramps: the
    # peak counts from the whole record, not only after the ramp
    t = np.linspace(0, 1.15e-3, 2301)
    vdd = np.clip(t / 1e-3, 0, 1) * 1.8
    bump = 0.03 * np.exp(-((t - 0.7e-3) / 30e-6) ** 2)
    vout = np.minimum(np.clip(t / 1e-3, 0, 1) * 1.8, 1.2275) + bump
    sm = np.where((t > 0.6e-3) & (t < 0.65e-3), vdd, 0.0)
    write_wrdata(tmp_path / "startup.txt", t, vout, vdd, sm)
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-03")
    assert res.returncode == 0, res.stderr
    assert figure(res.stdout, "vout_peak_mv") == pytest.approx(30.0, rel=1e-3)


def test_startup_post_overshoot_garbled_file(tmp_path):
    # tests/cases/startup_garbled.txt: the overshoot case with one row cut short
    shutil.copy(CASES / "startup_garbled.txt", tmp_path / "startup.txt")
    res = run_post("startup_post.py", tmp_path, SIGNOFF_TRAMP="1e-06")
    assert res.returncode != 0
    assert "vout_peak_mv" not in res.stdout
    assert "t_settle_us" not in res.stdout


def test_noise_post(tmp_path):
    f = np.logspace(1, 5, 101)
    density = 200e-9
    write_wrdata(tmp_path / "noise.txt", f, np.full(f.size, density))
    res = run_post("noise_post.py", tmp_path)
    assert res.returncode == 0, res.stderr
    expected = density * math.sqrt(100e3 - 10) * 1e6
    assert figure(res.stdout, "vn_uvrms") == pytest.approx(expected, rel=1e-5)


def test_noise_post_missing_and_garbled(tmp_path):
    res = run_post("noise_post.py", tmp_path)
    assert res.returncode != 0 and "vn_uvrms" not in res.stdout
    (tmp_path / "noise.txt").write_text("1.0e1 2.0e-7\n1.0e2 x\n1.0e5 2.0e-7\n")
    res = run_post("noise_post.py", tmp_path)
    assert res.returncode != 0 and "vn_uvrms" not in res.stdout


def test_noise_post_short_band(tmp_path):
    f = np.logspace(2, 5, 31)  # starts at 100 Hz
    write_wrdata(tmp_path / "noise.txt", f, np.full(f.size, 1e-7))
    res = run_post("noise_post.py", tmp_path)
    assert res.returncode != 0 and "vn_uvrms" not in res.stdout
