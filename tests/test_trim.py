import pytest

from vintor.errors import SimError
from vintor.trim import TrimResult, bisect_code, code_bits


def staircase(lsb=0.005, offset=0.0):
    calls = []

    def f(code):
        calls.append(code)
        return offset + lsb * code

    return f, calls


def test_code_bits():
    assert code_bits(16) == (1, 0, 0, 0, 0)
    assert code_bits(1) == (0, 0, 0, 0, 1)
    assert code_bits(31) == (1, 1, 1, 1, 1)
    assert code_bits(0) == (0, 0, 0, 0, 0)
    for bad in (-1, 32, 1.0, True):
        with pytest.raises(ValueError):
            code_bits(bad)


@pytest.mark.parametrize("target, best", [(0.0749, 15), (0.0701, 14), (0.0, 0), (0.155, 31)])
def test_bisect_finds_best(target, best):
    f, calls = staircase()
    result = bisect_code(f, target)
    code, value = result
    assert isinstance(result, TrimResult)
    assert code == best
    assert value == pytest.approx(0.005 * best)
    assert len(calls) == len(set(calls)) <= 6
    assert not result.range_miss


def test_bisect_keeps_best_not_last():
    # Search order 16, 8, 12, 14, 15: code 14 is the search's own result, 15 the last evaluated.
    f, calls = staircase()
    assert bisect_code(f, 0.0749).code == 15  # best is the one just above the search result
    f, calls = staircase()
    assert bisect_code(f, 0.0701).code == 14  # best is not the last evaluated (15)
    assert calls[-1] == 15


def test_bisect_uneven_staircase():
    # a real trim has uneven steps; f stays monotonic
    steps = [0.0045 if c % 4 else 0.0065 for c in range(32)]
    levels = [1.15 + sum(steps[:c]) for c in range(32)]

    def f(code):
        return levels[code]

    for target in (1.18, 1.2268, 1.25, 1.29):
        result = bisect_code(f, target)
        best = min(range(32), key=lambda c: abs(levels[c] - target))
        # the search sees at most 6 codes; the best among the two bracketing codes is returned
        assert abs(levels[result.code] - target) == pytest.approx(abs(levels[best] - target))


def test_range_miss_high():
    f, _ = staircase(offset=1.10)
    result = bisect_code(f, 1.30)  # f(31) = 1.255
    assert result.code == 31
    assert result.range_miss
    assert result.error == pytest.approx(1.255 - 1.30)


def test_range_miss_low():
    f, _ = staircase(offset=1.20)
    result = bisect_code(f, 1.15)
    assert result.code == 0
    assert result.range_miss


def test_range_end_within_half_lsb_is_no_miss():
    f, _ = staircase(offset=1.10)
    assert not bisect_code(f, 1.255 + 0.002).range_miss
    assert bisect_code(f, 1.255 + 0.003).range_miss


def test_bisect_rejects_non_finite_and_decreasing():
    with pytest.raises(SimError):
        bisect_code(lambda c: float("nan"), 1.2)
    with pytest.raises(SimError):
        bisect_code(lambda c: 1.3 - 0.005 * c, 1.2)


def test_bisect_propagates_simulation_failure():
    def f(code):
        if code == 8:
            raise SimError("op failed")
        return 0.005 * code

    with pytest.raises(SimError):
        bisect_code(f, 0.05)
