"""Drives vintor.ngspice.Session on a resistor divider; run by test_ngspice.py in its own process
(libngspice holds one session per process). Prints `name = value` lines or `raised = <what>`."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.errors import SimError  # noqa: E402
from vintor.ngspice import Session  # noqa: E402

work = Path(sys.argv[1])
work.mkdir(parents=True, exist_ok=True)
deck = work / "divider.sp"
deck.write_text("* divider\nv1 in 0 dc 2\nr1 in mid 1k\nr2 mid 0 3k\n.end\n")


def attempt(label, fn):
    try:
        fn()
        print(f"{label} = ok")
    except SimError:
        print(f"{label} = raised")


s = Session(work)
s.source(deck)
s.analysis("op")
print(f"mid = {s.value('v(mid)')!r}")
s.command("alter v1 dc = 4")
s.analysis("op")
print(f"mid_altered = {s.value('v(mid)')!r}")
attempt("bad_alter", lambda: s.command("alter vnone dc = 1"))
attempt("missing_vector", lambda: s.value("v(nowhere)"))
attempt("missing_deck", lambda: s.source(work / "absent.sp"))
attempt("second_session", lambda: Session(work / "second"))
print(f"spiceinit = {int((work / '.spiceinit').read_text().count('ngbehavior=hsa'))}")
