"""Helpers for post scripts, which run in the project root after a deck has run in SIGNOFF_DIR."""

import os
import re
from pathlib import Path

from .errors import SimError
from .parse import parse_number


def run_dir(environ=None):
    """SIGNOFF_DIR as a Path; it must exist."""
    env = os.environ if environ is None else environ
    raw = env.get("SIGNOFF_DIR", "").strip()
    if not raw:
        raise SimError("environment variable SIGNOFF_DIR is not set")
    path = Path(raw)
    if not path.is_dir():
        raise SimError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def deck_param(name, rundir, environ=None):
    """A swept parameter of the run: SIGNOFF_<NAME> when set, else the last `.param name=...`
    of run.sp in the run folder (the value signoff appends after the deck's own)."""
    env = os.environ if environ is None else environ
    raw = env.get(f"SIGNOFF_{name.upper()}", "").strip()
    if raw:
        return parse_number(raw, f"SIGNOFF_{name.upper()}")
    deck = Path(rundir) / "run.sp"
    try:
        text = deck.read_text()
    except OSError as exc:
        raise SimError(f"SIGNOFF_{name.upper()} not set and {deck}: {exc}") from exc
    param_lines = [l for l in text.splitlines() if re.match(r"\s*\.param\b", l, re.IGNORECASE)]
    pattern = re.compile(rf"\b{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = [m.group(1) for l in param_lines for m in pattern.finditer(l)]
    if not found:
        raise SimError(f"SIGNOFF_{name.upper()} not set and no .param {name} in {deck}")
    return parse_number(found[-1], f".param {name} in {deck}")
