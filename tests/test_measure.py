import math

import numpy as np
import pytest

from vintor.errors import SimError
from vintor.measure import boxtc, integrate_noise, settling_time


# ---- boxtc ---------------------------------------------------------------------------------

def _parabola(temps, v0=1.2268, t0=40.0, k=2e-7):
    return v0 - k * (np.asarray(temps, dtype=float) - t0) ** 2


def test_boxtc_parabola():
    temps = np.arange(-40, 126, 5)
    vnom = 1.2268
    k = 2e-7
    # peak at 40 C, lowest at 125 C (85 C from the peak, farther than -40 C)
    expected = k * 85.0**2 / (vnom * 165.0) * 1e6
    assert boxtc(temps, _parabola(temps, k=k), vnom) == pytest.approx(expected, rel=1e-12)


def test_boxtc_order_free():
    temps = np.arange(-40, 126, 5)
    v = _parabola(temps)
    forward = boxtc(temps, v, 1.2268)
    assert boxtc(temps[::-1], v[::-1], 1.2268) == pytest.approx(forward, rel=1e-15)
    perm = np.random.default_rng(7).permutation(temps.size)
    assert boxtc(temps[perm], v[perm], 1.2268) == pytest.approx(forward, rel=1e-15)


@pytest.mark.parametrize("temps, vouts, vnom", [
    ([27], [1.2], 1.2),
    ([27, 27], [1.2, 1.21], 1.2),
    ([-40, 125], [1.2, float("nan")], 1.2),
    ([-40, 125], [1.2, 1.21], 0.0),
    ([-40, 0, 125], [1.2, 1.21], 1.2),
])
def test_boxtc_rejects(temps, vouts, vnom):
    with pytest.raises(SimError):
        boxtc(temps, vouts, vnom)


# ---- integrate_noise -----------------------------------------------------------------------

def test_white_noise():
    f = np.logspace(1, 5, 81)
    density = 100e-9  # V/sqrt(Hz)
    vn = integrate_noise(f, np.full(f.size, density**2), 10, 100e3)
    assert vn == pytest.approx(density * math.sqrt(100e3 - 10), rel=1e-12)


def test_white_noise_band_inside_record():
    f = np.logspace(0, 6, 37)  # band edges fall between points
    density = 50e-9
    vn = integrate_noise(f, np.full(f.size, density**2), 10, 100e3)
    assert vn == pytest.approx(density * math.sqrt(100e3 - 10), rel=1e-12)


def test_flicker_noise():
    f = np.logspace(1, 5, 41)
    kf = 1e-12  # V^2: S = kf / f
    vn = integrate_noise(f, kf / f, 10, 100e3)
    assert vn == pytest.approx(math.sqrt(kf * math.log(1e4)), rel=1e-9)


def test_noise_band_outside_record():
    f = np.logspace(2, 5, 31)
    with pytest.raises(SimError):
        integrate_noise(f, np.full(f.size, 1e-14), 10, 100e3)


def test_noise_negative_psd():
    f = np.logspace(1, 5, 5)
    with pytest.raises(SimError):
        integrate_noise(f, np.array([1e-14, 1e-14, -1e-14, 1e-14, 1e-14]), 10, 100e3)


# ---- settling_time -------------------------------------------------------------------------

def test_settling_exponential():
    tau = 2e-6
    t0 = 1e-6
    t = np.linspace(0, 200e-6, 200001)
    v = np.where(t < t0, 0.0, 1.2268 * (1 - np.exp(-(t - t0) / tau)))
    final = v[-1]
    # |v - final| = 1.2268 exp(-(t - t0)/tau) - (final deficit) reaches 0.005 * final
    deficit = 1.2268 - final
    expected = -tau * math.log((0.005 * final + deficit) / 1.2268)
    assert settling_time(t, v, t0, 0.005) == pytest.approx(expected, rel=1e-4)


def test_settling_ringing():
    tau = 5e-6
    t = np.linspace(0, 300e-6, 300001)
    v = 1.2 * (1 - np.exp(-t / tau) * np.cos(2 * np.pi * 200e3 * t))
    ts = settling_time(t, v, 0.0, 0.005)
    band = 0.005 * v[-1]
    assert np.all(np.abs(v[t > ts] - v[-1]) <= band)
    assert np.abs(v[np.searchsorted(t, ts) - 1] - v[-1]) > band


def test_settling_already_settled():
    t = np.linspace(0, 10e-6, 101)
    v = np.full(t.size, 1.2)
    assert settling_time(t, v, 1e-6, 0.005) == 0.0


def test_settling_never():
    t = np.linspace(0, 100e-6, 1001)
    v = 1.2 * t / t[-1]  # still ramping at the end of the record
    with pytest.raises(SimError):
        settling_time(t, v, 1e-6, 0.005)


def test_settling_t0_outside_record():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(SimError):
        settling_time(t, np.full(t.size, 1.2), 1e-3, 0.005)
