"""Per-sample report of a trim run.

Reads the command.log of every run folder that `signoff sim signoff/vintor.toml trim` leaves
(default build/signoff/vintor.sim.trim/spec/trim/*/command.log) and prints one line per sample:
the sample, the code, Vout - nominal in mV at 1.62, 1.8 and 1.98 V, and a flag for a code at
either end of the range (0 or 31), which is a range miss. Exits non-zero when there is no run
folder, a log is missing, or a log lacks its three residuals and its code.

    python3 -m vintor.report_trim [FOLDER]
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import SimError
from .parse import parse_figures
from .trim import BITS
from .trimflow import SUPPLIES

DEFAULT_FOLDER = Path("build/signoff/vintor.sim.trim/spec/trim")
TOP_CODE = (1 << BITS) - 1


@dataclass(frozen=True)
class TrimSample:
    sample: str
    code: int
    residuals_mv: tuple

    @property
    def range_miss(self):
        return self.code in (0, TOP_CODE)


def _natural_key(name):
    return [int(p) if p.isdigit() else p for p in re.split(r"(\d+)", name)]


def read_log(path):
    """Parse one command.log of the trim bench into (code, residuals in mV)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise SimError(f"{path}: {exc}") from exc
    try:
        figures = parse_figures(text, names=("vout_err_mv", "code"))
    except SimError as exc:
        raise SimError(f"{path}: {exc}") from exc
    errs = figures["vout_err_mv"]
    if not isinstance(errs, list) or len(errs) != len(SUPPLIES):
        count = len(errs) if isinstance(errs, list) else 1
        raise SimError(f"{path}: {count} vout_err_mv lines, expected {len(SUPPLIES)}")
    code = figures["code"]
    if isinstance(code, list) or code != int(code) or not 0 <= code <= TOP_CODE:
        raise SimError(f"{path}: bad code {code!r}")
    return int(code), tuple(errs)


def read_trim_logs(folder=DEFAULT_FOLDER):
    """All samples under folder (one run folder each), in natural order of their names."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SimError(f"{folder} is not a folder (run the trim bench first)")
    runs = sorted((p for p in folder.iterdir() if p.is_dir()), key=lambda p: _natural_key(p.name))
    if not runs:
        raise SimError(f"no run folders under {folder}")
    samples = []
    for run in runs:
        code, errs = read_log(run / "command.log")
        samples.append(TrimSample(run.name, code, errs))
    return samples


def format_report(samples):
    head = f"{'sample':<24}{'code':>5}" + "".join(f"{f'{v} V':>10}" for v in SUPPLIES) + "  (mV)"
    lines = [head]
    for s in samples:
        row = f"{s.sample:<24}{s.code:>5}" + "".join(f"{e:>10.3f}" for e in s.residuals_mv)
        if s.range_miss:
            row += "  range miss"
        lines.append(row)
    worst = max(abs(e) for s in samples for e in s.residuals_mv)
    misses = sum(s.range_miss for s in samples)
    lines.append(f"{len(samples)} samples, largest |Vout - nominal| {worst:.3f} mV, "
                 f"{misses} at a range end")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m vintor.report_trim [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[0]) if argv else DEFAULT_FOLDER
    try:
        samples = read_trim_logs(folder)
    except SimError as exc:
        print(f"report_trim: {exc}", file=sys.stderr)
        return 1
    print(format_report(samples))
    return 0


if __name__ == "__main__":
    sys.exit(main())
