"""Summarises the crossings scan's logs (runs/crossings/*.log, written by runs/crossings/scan.sh)
into the table of docs/crossings.md: one row a case (process and passives, temperature, supply),
the worst figure of each bench over the case's ramps, loads, codes and loop modes (or over the
runs that a column names), and a mark (*) where a figure misses a limit: the specification's
(function, startup_off, pm, psrr) or the project's (settle_margin, vout_peak, mode_step,
mode_end, a0_db, gm_db, pm_wide, gm_db_wide, pair_vsd, bias_vds, psrr_100k, psrr_1m,
noise_corners, release_max, hold_margin, trimsw_ron; the noise is marked against the project's
120 uVrms, under the specification's 150, and the settling against settle_margin's 40 us, under
the specification's 50).

The columns' runs:
- settle us: startup's t_settle_us over both ramps (settle_margin holds both);
- mode step mV and mode end us: startup's mode_step_mv and mode_end_us over the 1 us ramps only
  (on the 1 ms ramp the mode ends while the supply still ramps, so mode_step_mv there is Vout's
  approach to its final value, not the return's step: benches/startup_post.py, and the rows
  mode_step and mode_end hold the 1 us ramp);
- a0 dB, pm deg, gm dB and pair Vsd V: the loop in mode 0 (the low-noise loop);
- pm wide deg and gm wide dB: the loop in mode 1 (the settling mode, forced by the deck);
- bias Vds V: the loop's bias_vds_v, the least over both modes.
The tail's Vsd (the psrr bench's, over codes 0, 16 and 31) is shown, not marked: its row
tail_vsd stands at ss_cold and the sf cold crossing only.

GENERATED output: the table between the markers in docs/crossings.md is this script's
(`python3 runs/crossings/summary.py`). A log line that it cannot read is an error, not a skip:
a bench's line of another form, a figure that is neither a number nor `none` (a measure that
found no event), a loop line without its mode, or a case with no run that a column needs.
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGS = ROOT / "runs" / "crossings"
DOC = ROOT / "docs" / "crossings.md"
BEGIN, END = "<!-- table: runs/crossings/summary.py -->", "<!-- end of table -->"
BASE = {"fs": "fs", "sf": "sf", "ss_cold": "ss, R C high", "ff_cold": "ff, R C low",
        "ff_rhigh": "ff, R C high", "ss_rlow": "ss, R C low"}
# the parameters that a bench's every line must carry, beside temp and vdd
REQUIRED = {"loop": ("mode",)}
RAMP_1US = {"tramp": 1e-6}
MODE_0, MODE_1 = {"mode": 0.0}, {"mode": 1.0}
# column: (head, bench, figure, worst of min or max, limit test, format, runs: the values of
# the parameters that a run must have to count, None for every run)
COLUMNS = [
    ("Vout V", "startup", "vout_v", None, lambda v: 1.10 <= v <= 1.34, "{:.4f}", None),
    ("settle us", "startup", "t_settle_us", max, lambda v: v <= 40, "{:.1f}", None),
    ("peak mV", "startup", "vout_peak_mv", max, lambda v: v <= 60, "{:.1f}", None),
    ("mode step mV", "startup", "mode_step_mv", max, lambda v: v <= 2, "{:.2f}", RAMP_1US),
    ("mode end us", "startup", "mode_end_us", max, lambda v: v <= 120, "{:.1f}", RAMP_1US),
    ("residual nA", "startup", "ikick_ua", max, lambda v: v <= 0.1, None, None),
    ("a0 dB", "loop", "a0_db", min, lambda v: v >= 74, "{:.1f}", MODE_0),
    ("pm deg", "loop", "pm_deg", min, lambda v: v >= 50, "{:.1f}", MODE_0),
    ("gm dB", "loop", "gm_db", min, lambda v: v >= 10, "{:.1f}", MODE_0),
    ("pm wide deg", "loop", "pm_deg", min, lambda v: v >= 50, "{:.1f}", MODE_1),
    ("gm wide dB", "loop", "gm_db", min, lambda v: v >= 10, "{:.1f}", MODE_1),
    ("tail Vsd V", "psrr", "tail_vsd_v", min, None, "{:.3f}", None),
    ("pair Vsd V", "loop", "pair_vsd_v", min, lambda v: v >= 0.15, "{:.3f}", MODE_0),
    ("bias Vds V", "loop", "bias_vds_v", min, lambda v: v >= 0.1, "{:.3f}", None),
    ("PSRR dB", "psrr", "psrr_db", min, lambda v: v >= 46, "{:.1f}", None),
    ("PSRR 100k dB", "psrr", "psrr_100k_db", min, lambda v: v >= 40, "{:.1f}", None),
    ("PSRR 1M dB", "psrr", "psrr_1m_db", min, lambda v: v >= 30, "{:.1f}", None),
    ("noise uVrms", "noise", "vn_uvrms", max, lambda v: v <= 120, "{:.1f}", None),
    ("release V", "hold", "v_release_dc_v", max, lambda v: v <= 1.05, "{:.3f}", None),
    ("hold margin V", "hold", "hold_margin_v", min, lambda v: v >= 0.05, "{:.3f}", None),
    ("Ron/seg", "trimsw", "ron_frac_max", max, lambda v: v <= 0.05, "{:.3f}", None),
]
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[^ :]+)*): (.*)$")


def fail(text):
    raise SystemExit(f"summary.py: {text}")


def number(text, what):
    try:
        return float(text)
    except ValueError:
        fail(f"{what}: {text!r} is not a number")


def read(bench):
    """{case: [(parameters, figures), ...]} from runs/crossings/BENCH.log, one a run."""
    path = LOGS / f"{bench}.log"
    if not path.is_file():
        fail(f"{path} missing: run runs/crossings/scan.sh")
    cases = {}
    for line in path.read_text().splitlines():
        if not line.startswith(bench + " "):
            continue
        m = LINE.match(line)
        if not m or m.group(2) not in BASE:
            fail(f"cannot read {path.name}: {line[:80]}")
        at = {}
        for kv in m.group(3).split():
            name, _, value = kv.partition("=")
            # a load such as 10p stays text; the others are numbers
            at[name] = value if name == "cload" else number(value, f"{path.name}: {name}")
        missing = [k for k in ("temp", "vdd", *REQUIRED.get(bench, ())) if k not in at]
        if missing:
            fail(f"{path.name}: no {', '.join(missing)} in: {line[:80]}")
        key = (BASE[m.group(2)], at["temp"], at["vdd"])
        figs = {}
        for item in m.group(4).split(", "):
            name, sep, value = item.partition("=")
            if not sep or not name:
                fail(f"cannot read {path.name}: {item!r} in {line[:80]}")
            # a measure that found no event prints 'none'
            figs[name] = None if value == "none" else number(value, f"{path.name}: {name}")
        cases.setdefault(key, []).append((at, figs))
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
        for _, bench, fig, worst, test, fmt, where in COLUMNS:
            runs = data[bench].get(key)
            if runs is None:
                fail(f"no {bench} run for {key}")
            runs = [figs for at, figs in runs
                    if all(at.get(k) == v for k, v in (where or {}).items())]
            if not runs:
                fail(f"no {bench} run at {where} for {key}")
            cells.append(cell([f.get(fig) for f in runs if fig in f], worst, test, fmt))
        name = f"{key[0]}, {key[1]:g} C, {key[2]:g} V"
        rows.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main():
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        fail(f"{DOC} has no table markers")
    pre, rest = text.split(BEGIN, 1)
    _, post = rest.split(END, 1)
    rows = table()
    DOC.write_text(pre + BEGIN + "\n" + rows + "\n" + END + post)
    print(f"{DOC}: table of {rows.count(chr(10)) - 1} cases")


if __name__ == "__main__":
    main()
