import os
import subprocess
import sys
from pathlib import Path

import pytest

from vintor.parse import parse_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEAF_CELLS = ("vintor_pnp", "vintor_res", "vintor_pair", "vintor_bias", "vintor_startup",
              "vintor_trimsw")


def test_session_divider(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "tests" / "ngspice_session_probe.py"),
                          str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stderr
    out = dict(line.split(" = ", 1) for line in res.stdout.splitlines())
    assert float(out["mid"]) == pytest.approx(1.5, rel=1e-9)
    assert float(out["mid_altered"]) == pytest.approx(3.0, rel=1e-9)
    assert out["bad_alter"] == "raised"
    assert out["missing_vector"] == "raised"
    assert out["missing_deck"] == "raised"
    assert out["second_session"] == "raised"
    assert out["spiceinit"] == "1"


def bench_env(tmp_path, netlist_cells=LEAF_CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "ip" / f"{c}.sp").read_text() + "\n" for c in netlist_cells))
    environ = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environ.update(SIGNOFF_HEADER=str(CASES / "header_tt.spice"), SIGNOFF_NETLIST=str(netlist),
                   SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
                   SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    return environ


def test_trim_bench_tt(tmp_path):
    """The trim bench on the kit at typical: three residuals and a code, each finite."""
    res = subprocess.run([sys.executable, "benches/trim.py"], cwd=ROOT, env=bench_env(tmp_path),
                         capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stderr
    figures = parse_figures(res.stdout, names=("vout_err_mv", "code"))
    assert len(figures["vout_err_mv"]) == 3
    assert 0 <= figures["code"] <= 31 and figures["code"] == int(figures["code"])
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_trim_bench_fails_without_a_cell(tmp_path):
    env = bench_env(tmp_path, netlist_cells=LEAF_CELLS[1:])
    res = subprocess.run([sys.executable, "benches/trim.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=300)
    assert res.returncode != 0
    assert "vout_err_mv" not in res.stdout and "code" not in res.stdout
