"""Vintor bench library: ngspice sessions, output parsing, trim search and figures."""

from .errors import SimError
from .measure import boxtc, integrate_noise, settling_time
from .nominal import read_vnom
from .parse import parse_figures, read_wrdata
from .trim import TrimResult, bisect_code, code_bits

__all__ = [
    "SimError",
    "TrimResult",
    "bisect_code",
    "boxtc",
    "code_bits",
    "integrate_noise",
    "parse_figures",
    "read_vnom",
    "read_wrdata",
    "settling_time",
]
