"""Trim code search: bisection over the 5-bit code, trim4 the MSB."""

import math

from .errors import SimError

BITS = 5


def code_bits(code, bits=BITS):
    """Return the trim pin levels (trim4, ..., trim0) of a code, MSB first, as 0/1 ints."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < (1 << bits):
        raise ValueError(f"code {code!r} outside 0..{(1 << bits) - 1}")
    return tuple((code >> k) & 1 for k in range(bits - 1, -1, -1))


class TrimResult(tuple):
    """(code, value) of the best code found; also carries the search record.

    Attributes: code, value, error (value - target), lsb (per-code step used for the range
    check), range_miss (True when the code is 0 or the highest and still more than half an
    LSB off target), history ({code: value} of every code evaluated, in evaluation order).
    """

    def __new__(cls, code, value, target, lsb, range_miss, history):
        self = super().__new__(cls, (code, value))
        self.code = code
        self.value = value
        self.error = value - target
        self.lsb = lsb
        self.range_miss = range_miss
        self.history = history
        return self

    def __repr__(self):
        miss = ", range miss" if self.range_miss else ""
        return f"TrimResult(code={self.code}, value={self.value!r}{miss})"


def bisect_code(f, target, bits=BITS, lsb=None):
    """Successive approximation of the code for a monotonic-increasing f(code) toward target.

    Bits are decided MSB first: a bit is kept when f(code with it set) <= target. Every code
    evaluated is remembered and the one of least |f - target| is returned, not the last; the
    final code of the search is evaluated too when it was not already. f is called at most
    bits + 1 times, once per code.

    lsb is the expected step of f per code, used for the range-miss check; when None it is
    estimated from the codes evaluated (the slope between the lowest and highest). A range
    miss is a best code of 0 with f above target, or of the highest code with f below target,
    by more than half an LSB.
    """
    top = (1 << bits) - 1
    history = {}

    def value(code):
        if code not in history:
            v = float(f(code))
            if not math.isfinite(v):
                raise SimError(f"bisect_code: f({code}) = {v!r}")
            history[code] = v
        return history[code]

    code = 0
    for k in range(bits - 1, -1, -1):
        trial = code | (1 << k)
        if value(trial) <= target:
            code = trial
    value(code)

    best = min(history, key=lambda c: (abs(history[c] - target), c))
    if lsb is None:
        lo, hi = min(history), max(history)
        if hi == lo:
            raise SimError("bisect_code: cannot estimate the LSB from one code")
        lsb = (history[hi] - history[lo]) / (hi - lo)
    if not (math.isfinite(lsb) and lsb > 0):
        raise SimError(f"bisect_code: f is not increasing with the code (LSB {lsb!r})")
    err = history[best] - target
    range_miss = (best == 0 and err > lsb / 2) or (best == top and -err > lsb / 2)
    return TrimResult(best, history[best], target, lsb, range_miss, history)
