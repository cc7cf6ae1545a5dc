"""make mc-long (vintor/mclong.py) on the recorded tt block data: synthetic sigmas with a known
2% failure rate must make it exit non-zero, and the record is written pass or fail (design
review, D3)."""

import json
from pathlib import Path

import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from vintor.errors import SimError
from vintor.mclong import TC_MAX, main
from vintor.measure import boxtc
from vintor.model import BlockData, Perturbation, VintorModel
from vintor.nominal import read_vnom

BLOCKS = Path(__file__).resolve().parent / "cases" / "model" / "blocks_tt.json"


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
    path.write_text(json.dumps({"tt": {"dveb_v": 0.0, "r_unit": 0.0, "vos_v": sigma}}))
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
    sigmas.write_text(json.dumps({"tt": {"dveb_v": 7e-5, "r_unit": 0.01, "vos_v": 2.5e-4}}))
    record = tmp_path / "rec"
    code = main(["--corners", "tt", "--samples", "2000", "--sigmas", str(sigmas),
                 "--blocks", f"tt={BLOCKS}", "--record", str(record)])
    assert code == 0
    assert json.loads((record / "record.json").read_text())["pass"] is True


def test_sigmas_missing_a_corner_fail(tmp_path):
    sigmas = tmp_path / "sigmas.json"
    sigmas.write_text(json.dumps({"ss_cold": {"dveb_v": 7e-5, "r_unit": 0.01, "vos_v": 2e-4}}))
    with pytest.raises(SimError):
        main(["--corners", "tt", "--samples", "200", "--sigmas", str(sigmas),
              "--blocks", f"tt={BLOCKS}", "--record", str(tmp_path / "rec")])


def test_block_data_of_another_corner_fails(tmp_path):
    sigmas = tmp_path / "sigmas.json"
    sigmas.write_text(json.dumps({"ff_hot": {"dveb_v": 7e-5, "r_unit": 0.01, "vos_v": 2e-4}}))
    with pytest.raises(SimError, match="corner"):
        main(["--corners", "ff_hot", "--samples", "200", "--sigmas", str(sigmas),
              "--blocks", f"ff_hot={BLOCKS}", "--record", str(tmp_path / "rec")])


def test_a_long_run_cannot_be_a_few_samples(tmp_path):
    with pytest.raises(SimError):
        main(["--corners", "tt", "--samples", "10", "--record", str(tmp_path / "rec")])

