import shutil
from pathlib import Path

import pytest

from vintor.errors import SimError
from vintor.report_trim import format_report, main, read_trim_logs

CASES = Path(__file__).resolve().parent / "cases"


def test_report_ok(capsys):
    samples = read_trim_logs(CASES / "trim_run_ok")
    assert [s.sample for s in samples] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    assert [s.code for s in samples] == [15, 16, 31]
    assert samples[0].residuals_mv == (-2.11351, -2.13334, -2.15104)
    assert [s.range_miss for s in samples] == [False, False, True]
    text = format_report(samples)
    lines = text.splitlines()
    assert lines[3].startswith("tt_sample_10") and lines[3].endswith("range miss")
    assert "range miss" not in lines[1] + lines[2]
    assert main([str(CASES / "trim_run_ok")]) == 0
    assert "3 samples" in capsys.readouterr().out


def test_report_garbled():
    with pytest.raises(SimError, match="2 vout_err_mv"):
        read_trim_logs(CASES / "trim_run_garbled")
    assert main([str(CASES / "trim_run_garbled")]) == 1


def test_report_missing_log(tmp_path):
    shutil.copytree(CASES / "trim_run_ok", tmp_path / "trim")
    (tmp_path / "trim" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(SimError, match="tt_sample_2"):
        read_trim_logs(tmp_path / "trim")
    assert main([str(tmp_path / "trim")]) == 1


def test_report_no_runs(tmp_path):
    with pytest.raises(SimError):
        read_trim_logs(tmp_path)
    with pytest.raises(SimError):
        read_trim_logs(tmp_path / "absent")
