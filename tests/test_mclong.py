"""make mc-long (vintor/mclong.py) on the recorded tt block data: synthetic sigmas with a known
2% failure rate must make it exit non-zero, and the record is written pass or fail (design
review, D3)."""

import json
from pathlib import Path

import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from vintor.errors import SimError
from vintor.mclong import TC_MAX, main, offset_sigmas, run_corner
from vintor.measure import boxtc
from vintor.model import BlockData, Perturbation, VintorModel
from vintor.nominal import read_vnom

BLOCKS = Path(__file__).resolve().parent / "cases" / "model" / "blocks_tt.json"
SMALL = {"dveb_v": 7e-5, "r_unit": 0.01, "drift_v_per_c": 0.0, "vos_drift_corr": 0.0}


def trimmed_tc(model, vnom, vos):
    pert = Perturbation(vos=vos)
    code = model.trim(vnom, pert).code
    return boxtc(model.temps, model.vout_t(code, pert), vnom)


def threshold(model, vnom, sign):
    """The smallest |Vos| of the given sign whose trimmed TC is over the limit. The trimmed TC
    grows by steps with |Vos| (each step a trim code away from nominal), so a bisection on
    'over the limit' finds the step's edge."""
    lo, hi = 0.0, 20e-3
    assert trimmed_tc(model, vnom, sign * hi) > TC_MAX
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if trimmed_tc(model, vnom, sign * mid) > TC_MAX:
            hi = mid
        else:
            lo = mid
    return hi


@pytest.fixture(scope="module")
def known_2pct(tmp_path_factory):
    """Sigmas with only the amplifier's offset: its sigma set so that the Gaussian tails beyond
    the two Vos edges of the TC limit hold 2% of the samples."""
    model = VintorModel(BlockData.from_dict(json.loads(BLOCKS.read_text())))
    vnom = read_vnom()
    a_pos = threshold(model, vnom, +1)
    a_neg = threshold(model, vnom, -1)
    sigma = brentq(lambda s: norm.sf(a_pos / s) + norm.sf(a_neg / s) - 0.02, 1e-5, 0.1)
    path = tmp_path_factory.mktemp("mclong") / "sigmas.json"
    path.write_text(json.dumps({"tt": {"dveb_v": 0.0, "r_unit": 0.0, "vos_v": sigma,
                                        "drift_v_per_c": 0.0, "vos_drift_corr": 0.0}}))
    return path, a_pos, a_neg, sigma


def test_known_2pct_failure_exits_non_zero(known_2pct, tmp_path):
    sigmas, a_pos, a_neg, sigma = known_2pct
    assert 0.5e-3 < min(a_pos, a_neg) and sigma < 5e-3
    record = tmp_path / "rec"
    code = main(["--corners", "tt", "--samples", "20000", "--sigmas", str(sigmas),
                 "--blocks", f"tt={BLOCKS}", "--record", str(record)])
    assert code != 0
    result = json.loads((record / "record.json").read_text())
    assert result["pass"] is False
    tt = result["corners"]["tt"]
    # 2% expected; the binomial sigma at 20,000 samples is 0.1%
    assert 1 - tt["yield_tc"] == pytest.approx(0.02, abs=0.004)
    assert (record / "record.md").read_text().count("FAIL") >= 1


def test_small_sigmas_pass_and_record(tmp_path):
    sigmas = tmp_path / "sigmas.json"
    sigmas.write_text(json.dumps({"tt": {**SMALL, "vos_v": 2.5e-4}}))
    record = tmp_path / "rec"
    code = main(["--corners", "tt", "--samples", "2000", "--sigmas", str(sigmas),
                 "--blocks", f"tt={BLOCKS}", "--record", str(record)])
    assert code == 0
    assert json.loads((record / "record.json").read_text())["pass"] is True


def test_sigmas_missing_a_corner_fail(tmp_path):
    sigmas = tmp_path / "sigmas.json"
    sigmas.write_text(json.dumps({"ss_cold": {**SMALL, "vos_v": 2e-4}}))
    with pytest.raises(SimError):
        main(["--corners", "tt", "--samples", "200", "--sigmas", str(sigmas),
              "--blocks", f"tt={BLOCKS}", "--record", str(tmp_path / "rec")])


def test_block_data_of_another_corner_fails(tmp_path):
    sigmas = tmp_path / "sigmas.json"
    sigmas.write_text(json.dumps({"ff_hot": {**SMALL, "vos_v": 2e-4}}))
    with pytest.raises(SimError, match="corner"):
        main(["--corners", "ff_hot", "--samples", "200", "--sigmas", str(sigmas),
              "--blocks", f"ff_hot={BLOCKS}", "--record", str(tmp_path / "rec")])


def test_a_long_run_cannot_be_a_few_samples(tmp_path):
    with pytest.raises(SimError):
        main(["--corners", "tt", "--samples", "10", "--record", str(tmp_path / "rec")])



# ---- the offset's drift (design review of the drawn core and the whole circuit, E7) ------------

def test_a_known_drift_widens_the_trimmed_tc_spread():
    """The same samples with and without an offset drift of 2 uV/C sigma (about 17 uV/C at Vout
    through the noise gain, 2.9 mV over the range, near the curvature's own 4.4 mV): the
    trimmed TC's spread must widen. (The box method takes a small tilt of the curved Vout(T) at
    second order: 0.5 uV/C moved the sigma by 0.2%, 1 uV/C by 16%.)"""
    model = VintorModel(BlockData.from_dict(json.loads(BLOCKS.read_text())))
    vnom = read_vnom()
    base = {"dveb_v": 7e-5, "r_unit": 0.005, "vos_v": 2.5e-4, "vos_drift_corr": 0.0}
    still = run_corner(model, {**base, "drift_v_per_c": 0.0}, vnom, 400, 7)
    drifting = run_corner(model, {**base, "drift_v_per_c": 2e-6}, vnom, 400, 7)
    assert drifting["tc_sigma"] > 1.5 * still["tc_sigma"]
    assert drifting["tc_max"] > still["tc_max"]


def test_offset_sigmas_read_the_drift_of_the_same_samples():
    cold = [0.0, 1e-4, -1e-4, 2e-4]
    hot = [1.65e-4, 1e-4, -2.65e-4, 2e-4]       # drifts 1, 0, -1, 0 uV/C over 165 C
    ref = [1e-4, 1e-4, -1e-4, 2e-4]
    sig = offset_sigmas(cold, ref, hot)
    assert sig["drift_v_per_c"] == pytest.approx(0.8165e-6, rel=1e-3)
    assert sig["vos_v"] == pytest.approx(0.1258e-3, rel=1e-3)


def test_sigmas_without_the_drift_fail(tmp_path):
    sigmas = tmp_path / "sigmas.json"
    sigmas.write_text(json.dumps({"tt": {"dveb_v": 7e-5, "r_unit": 0.01, "vos_v": 2e-4}}))
    with pytest.raises(SimError, match="drift"):
        main(["--corners", "tt", "--samples", "200", "--sigmas", str(sigmas),
              "--blocks", f"tt={BLOCKS}", "--record", str(tmp_path / "rec")])
