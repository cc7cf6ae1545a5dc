from pathlib import Path

import numpy as np
import pytest

from vintor.errors import SimError
from vintor.nominal import NOMINAL_FILE, read_vnom
from vintor.parse import parse_figures, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


def test_read_wrdata_ok():
    t, (vout, vdd) = read_wrdata(CASES / "wrdata_ok.txt", 2)
    assert np.allclose(t, [0, 1e-6, 2e-6, 3e-6])
    assert vout[-1] == pytest.approx(1.227)
    assert np.all(vdd[1:] == 1.8)


def test_read_wrdata_single_scale():
    t, (vout, vdd) = read_wrdata(CASES / "wrdata_single_scale.txt", 2)
    t2, ys = read_wrdata(CASES / "wrdata_ok.txt", 2)
    assert np.array_equal(t, t2) and np.array_equal(vout, ys[0]) and np.array_equal(vdd, ys[1])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(SimError, match="wrdata file"):
        read_wrdata(tmp_path / "startup.txt", 2)


@pytest.mark.parametrize("name", [
    "wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_scale_mismatch.txt",
])
def test_read_wrdata_garbled(name):
    with pytest.raises(SimError):
        read_wrdata(CASES / name, 2)


def test_read_wrdata_wrong_vector_count():
    with pytest.raises(SimError, match="columns"):
        read_wrdata(CASES / "wrdata_ok.txt", 1)
    with pytest.raises(SimError, match="columns"):
        read_wrdata(CASES / "wrdata_ok.txt", 4)


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("")
    with pytest.raises(SimError):
        read_wrdata(path, 1)


def test_parse_figures():
    text = "Note: x\nvout_err_mv = -0.97\nvout_err_mv = 1.5e-1\ncode = 13\nFAILED: a = 1 V\n"
    figures = parse_figures(text, names=("vout_err_mv", "code"))
    assert figures == {"vout_err_mv": [-0.97, 0.15], "code": 13.0}


def test_parse_figures_missing_and_nan():
    with pytest.raises(SimError, match="missing"):
        parse_figures("code = 3\n", names=("tc_ppm",))
    with pytest.raises(SimError):
        parse_figures("tc_ppm = nan\n")
    with pytest.raises(SimError):
        parse_figures("tc_ppm = 1.2.3\n")


def test_read_vnom_case():
    assert read_vnom(CASES / "nominal_ok.spi") == pytest.approx(1.2268)


def test_read_vnom_project_file():
    vnom = read_vnom()
    assert NOMINAL_FILE.name == "vintor_nominal.spi"
    assert 1.10 <= vnom <= 1.34


@pytest.mark.parametrize("name", [
    "nominal_garbled.spi", "nominal_no_value.spi", "nominal_absent.spi", "nominal_twice.spi",
    "nominal_out_of_range.spi", "no_such_nominal.spi",
])
def test_read_vnom_rejects(name):
    with pytest.raises(SimError):
        read_vnom(CASES / name)
