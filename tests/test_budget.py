"""make budget (vintor/budget.py) on the recorded tt block data, with its other inputs made here:
its table, its Markdown copy, and inputs that must be refused."""

import json
from pathlib import Path

import pytest

from vintor.budget import main
from vintor.errors import SimError

CASES = Path(__file__).resolve().parent / "cases" / "model"


def offset_runs(folder, values):
    for n, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{n}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"vin_mv = {value}\nvout_v = 1.2275\n")
    return folder


def args(tmp_path, **over):
    noise = tmp_path / "post.log"
    noise.write_text("vn_uvrms = 101.8\n")
    offsets = offset_runs(tmp_path / "amp_vin", [0.25 * ((-1) ** n) for n in range(30)])
    given = {"--blocks": CASES / "blocks_tt.json", "--circuit": CASES / "circuit_tt.json",
             "--noise-log": noise, "--offset-dir": offsets, "--out": tmp_path / "budget.md"}
    given.update(over)
    out = ["--corner", "tt"]
    for key, value in given.items():
        out += [key, str(value)]
    return out


def test_budget_prints_every_term_and_the_noise_split(tmp_path, capsys):
    assert main(args(tmp_path)) == 0
    text = capsys.readouterr().out
    for name in ("area ratio", "finite gain", "resistor ratio", "switches (Ron)",
                 "offset (one sigma)", "pnp flicker", "pnp shot", "resistor thermal",
                 "amplifier white", "amplifier flicker", ".noise total"):
        assert name in text
    md = (tmp_path / "budget.md").read_text()
    assert md.startswith("# Error budget") and "vintor/budget.py" in md and "101.8" in md


def test_budget_without_its_noise_total_fails(tmp_path):
    with pytest.raises(SimError):
        main(args(tmp_path, **{"--noise-log": tmp_path / "missing.log"}))


def test_budget_with_too_few_offset_samples_fails(tmp_path):
    short = offset_runs(tmp_path / "short", [0.1] * 12)
    with pytest.raises(SimError, match="no figure"):
        main(args(tmp_path, **{"--offset-dir": short}))


def test_budget_with_garbled_block_data_fails(tmp_path):
    bad = tmp_path / "blocks.json"
    data = json.loads((CASES / "blocks_tt.json").read_text())
    del data["amp"]["gain"]
    bad.write_text(json.dumps(data))
    with pytest.raises(SimError, match="gain"):
        main(args(tmp_path, **{"--blocks": bad}))
