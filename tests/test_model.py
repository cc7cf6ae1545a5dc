"""The model of errors and noise (vintor/model.py): a known answer, the finite-gain term of
design review D2, a comparison that can fail (D3), and block data that must be refused."""

import copy
import json
import math

import numpy as np
import pytest

from vintor.errors import SimError
from vintor.model import (BlockData, FORMAT, NOISE_BAND, NOMINAL, Perturbation, VintorModel,
                          budget, load_block_data, noise_split, vout_error_mv, vt)

from pathlib import Path

MODEL_CASES = Path(__file__).resolve().parent / "cases" / "model"
VNOM = 1.2275
EG = 1.12   # eV, band gap of the ideal diode
XTI = 3.0


def i_s(temp):
    """Saturation current of one ideal unit: VEB = 0.70 V at 7 uA and 27 C, the textbook law
    Is(T) = Is0 (T/T0)^XTI exp(Eg/VT0 (1 - T0/T)), so that the ideal core is a bandgap (its
    Vout moves by 6.6 mV over -40 to 125 C)."""
    t0 = 27 + 273.15
    t = temp + 273.15
    vt0 = float(vt(27))
    return 7e-6 / math.exp(0.70 / vt0) * (t / t0) ** XTI * math.exp(EG / vt0 * (1 - t0 / t))


def ideal_blocks(vin=0.0, gain=1e12, vtarget=VNOM, ron=1e-6, code=16, r_unit=2000.0,
                 fu=1e6, poles=()):
    """Block data of an ideal core: exponential diodes (VEB = VT ln(I / (n Is(T)))), resistors of
    exact unit counts with no TC, an amplifier with input error vin and gain gain, whose
    open-loop gain is one pole at gain-bandwidth fu (times 1 / (1 + j f / p) for each p in
    poles)."""
    temps = list(range(-40, 126, 5)) + [27]
    temps.sort()
    current = np.arange(1e-6, 16.0001e-6, 0.25e-6)
    veb1 = [(vt(t) * np.log(current / i_s(t))).tolist() for t in temps]
    veb2 = [(vt(t) * np.log(current / (8 * i_s(t)))).tolist() for t in temps]
    freq = np.logspace(0, 6, 61)
    nt = len(temps)
    seg_units = [0.5, 1, 2, 4, 8]
    a_ol = 1.0 / (1.0 / gain + 1j * freq / fu)
    for p in poles:
        a_ol = a_ol / (1 + 1j * freq / p)
    return {
        "format": FORMAT, "corner": "ideal", "process": "tt", "vdd": 1.8, "temps": temps,
        "code": code,
        "pnp": {"i": current.tolist(), "veb1": veb1, "veb2": veb2,
                "noise": {"temp": 27.0, "i": [2e-6, 4e-6, 8e-6, 16e-6], "freq": freq.tolist(),
                          "density1": [[1e-8] * 61] * 4, "density2": [[1e-8] * 61] * 4}},
        "res": {"r1": [34 * r_unit] * nt, "r3": [10 * r_unit] * nt,
                "r2a": [59.75 * r_unit] * nt,
                "seg": [[u * r_unit for u in seg_units]] * nt},
        "amp": {"vout_target": vtarget, "vout": [vtarget] * nt, "vin": [vin] * nt,
                "gain": [gain] * nt,
                "supply": {"temp": 27.0, "vdd": [1.62, 1.8, 1.98], "vin": [vin] * 3},
                "noise": {"temp": 27.0, "freq": freq.tolist(),
                          "density": (1e-8 * np.sqrt(1 + 100 / freq)).tolist()},
                "open_loop": {"temp": 27.0, "freq": freq.tolist(), "re": a_ol.real.tolist(),
                              "im": a_ol.imag.tolist()}},
        # Ron the same at two source levels far apart: the ideal core's Vout may wander
        "sw": {"levels": [0.6, 1.8], "ron": [[[ron] * 5, [ron] * 5]] * nt},
    }


def case(name):
    return json.loads((MODEL_CASES / name).read_text())


# ---- a known answer ---------------------------------------------------------------------------

def test_ideal_core_gives_the_closed_form():
    """Ideal diodes and resistors and Vin = 0: Vout = VEB1 + (R2/R3) VT ln(8 R2/R1)."""
    data = BlockData.from_dict(ideal_blocks())
    model = VintorModel(data)
    r1, r3 = 34 * 2000.0, 10 * 2000.0
    r2 = (59.75 + 8) * 2000.0  # code 16: seg4 in, the rest shorted (Ron 1 uohm)
    for t in data.temps:
        sol = model.solve(t, 16)
        v_t = float(vt(t))
        i2 = v_t * math.log(8 * r2 / r1) / r3
        i1 = i2 * r2 / r1
        expected = v_t * math.log(i1 / i_s(t)) + (r2 / r3) * v_t * math.log(8 * r2 / r1)
        assert abs(float(sol.vout) - expected) < 2e-6, t
        assert abs(float(sol.i1) - i1) < 1e-12


def test_closed_form_bound_catches_a_factor_of_two_or_a_sign():
    """The 2 uV bound above is far under what a PTAT term doubled, halved or of the wrong sign
    would leave."""
    model = VintorModel(BlockData.from_dict(ideal_blocks()))
    sol = model.solve(27, 16)
    v_t = float(vt(27))
    veb1 = v_t * math.log(float(sol.i1) / i_s(27))
    ptat = (67.75 / 10) * v_t * math.log(8 * 67.75 / 34)
    for wrong in (veb1 + 2 * ptat, veb1 + ptat / 2, veb1 - ptat):
        assert abs(float(sol.vout) - wrong) > 1000 * 2e-6


# ---- the finite-gain term (design review, D2) -------------------------------------------------

def test_zero_input_output_at_1v2_with_60_db_gives_small_finite_gain_term():
    """An amplifier whose output sits at 1.2 V at zero input, with 60 dB of gain: its input
    error at the working output is (Vout - 1.2 V)/A, nearly constant, so the finite-gain term
    G (Vin(T) - Vin(27 C)) stays under 0.1 mV over -40 to 125 C (not G Vout / A, 8 mV)."""
    a0 = 1000.0
    blocks = ideal_blocks(vin=(VNOM - 1.2) / a0, gain=a0)
    model = VintorModel(BlockData.from_dict(blocks))
    result = budget(model, VNOM)
    rows = {name: (mv, ppm) for name, mv, ppm in result["rows"]}
    sols = [model.solve(t, 16) for t in model.temps]
    g = np.array([float(s.r2) for s in sols]) / model.data.r3
    vin = np.array([float(s.vin) for s in sols])
    term = g * (vin - vin[model.index(27)])
    assert np.max(np.abs(term)) < 0.1e-3
    assert abs(rows["finite gain"][0]) < 0.1
    assert np.max(np.abs(result["terms"]["finite_gain"])) < 0.1e-3
    # the naive term, G Vout / A, would be some 8 mV
    assert g[0] * 1.2 / a0 > 5e-3


# ---- the comparison can fail (design review, D3) ----------------------------------------------

def test_model_matches_the_recorded_circuit():
    model = VintorModel(BlockData.from_dict(case("blocks_tt.json")))
    circuit = case("circuit_tt.json")
    vm = model.vout_t(circuit["code"])
    assert vout_error_mv(vm, circuit["vout"]) < 2.0


def test_r3_up_5_percent_with_the_circuit_kept_fails_the_row():
    blocks = case("blocks_tt.json")
    blocks["res"]["r3"] = [r * 1.05 for r in blocks["res"]["r3"]]
    model = VintorModel(BlockData.from_dict(blocks))
    circuit = case("circuit_tt.json")
    assert vout_error_mv(model.vout_t(circuit["code"]), circuit["vout"]) > 2.0


def test_error_is_positive_and_lengths_must_agree():
    assert vout_error_mv([1.0, 1.0], [1.001, 0.999]) == pytest.approx(1.0)
    with pytest.raises(SimError):
        vout_error_mv([1.0], [1.0, 1.0])


# ---- block data that must be refused ----------------------------------------------------------

def drop_temperature(blocks, temp):
    out = copy.deepcopy(blocks)
    k = out["temps"].index(temp)
    out["temps"].pop(k)
    for part, keys in (("pnp", ("veb1", "veb2")), ("res", ("r1", "r3", "r2a", "seg")),
                       ("amp", ("vin", "gain")), ("sw", ("ron",))):
        for key in keys:
            out[part][key].pop(k)
    return out


@pytest.mark.parametrize("end", [-40, 125])
def test_missing_temperature_end_fails(end):
    with pytest.raises(SimError, match="temperature end"):
        BlockData.from_dict(drop_temperature(ideal_blocks(), end))


def test_missing_switch_term_fails():
    blocks = ideal_blocks()
    del blocks["sw"]
    with pytest.raises(SimError, match="switch term"):
        BlockData.from_dict(blocks)


def test_switch_data_at_one_level_only_fails():
    blocks = ideal_blocks()
    blocks["sw"]["ron"] = [row[:1] for row in blocks["sw"]["ron"]]
    with pytest.raises(SimError):
        BlockData.from_dict(blocks)


@pytest.mark.parametrize("part,key", [("res", "r3"), ("amp", "vin"), ("pnp", "veb2")])
def test_missing_part_fails(part, key):
    blocks = ideal_blocks()
    del blocks[part][key]
    with pytest.raises(SimError, match="missing"):
        BlockData.from_dict(blocks)


def test_garbled_value_fails():
    blocks = ideal_blocks()
    blocks["res"]["r1"][3] = "12k"
    with pytest.raises(SimError):
        BlockData.from_dict(blocks)


def test_nan_value_fails():
    blocks = ideal_blocks()
    blocks["amp"]["gain"][0] = float("nan")
    with pytest.raises(SimError):
        BlockData.from_dict(blocks)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimError):
        load_block_data(tmp_path / "blocks.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(ideal_blocks())[:-200])
    with pytest.raises(SimError, match="not JSON"):
        load_block_data(path)


def test_wrong_format_fails():
    blocks = ideal_blocks()
    blocks["format"] = "something else"
    with pytest.raises(SimError, match="format"):
        BlockData.from_dict(blocks)


def test_current_outside_the_forced_sweep_fails():
    """The model never extrapolates the diodes: R3 a tenth of its value puts I2 out of range."""
    blocks = ideal_blocks()
    blocks["res"]["r3"] = [r / 10 for r in blocks["res"]["r3"]]
    model = VintorModel(BlockData.from_dict(blocks))
    with pytest.raises(SimError, match="outside the forced sweep"):
        model.solve(27, 16)


# ---- budget and noise on the recorded corner -------------------------------------------------

def test_budget_terms_add_up_to_vout():
    model = VintorModel(BlockData.from_dict(case("blocks_tt.json")))
    result = budget(model, VNOM)
    assert np.max(np.abs(result["sum"] - result["vout"])) < 1e-6


def test_noise_split_adds_up():
    model = VintorModel(BlockData.from_dict(case("blocks_tt.json")))
    split = noise_split(model)["uvrms"]
    parts = [v for k, v in split.items() if k != "total"]
    assert math.sqrt(sum(p * p for p in parts)) == pytest.approx(split["total"], rel=0.02)


def test_perturbation_broadcasts_over_samples():
    model = VintorModel(BlockData.from_dict(case("blocks_tt.json")))
    pert = Perturbation(vos=np.array([0.0, 1e-3]))
    sol = model.solve(27, 16, pert)
    nominal = float(model.solve(27, 16, NOMINAL).vout)
    assert sol.vout.shape == (2,)
    assert sol.vout[0] == pytest.approx(nominal, abs=1e-9)
    # an input error of +1 mV lowers Vout by G + 1/ln(8 R2/R1) mV, G = R2/R3 = 6.775: I2 falls
    # by Vin/R3, and VEB1 with it by VT/I2 times that
    assert (sol.vout[0] - sol.vout[1]) * 1e3 == pytest.approx(
        6.775 + 1 / math.log(8 * 67.75 / 34), rel=0.01)


# ---- the loop's bandwidth in the noise (architecture, Low noise) -------------------------------

def white_amp_blocks(density=10e-9, **kw):
    """Ideal blocks whose only noise is a white amplifier input of `density`: diodes silent."""
    blocks = ideal_blocks(gain=1e5, **kw)
    f = np.asarray(blocks["amp"]["noise"]["freq"])
    blocks["amp"]["noise"]["density"] = [density] * f.size
    blocks["pnp"]["noise"]["density1"] = [[1e-15] * f.size] * 4
    blocks["pnp"]["noise"]["density2"] = [[1e-15] * f.size] * 4
    return blocks


def test_white_amplifier_noise_through_a_one_pole_loop_gives_the_closed_form():
    """A white input en through a one-pole loop: vout^2 = (G en)^2 fl (atan(f2/fl) -
    atan(f1/fl)), fl = beta fu, G = 1/beta (A0 beta >> 1)."""
    en, fu = 10e-9, 1e6
    model = VintorModel(BlockData.from_dict(white_amp_blocks(en, fu=fu)))
    split = noise_split(model)
    g = split["gain_amp"]
    fl = fu / g
    f1, f2 = NOISE_BAND
    expected = g * en * math.sqrt(fl * (math.atan(f2 / fl) - math.atan(f1 / fl))) * 1e6
    assert split["f_loop"] == pytest.approx(fl, rel=0.01)
    assert split["uvrms"]["amplifier white"] == pytest.approx(expected, rel=0.03)


def test_the_bandwidth_lever_narrows_the_loop_and_the_white_noise():
    """Cc x 8 takes the loop's bandwidth down 8 times; white noise whose band the loop cuts
    falls as the square root of the bandwidth it keeps."""
    en, fu = 10e-9, 4e6
    model = VintorModel(BlockData.from_dict(white_amp_blocks(en, fu=fu)))
    one, eight = noise_split(model), noise_split(model, cc_scale=8)
    assert eight["f_loop"] == pytest.approx(one["f_loop"] / 8, rel=1e-6)
    f1, f2 = NOISE_BAND
    band = lambda fl: fl * (math.atan(f2 / fl) - math.atan(f1 / fl))  # noqa: E731
    assert (eight["uvrms"]["amplifier white"] / one["uvrms"]["amplifier white"]
            == pytest.approx(math.sqrt(band(one["f_loop"] / 8) / band(one["f_loop"])), rel=0.03))


def test_an_amplifier_with_a_second_pole_in_the_band_is_refused():
    """The lever reads fu off the one-pole slope; two poles inside the band leave none."""
    model = VintorModel(BlockData.from_dict(ideal_blocks(gain=1e5, fu=1e6, poles=(300.0,))))
    with pytest.raises(SimError, match="one-pole"):
        noise_split(model)


def test_missing_open_loop_gain_fails():
    blocks = ideal_blocks()
    del blocks["amp"]["open_loop"]
    with pytest.raises(SimError, match="open_loop"):
        BlockData.from_dict(blocks)


def test_open_loop_gain_on_another_grid_fails():
    blocks = ideal_blocks()
    blocks["amp"]["open_loop"]["freq"] = [2 * f for f in blocks["amp"]["open_loop"]["freq"]]
    with pytest.raises(SimError, match="different frequencies"):
        BlockData.from_dict(blocks)
