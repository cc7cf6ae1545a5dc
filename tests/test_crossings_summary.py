"""The crossings scan's summary (runs/crossings/summary.py) on the project's small logs in
tests/cases/crossings/: ok/ holds one log a bench for two cases (fs, -40 C, 1.62 V and sf,
125 C, 1.98 V) in the form that runs/crossings/scan.sh writes, the loop at modes 0 and 1; the
loop_*.log beside it are copies of ok/loop.log with one fault each. No simulation runs.
"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"


@pytest.fixture
def summary(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location(
        "crossings_summary", ROOT / "runs" / "crossings" / "summary.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    logs = tmp_path / "logs"
    shutil.copytree(CASES / "ok", logs)
    shutil.copy(CASES / "crossings.md", tmp_path / "crossings.md")
    monkeypatch.setattr(module, "LOGS", logs)
    monkeypatch.setattr(module, "DOC", tmp_path / "crossings.md")
    return module


def table_rows(text):
    lines = text.split("<!-- table: runs/crossings/summary.py -->\n", 1)[1]
    lines = lines.split("<!-- end of table -->", 1)[0].splitlines()
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    return {row[0]: dict(zip(head, row)) for row in
            ([c.strip() for c in line.strip("|").split("|")] for line in lines[2:])}


def test_new_columns_from_the_modes_and_the_1us_ramp(summary):
    summary.main()
    text = summary.DOC.read_text()
    assert text.rstrip().endswith("Text after the table.")
    rows = table_rows(text)
    assert list(rows) == ["fs, -40 C, 1.62 V", "sf, 125 C, 1.98 V"]
    fs, sf = rows["fs, -40 C, 1.62 V"], rows["sf, 125 C, 1.98 V"]
    # settling against settle_margin's 40 us, over both ramps
    assert (fs["settle us"], sf["settle us"]) == ("41.3 *", "20.5")
    # the mode's step and end over the 1 us ramp only: the 1 ms runs' 30 mV and 670 us are not
    # the step nor the end that the rows hold
    assert (fs["mode step mV"], fs["mode end us"]) == ("2.50 *", "61.3")
    assert (sf["mode step mV"], sf["mode end us"]) == ("0.75", "52.0")
    # the low-noise loop from mode 0 only: mode 1's pm, gm, a0 and pair Vsd are not in them
    assert (fs["pm deg"], fs["gm dB"], fs["a0 dB"], fs["pair Vsd V"]) == (
        "85.3", "26.5", "89.7", "0.191")
    # the wide loop from mode 1 only, marked against pm_wide's 50 deg and gm_db_wide's 10 dB
    assert (fs["pm wide deg"], fs["gm wide dB"]) == ("45.5 *", "9.5 *")
    assert (sf["pm wide deg"], sf["gm wide dB"]) == ("70.5", "12.5")
    # the bias mirror's Vds, least over both modes, marked under bias_vds's 0.1 V
    assert (fs["bias Vds V"], sf["bias Vds V"]) == ("0.095 *", "0.350")
    assert fs["tail Vsd V"] == "0.403"


@pytest.mark.parametrize("case, words", [
    ("loop_garbled.log", "cannot read loop.log"),
    ("loop_no_mode.log", "no mode"),
    ("loop_not_a_number.log", "'6o.25' is not a number"),
])
def test_a_loop_line_it_cannot_read_fails_and_writes_nothing(summary, case, words):
    shutil.copy(CASES / case, summary.LOGS / "loop.log")
    before = summary.DOC.read_text()
    with pytest.raises(SystemExit, match=words):
        summary.main()
    assert summary.DOC.read_text() == before


def test_a_case_without_its_wide_loop_run_fails(summary):
    path = summary.LOGS / "loop.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("loop sf cload=10p mode=1.0")))
    with pytest.raises(SystemExit, match="no loop run at {'mode': 1.0}"):
        summary.main()


def test_a_missing_log_fails(summary):
    (summary.LOGS / "hold.log").unlink()
    with pytest.raises(SystemExit, match="hold.log missing"):
        summary.main()
