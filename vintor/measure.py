"""Figures from simulated data: box-method TC, integrated noise, settling time."""

import math

import numpy as np

from .errors import SimError


def _finite_1d(name, values):
    arr = np.asarray(values, dtype=float)
    if arr.ndim != 1:
        raise SimError(f"{name}: expected a 1-D sequence")
    if not np.all(np.isfinite(arr)):
        raise SimError(f"{name}: non-finite value")
    return arr


def boxtc(temps, vouts, vnom):
    """Box-method temperature coefficient in ppm/C.

    TC = (max V - min V) / (vnom * (Tmax - Tmin)) * 1e6. The temperatures may come in any order.
    vouts may also be an array [temp, sample, ...]: then one TC a sample, as an array.
    """
    t = _finite_1d("temps", temps)
    v = np.asarray(vouts, dtype=float)
    if v.ndim == 0 or t.size != v.shape[0] or t.size < 2:
        raise SimError(f"boxtc: need two or more (T, V) pairs, got {t.size} temperatures and "
                       f"vouts of shape {v.shape}")
    if not np.all(np.isfinite(v)):
        raise SimError("vouts: non-finite value")
    if not (math.isfinite(vnom) and vnom > 0):
        raise SimError(f"boxtc: vnom must be a positive number, got {vnom!r}")
    span = t.max() - t.min()
    if span <= 0:
        raise SimError("boxtc: the temperatures span no range")
    tc = (v.max(axis=0) - v.min(axis=0)) / (vnom * span) * 1e6
    return float(tc) if v.ndim == 1 else tc


def _segment_power(fa, fb, sa, sb):
    """Integral of the PSD over [fa, fb], the PSD taken as a power law between the end points."""
    if sa <= 0 or sb <= 0:
        return 0.5 * (sa + sb) * (fb - fa)
    ratio = fb / fa
    alpha = math.log(sb / sa) / math.log(ratio)
    if abs(alpha + 1) < 1e-9:
        return sa * fa * math.log(ratio)
    return sa * fa / (alpha + 1) * (ratio ** (alpha + 1) - 1)


def integrate_noise(freq, psd_v2_per_hz, f1, f2):
    """RMS noise in V over [f1, f2] from a PSD in V^2/Hz.

    Between adjacent frequency points the PSD is taken as a power law (a straight line on
    log-log axes), which is exact for white and 1/f^n noise; the band edges are interpolated
    the same way. The band must lie inside the frequency record. A negative PSD raises.
    """
    f = _finite_1d("freq", freq)
    s = _finite_1d("psd", psd_v2_per_hz)
    if f.size != s.size or f.size < 2:
        raise SimError(f"integrate_noise: need two or more points, got {f.size} and {s.size}")
    if f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise SimError("integrate_noise: frequencies must be positive and strictly increasing")
    if np.any(s < 0):
        raise SimError("integrate_noise: negative PSD")
    if not 0 < f1 < f2:
        raise SimError(f"integrate_noise: bad band {f1}..{f2} Hz")
    rtol = 1e-6
    if f1 < f[0] * (1 - rtol) or f2 > f[-1] * (1 + rtol):
        raise SimError(f"integrate_noise: band {f1}..{f2} Hz outside the record {f[0]}..{f[-1]} Hz")
    f1 = max(f1, f[0])
    f2 = min(f2, f[-1])

    def at(x):
        k = int(np.searchsorted(f, x))
        if k < f.size and f[k] == x:
            return float(s[k])
        k = min(max(k, 1), f.size - 1)
        fa, fb, sa, sb = f[k - 1], f[k], s[k - 1], s[k]
        if sa <= 0 or sb <= 0:
            return float(sa + (sb - sa) * (x - fa) / (fb - fa))
        return float(sa * (x / fa) ** (math.log(sb / sa) / math.log(fb / fa)))

    inner = (f > f1) & (f < f2)
    fp = np.concatenate(([f1], f[inner], [f2]))
    sp = np.concatenate(([at(f1)], s[inner], [at(f2)]))
    power = sum(_segment_power(fp[i], fp[i + 1], sp[i], sp[i + 1]) for i in range(fp.size - 1))
    return math.sqrt(power)


def _record(who, t, v):
    """t and v as finite 1-D arrays of two or more equal samples, t not decreasing."""
    t = _finite_1d("t", t)
    v = _finite_1d("v", v)
    if t.size != v.size or t.size < 2:
        raise SimError(f"{who}: need two or more samples, got {t.size} and {v.size}")
    if not np.all(np.diff(t) >= 0):
        raise SimError(f"{who}: time is not increasing")
    return t, v


def settling_time(t, v, t0, tol_rel, hold_frac=0.1):
    """Time after t0 until v stays within +-tol_rel of its final value (the last sample).

    The crossing into the band is interpolated linearly between samples; a signal already in
    the band at t0 gives 0. Raises SimError when the signal leaves the band anywhere in the last
    hold_frac of the record after t0 (it has not settled inside the record), when t0 is outside
    the record, or when the final value is zero.
    """
    t, v = _record("settling_time", t, v)
    if not t[0] <= t0 < t[-1]:
        raise SimError(f"settling_time: t0 = {t0} outside the record {t[0]}..{t[-1]}")
    if not 0 < tol_rel < 1:
        raise SimError(f"settling_time: bad tolerance {tol_rel}")
    final = v[-1]
    if final == 0:
        raise SimError("settling_time: final value is zero, no relative band")
    band = tol_rel * abs(final)
    dev = np.abs(v - final)
    outside = np.nonzero(dev > band)[0]
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    if t[k] >= t[-1] - hold_frac * (t[-1] - t0):
        raise SimError(
            f"settling_time: not settled within {tol_rel:g} of {final:g}; "
            f"last outside the band at {t[k]:g}, record ends at {t[-1]:g}")
    # interpolate the band crossing between samples k (outside) and k + 1 (inside)
    d0, d1 = dev[k] - band, dev[k + 1] - band
    tc = t[k] + (t[k + 1] - t[k]) * d0 / (d0 - d1) if d0 != d1 else t[k + 1]
    return float(max(0.0, tc - t0))


def peak_over_final(t, v):
    """Peak of v over the record less its final value (the last sample), in the unit of v.

    The peak is taken over the whole record, ramp included; a record that never exceeds its
    final value gives 0. Raises SimError on fewer than two samples, unequal lengths, a
    non-finite value, or a time scale that is not increasing.
    """
    t, v = _record("peak_over_final", t, v)
    return float(v.max() - v[-1])


def last_interval_above(t, v, ref):
    """The last interval in which v is above ref (a level or an array of levels, one a sample):
    (start, end) with both crossings interpolated linearly; end is None when v is still above
    ref at the record's end. Raises SimError when v is never above ref.
    """
    t, v = _record("last_interval_above", t, v)
    r = np.broadcast_to(np.asarray(ref, dtype=float), v.shape)
    if not np.all(np.isfinite(r)):
        raise SimError("last_interval_above: non-finite level")
    d = v - r
    above = d > 0
    if not above.any():
        raise SimError("last_interval_above: never above the level")

    def cross(k):
        # the crossing between samples k and k + 1, which sit on either side of the level
        return float(t[k] + (t[k + 1] - t[k]) * d[k] / (d[k] - d[k + 1]))

    last = int(np.nonzero(above)[0][-1])
    end = None if last == v.size - 1 else cross(last)
    below = np.nonzero(~above[:last + 1])[0]
    start = float(t[0]) if below.size == 0 else cross(int(below[-1]))
    return start, end


def deviation_after(t, v, t0):
    """Largest |v - v_final| from t0 to the record's end (v_final: the last sample)."""
    t, v = _record("deviation_after", t, v)
    if not t[0] <= t0 < t[-1]:
        raise SimError(f"deviation_after: t0 = {t0} outside the record {t[0]}..{t[-1]}")
    k = int(np.searchsorted(t, t0))
    # the value at t0, interpolated, and every sample after it
    v0 = v[k - 1] + (v[k] - v[k - 1]) * (t0 - t[k - 1]) / (t[k] - t[k - 1]) if k > 0 else v[0]
    tail = np.concatenate(([v0], v[k:]))
    return float(np.max(np.abs(tail - v[-1])))
