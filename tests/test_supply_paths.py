"""The supply-path rewrite of the psrr_paths bench (vintor/supply_paths.py): on the project's own
netlists and on small cases of its own (tests/cases/supply_paths/)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vintor.errors import SimError  # noqa: E402
from vintor.supply_paths import (BIAS_TAPS, GROUPS, element, psrr_db, split_top,  # noqa: E402
                                 subckt)

CASES = ROOT / "tests" / "cases" / "supply_paths"


def read(path):
    return path.read_text()


def elements(text, name):
    return [element(line) for line in subckt(text, name)[1] if element(line) is not None]


def test_the_design_is_cut_into_its_paths():
    text, ports, paths, devices = split_top(read(ROOT / "ip" / "vintor_bgr.sp"),
                                            read(ROOT / "ip" / "vintor_ea.sp"))
    shorts = {p[2] for p in paths}
    assert {"bias_cell", "m6_drain", "tail", "cascode_bias", "trim_gates",
            "startup"} <= shorts
    assert "vdd" not in ports
    # no element of either copy is left on the whole supply
    for name in ("vintor_ea_paths", "vintor_bgr_paths"):
        for parsed in elements(text, name):
            assert "vdd" not in parsed[1], parsed
    # every pfet of the amplifier on vdd with its gate at pbias follows its own source
    ea = elements(read(ROOT / "ip" / "vintor_ea.sp"), "vintor_ea")
    gated = [p[0] for p in ea if p[2].startswith("sky130_fd_pr__pfet") and p[1][1] == "pbias"
             and "vdd" in p[1][2:]]
    assert gated
    copy = {p[0]: p for p in elements(text, "vintor_ea_paths")}
    for name in gated:
        assert copy[f"e_{name}"][1] == [f"pg_{name}", "pbias", f"vdd_{name}", "vdd_ref"]
        assert copy[name][1][1] == f"pg_{name}"
    # the elements that hang from pbias for another gate, and those grouped with a device
    for name, device in BIAS_TAPS.items():
        assert f"pg_{device}" in copy[name][1]
    for name, device in GROUPS.items():
        assert f"vdd_{device}" in copy[name][1]


def test_small_case_paths_and_the_capacitors_on_pbias():
    text, ports, paths, devices = split_top(read(CASES / "bgr_small.sp"),
                                            read(CASES / "ea_small.sp"))
    assert [p[0] for p in paths] == ["xea.xa", "xea.xb", "xbias", "xsu"]
    assert ports[-4:] == ["vdd_xea_xa", "vdd_xea_xb", "vdd_xbias", "vdd_xsu"]
    ea = {p[0]: p for p in elements(text, "vintor_ea_paths")}
    # the continued line is read whole
    assert ea["xa"][3][-1] == "pd=20.58"
    # a gate at pbias follows; a gate elsewhere does not
    assert ea["xa"][1] == ["out", "pg_xa", "vdd_xa", "vdd_xa"]
    assert "e_xb" not in ea and ea["xb"][1] == ["nb", "inp", "vdd_xb", "vdd_xb"]
    # capacitors between pbias and vdd go with the bias cell's source
    assert ea["cpv"][1] == ["pbias", "vdd_ref"]
    top = {p[0]: p for p in elements(text, "vintor_bgr_paths")}
    assert top["cwpv"][1] == ["pbias", "vdd_xbias"]
    assert top["xea"][1][-3:] == ["vdd_xbias", "vdd_xea_xa", "vdd_xea_xb"]


@pytest.mark.parametrize("top, ea", [
    ("bgr_no_bias.sp", "ea_small.sp"),
    ("bgr_small.sp", "ea_twice.sp"),
    ("bgr_small.sp", "ea_garbled.sp"),
    ("bgr_small.sp", "ea_tap_off_pbias.sp"),
    ("bgr_small.sp", "ea_tap_no_gate.sp"),
])
def test_refuses_what_it_cannot_cut(top, ea):
    with pytest.raises(SimError):
        split_top(read(CASES / top), read(CASES / ea))


def test_psrr_db():
    assert psrr_db(0.01) == pytest.approx(40.0)
    assert psrr_db(complex(0, -0.001)) == pytest.approx(60.0)
    for bad in (0.0, math.nan, math.inf):
        with pytest.raises(SimError):
            psrr_db(bad)
