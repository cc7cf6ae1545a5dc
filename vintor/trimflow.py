"""The trim step shared by the trim and tc benches: bisection at 27 C and 1.8 V."""

import sys

from .trim import bisect_code

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
# the supplies at which the trimmed Vout is held (the specification's vout_trim row)
SUPPLIES = (1.62, 1.8, 1.98)


def trim_at_nominal(fixture, vnom):
    """Trim Vout toward vnom at 27 C and 1.8 V whatever the corner; returns the TrimResult.

    Every code evaluated must be the working operating point.
    """
    result = bisect_code(lambda code: fixture.working_op(TRIM_VDD, code, TRIM_TEMP), vnom)
    trail = " ".join(f"{c}:{v:.5f}" for c, v in result.history.items())
    print(f"trim: vnom {vnom:.5f} V, codes {trail}, chosen {result.code}", file=sys.stderr)
    if result.range_miss:
        print(f"trim: range miss: code {result.code} leaves {result.error * 1e3:+.2f} mV",
              file=sys.stderr)
    return result
