"""The nominal Vout of Vintor.

The value is kept once, as `.param vnom = <volts>` in ip/vintor_nominal.spi (the specification,
The brief; the architecture, Budgets). Every bench and script reads it through read_vnom().
"""

import math
import re
from pathlib import Path

from .errors import SimError
from .parse import read_text

PROJECT_ROOT = Path(__file__).resolve().parents[1]
NOMINAL_FILE = PROJECT_ROOT / "ip" / "vintor_nominal.spi"

_PARAM = re.compile(r"^\s*\.param\s+vnom\s*=\s*(\S+)\s*$", re.IGNORECASE)
_MENTION = re.compile(r"^\s*\.param\b.*\bvnom\b", re.IGNORECASE)

# Vout must lie in the trim range (the specification's function row: 1.10 to 1.34 V).
VNOM_MIN = 1.10
VNOM_MAX = 1.34


def read_vnom(path=None):
    """Return vnom in volts from the nominal file.

    Raises SimError when the file is missing, when it has no `.param vnom = ...` line or more
    than one, when the value is not a plain number, or when it lies outside 1.10..1.34 V.
    """
    path = Path(path) if path is not None else NOMINAL_FILE
    text = read_text(path, "nominal file")
    values = []
    for lineno, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("*"):
            continue
        m = _PARAM.match(line)
        if m:
            values.append((lineno, m.group(1)))
        elif _MENTION.match(line):
            raise SimError(f"{path}:{lineno}: cannot parse vnom line: {line.strip()!r}")
    if len(values) != 1:
        raise SimError(f"{path}: expected one '.param vnom = <volts>' line, found {len(values)}")
    lineno, raw = values[0]
    try:
        vnom = float(raw)
    except ValueError as exc:
        raise SimError(f"{path}:{lineno}: vnom is not a number: {raw!r}") from exc
    if not math.isfinite(vnom) or not VNOM_MIN <= vnom <= VNOM_MAX:
        raise SimError(f"{path}:{lineno}: vnom = {raw} V is outside {VNOM_MIN}..{VNOM_MAX} V")
    return vnom
