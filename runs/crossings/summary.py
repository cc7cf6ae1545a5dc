"""Summarises the crossings scan's logs (runs/crossings/*.log, written by runs/crossings/scan.sh)
into the table of docs/crossings.md: one row a case (process and passives, temperature, supply),
the worst figure of each bench over the case's ramps, loads and codes, and a mark (*) where a
figure misses a limit: the specification's (function, settle, startup_off, pm, psrr) or the
project's (vout_peak, a0_db, gm_db, pair_vsd, psrr_100k, psrr_1m, noise_corners, release_max,
hold_margin, trimsw_ron; the noise is marked against the project's 120 uVrms, under the
specification's 150). The tail's Vsd (the psrr bench's, over codes 0, 16 and 31) is shown, not
marked: its row stands at ss_cold and the sf cold crossing only. GENERATED output: the table
between the markers in docs/crossings.md is this script's (`python3 runs/crossings/summary.py`).
A log line that it cannot read is an error, not a skip.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGS = ROOT / "runs" / "crossings"
DOC = ROOT / "docs" / "crossings.md"
BEGIN, END = "<!-- table: runs/crossings/summary.py -->", "<!-- end of table -->"
BASE = {"fs": "fs", "sf": "sf", "ss_cold": "ss, R C high", "ff_cold": "ff, R C low",
        "ff_rhigh": "ff, R C high", "ss_rlow": "ss, R C low"}
# column: (bench, figure, worst of min or max, limit test, format)
COLUMNS = [
    ("Vout V", "startup", "vout_v", None, lambda v: 1.10 <= v <= 1.34, "{:.4f}"),
    ("settle us", "startup", "t_settle_us", max, lambda v: v <= 50, "{:.1f}"),
    ("peak mV", "startup", "vout_peak_mv", max, lambda v: v <= 60, "{:.1f}"),
    ("residual nA", "startup", "ikick_ua", max, lambda v: v <= 0.1, None),
    ("a0 dB", "loop", "a0_db", min, lambda v: v >= 74, "{:.1f}"),
    ("pm deg", "loop", "pm_deg", min, lambda v: v >= 50, "{:.1f}"),
    ("gm dB", "loop", "gm_db", min, lambda v: v >= 10, "{:.1f}"),
    ("tail Vsd V", "psrr", "tail_vsd_v", min, None, "{:.3f}"),
    ("pair Vsd V", "loop", "pair_vsd_v", min, lambda v: v >= 0.15, "{:.3f}"),
    ("PSRR dB", "psrr", "psrr_db", min, lambda v: v >= 46, "{:.1f}"),
    ("PSRR 100k dB", "psrr", "psrr_100k_db", min, lambda v: v >= 40, "{:.1f}"),
    ("PSRR 1M dB", "psrr", "psrr_1m_db", min, lambda v: v >= 30, "{:.1f}"),
    ("noise uVrms", "noise", "vn_uvrms", max, lambda v: v <= 120, "{:.1f}"),
    ("release V", "hold", "v_release_dc_v", max, lambda v: v <= 1.05, "{:.3f}"),
    ("hold margin V", "hold", "hold_margin_v", min, lambda v: v >= 0.05, "{:.3f}"),
    ("Ron/seg", "trimsw", "ron_frac_max", max, lambda v: v <= 0.05, "{:.3f}"),
]
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$")


def read(bench):
    path = LOGS / f"{bench}.log"
    if not path.is_file():
        raise SystemExit(f"summary.py: {path} missing: run runs/crossings/scan.sh")
    cases = {}
    for line in path.read_text().splitlines():
        if not line.startswith(bench + " "):
            continue
        m = LINE.match(line)
        if not m:
            raise SystemExit(f"summary.py: cannot read {path.name}: {line[:80]}")
        at = dict(kv.split("=") for kv in m.group(3).split())
        key = (BASE[m.group(2)], float(at["temp"]), float(at["vdd"]))
        figs = {}
        for item in m.group(4).split(", "):
            name, _, value = item.partition("=")
            try:
                figs[name] = float(value)
            except ValueError:
                figs[name] = None   # a measure that found no event ('none')
        if bench == "startup" and float(at.get("tramp", 1e-6)) > 1e-6:
            figs.pop("t_settle_us", None)   # the settle row is on the 1 us ramp
        cases.setdefault(key, []).append(figs)
    return cases


def cell(values, worst, test, fmt):
    vals = [v for v in values if v is not None]
    if not vals:
        return "none"
    if worst is None:   # Vout: both ends
        lo, hi = min(vals), max(vals)
        text = f"{lo:.4f}" if abs(hi - lo) < 5e-5 else f"{lo:.4f} to {hi:.4f}"
        bad = not all(test(v) for v in vals)
    else:
        v = worst(vals)
        text = fmt.format(v) if fmt else f"{v * 1e3:.2f}"
        bad = test is not None and not test(v)
    return text + (" *" if bad else "")


def table():
    data = {b: read(b) for b in {c[1] for c in COLUMNS}}
    keys = sorted({k for cases in data.values() for k in cases})
    head = "| case | " + " | ".join(c[0] for c in COLUMNS) + " |"
    rows = [head, "|" + "---|" * (len(COLUMNS) + 1)]
    for key in keys:
        cells = []
        for _, bench, fig, worst, test, fmt in COLUMNS:
            figs = data[bench].get(key)
            if figs is None:
                raise SystemExit(f"summary.py: no {bench} run for {key}")
            cells.append(cell([f.get(fig) for f in figs if fig in f], worst, test, fmt))
        name = f"{key[0]}, {key[1]:g} C, {key[2]:g} V"
        rows.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main():
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"summary.py: {DOC} has no table markers")
    pre, rest = text.split(BEGIN, 1)
    _, post = rest.split(END, 1)
    rows = table()
    DOC.write_text(pre + BEGIN + "\n" + rows + "\n" + END + post)
    print(f"{DOC}: table of {rows.count(chr(10)) - 1} cases")


if __name__ == "__main__":
    main()
