from pathlib import Path

import pytest

from vintor.bench import BenchEnv
from vintor.errors import SimError
from vintor.post import deck_param

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def environ(tmp_path, **over):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = dict(SIGNOFF_HEADER=str(CASES / "header_tt.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="ss_cold",
               SIGNOFF_PROCESS="ss", SIGNOFF_VDD="1.62", SIGNOFF_TEMP="-40", SIGNOFF_SEED="7")
    env.update(over)
    return {k: v for k, v in env.items() if v is not None}


def test_env_sample(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    env = BenchEnv.from_environ(environ(tmp_path))
    assert (env.corner, env.vdd, env.temp, env.seed) == ("ss_cold", 1.62, -40.0, 7)
    assert env.label == "ss_cold sample 7"


def test_env_nominal_run_has_no_seed(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    env = BenchEnv.from_environ(environ(tmp_path, SIGNOFF_SEED=""))
    assert env.seed is None and env.label == "ss_cold nominal"


@pytest.mark.parametrize("over", [
    {"SIGNOFF_SEED": "x1"}, {"SIGNOFF_VDD": "high"}, {"SIGNOFF_VDD": "nan"},
    {"SIGNOFF_HEADER": None}, {"SIGNOFF_HEADER": "/nonexistent/header.spice"},
    {"SIGNOFF_DIR": ""},
])
def test_env_rejects(tmp_path, monkeypatch, over):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SimError):
        BenchEnv.from_environ(environ(tmp_path, **over))


def test_env_outside_project_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SimError, match="project root"):
        BenchEnv.from_environ(environ(tmp_path))


def test_deck_param(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param tramp=1e-6 code=16\n.param tramp=1e-03\n")
    assert deck_param("tramp", tmp_path, {}) == 1e-3
    assert deck_param("tramp", tmp_path, {"SIGNOFF_TRAMP": "2e-6"}) == 2e-6
    (tmp_path / "run.sp").write_text(".param tramp=1e-6\n.param tramp={2*t0}\n")
    with pytest.raises(SimError):
        deck_param("tramp", tmp_path, {})
    with pytest.raises(SimError):
        deck_param("tramp", tmp_path / "absent", {})
