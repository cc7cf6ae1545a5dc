"""Parsing of ngspice output: `name = number` figure lines and wrdata files."""

import math
import re
from pathlib import Path

import numpy as np

from .errors import SimError

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_text(path, what):
    """The text of a file; a missing or unreadable one raises SimError naming `what`."""
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise SimError(f"{what} {path}: {exc}") from exc


def parse_number(raw, what="value"):
    """Parse a finite float; raise SimError otherwise."""
    try:
        value = float(raw)
    except (TypeError, ValueError) as exc:
        raise SimError(f"{what}: not a number: {raw!r}") from exc
    if not math.isfinite(value):
        raise SimError(f"{what}: not finite: {raw!r}")
    return value


def parse_figures(text, names=None):
    """Return {name: value} from lines `name = number`.

    Lines of another form are ignored. A name printed twice keeps its values in a list. With
    `names`, every listed name must be present, else SimError. A value that is not a finite
    number raises SimError.
    """
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        name, raw = m.group(1), m.group(2)
        value = parse_number(raw, f"figure {name}")
        if name in found:
            prev = found[name]
            found[name] = (prev if isinstance(prev, list) else [prev]) + [value]
        else:
            found[name] = value
    for name in names or ():
        if name not in found:
            raise SimError(f"figure {name} missing from output")
    return found


def read_wrdata(path, nvec, layout=None):
    """Read an ngspice wrdata file of `nvec` real vectors.

    wrdata writes, on each row, the scale and the value of each vector in turn (x y1 x y2 ...),
    or, with `set wr_singlescale`, the scale once (x y1 y2 ...); both layouts are read, or only
    the one that `layout` names ("pairs" or "single scale"), for a deck that writes one: a file
    of two vectors in pairs has the columns of three in a single scale.
    Returns (x, ys) with ys of shape (nvec, rows). Raises SimError when the file is missing or
    has fewer than two rows, a row has the wrong number of columns or a non-number, a value is
    not finite, the scale columns disagree, or the scale is not strictly increasing.
    """
    path = Path(path)
    text = read_text(path, "wrdata file")
    rows = []
    for lineno, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(f) for f in fields])
        except ValueError as exc:
            raise SimError(f"{path}:{lineno}: not a number in {line.strip()!r}") from exc
    if len(rows) < 2:
        raise SimError(f"{path}: {len(rows)} data rows, need at least 2")
    ncol = len(rows[0])
    if layout not in (None, "pairs", "single scale"):
        raise SimError(f"read_wrdata: unknown layout {layout!r}")
    # one vector has the same two columns in either layout
    layouts = {2 * nvec: "pairs", nvec + 1: "single scale"}
    if layout is not None and nvec > 1:
        layouts = {n: name for n, name in layouts.items() if name == layout}
    if ncol not in layouts:
        expected = " or ".join(str(n) for n in sorted(layouts))
        raise SimError(f"{path}: {ncol} columns, expected {expected} for {nvec} vector(s)"
                       + (f" in {layout}" if layout else ""))
    for k, row in enumerate(rows):
        if len(row) != ncol:
            raise SimError(f"{path}: data row {k + 1} has {len(row)} columns, expected {ncol}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: non-finite value")
    x = data[:, 0]
    if layouts[ncol] == "pairs":
        for k in range(1, nvec):
            if not np.array_equal(data[:, 2 * k], x):
                raise SimError(f"{path}: scale column {2 * k + 1} differs from column 1")
        ys = data[:, 1::2].T.copy()
    else:
        ys = data[:, 1:].T.copy()
    if not np.all(np.diff(x) > 0):
        raise SimError(f"{path}: scale is not strictly increasing")
    return x, ys
