"""The datasheet: docs/datasheet.md and its curves, from the whole runs of every configuration.

    python3 -m vintor.datasheet            writes docs/datasheet.md and docs/datasheet_*.png, and
                                           the short table of the specification's rows in
                                           README.md (between its two marker lines)
    python3 -m vintor.datasheet --check    rebuilds the tables from build/signoff and compares
                                           them with docs/datasheet.md and README.md; writes
                                           nothing

Every figure comes from a configuration's build/signoff/NAME/report.json of a whole `signoff
run` (architecture, Model; design review, D5): a missing report, a PARTIAL one (an --only or
--early run), one with checks left out or without its spec section, and a locked row missing
from the vintor report are refused. A FAIL verdict is printed, with each row that is not met
shown as not met. The source of each row (extracted, schematic, or the model against the
circuit) is read from the run itself: the netlist column of spec/values.csv, the cell headers
of each run folder's cells.spice and the report's notes, which must agree.

The check compares figures, rows, status and source with the committed table: a figure that
moved by more than 1% of the committed one fails, as does a row in one table and not the
other. The circuit's commit is printed but never compared.
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import SimError
from .measure import last_interval_above
from .nominal import read_vnom
from .parse import parse_figures, read_wrdata
from .parse import read_text as _read_text

DATASHEET = Path("docs/datasheet.md")
LOCKED = Path("signoff/vintor.limits.toml")
TOP = "vintor"  # the configuration of the whole circuit, which holds the locked rows
PARTS = (".limits.toml", ".library.toml", ".benches.toml", ".rows.toml")  # parts of configurations
COMMIT_PATHS = ("ip", "layout", "benches", "signoff", "vintor")
TOLERANCE = 0.01  # a figure may move by 1% of the committed one (design review, D5)
PNG_MAX_BYTES = 60_000
TABLE_HEAD = ("Row", "What it is", "Figure", "Unit", "Bar", "Status", "Configuration",
              "Corner", "Source", "Circuit")
# the README's short table of the specification's rows (design review of the drawn core and the
# whole circuit, E8), between these two lines of README.md
README = Path("README.md")
README_BEGIN = ("<!-- results: written by vintor/datasheet.py (make datasheet) from the whole "
                "runs, held by make datasheet-check; do not edit by hand -->")
README_END = "<!-- end of results -->"
README_HEAD = ("Row", "What it is", "Figure", "Bar", "Worst corner", "Source", "Status")
LEAVES_DRAWN = ("vintor_pnp", "vintor_res", "vintor_pair")
LAYOUT_PICTURES = tuple(f"docs/layout_{leaf}.png" for leaf in LEAVES_DRAWN)
PENDING = "open in signoff/pending"


class DatasheetError(RuntimeError):
    """A report, run file or table that the datasheet cannot be made from."""


def read_text(path, what):
    """A file's text; a missing or unreadable one is an error of the datasheet."""
    try:
        return _read_text(path, what)
    except SimError as exc:
        raise DatasheetError(str(exc)) from exc


# ---------------------------------------------------------------- configurations and reports

def configurations(root):
    """The configuration names: signoff/*.toml other than the include files."""
    names = sorted(p.name[:-len(".toml")] for p in (root / "signoff").glob("*.toml")
                   if not p.name.endswith(PARTS))
    if not names:
        raise DatasheetError(f"no configuration in {root / 'signoff'}")
    if TOP not in names:
        raise DatasheetError(f"configuration {TOP} (signoff/{TOP}.toml) is missing")
    return names


def load_toml(root, rel, seen=()):
    """A configuration with its includes added up, includes first (as signoff orders the rows)."""
    path = root / rel
    if rel in seen:
        raise DatasheetError(f"{rel} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise DatasheetError(f"{path}: {exc}") from exc
    includes = data.pop("include", [])
    merged = {}
    for inc in [includes] if isinstance(includes, str) else includes:
        _merge(merged, load_toml(root, inc, (*seen, rel)), rel)
    _merge(merged, data, rel)
    return merged


def _merge(into, other, where):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            _merge(into[key], value, where)
        elif into[key] != value:
            raise DatasheetError(f"{where}: key {key} is set twice, to {into[key]!r} and {value!r}")


def load_report(root, name):
    """The report.json of a whole run of signoff/NAME.toml; refuses what is not one."""
    path = root / "build" / "signoff" / name / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise DatasheetError(f"{name}: no report {path}: run `signoff run signoff/{name}.toml` "
                             "whole first") from exc
    except (OSError, ValueError) as exc:
        raise DatasheetError(f"{name}: report {path} can't be read: {exc}") from exc
    verdict = report.get("verdict")
    if verdict == "PARTIAL":
        raise DatasheetError(f"{name}: report {path} is PARTIAL (an --only or --early run); "
                             "the datasheet needs a whole run")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{name}: report {path} has verdict {verdict!r}, not one of a "
                             "whole run (PASS, OPEN, FAIL)")
    if report.get("not_run", None) != []:
        raise DatasheetError(f"{name}: report {path} left checks out: not_run = "
                             f"{report.get('not_run')!r}")
    spec = (report.get("checks") or {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{name}: report {path} has no spec check with items")
    return report


# ---------------------------------------------------------------- rows

@dataclass
class Row:
    config: str
    name: str
    about: str
    figure: float | None
    unit: str
    bar: str
    status: str
    corner: str
    source: str
    commit: str = ""

    @property
    def key(self):
        return self.config, self.name

    def cells(self):
        figure = "" if self.figure is None else f"{self.figure:.6g}"
        return (self.name, self.about, figure, self.unit, self.bar, self.status, self.config,
                self.corner, self.source, self.commit)


_ITEM = re.compile(r"^(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<bar>[^()]*)\) at (?P<where>.+?)"
                   r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?$")
_STRETCH = re.compile(r"^stretch row (?P<name>\S+), (?P<status>[^:]+): (?P<text>.*)$")
_SPICE_NOTE = re.compile(r"^(?P<cells>[\w, ]+): simulated from the SPICE netlist, with no layout "
                         r"extracted$")
_CELL_HEAD = re.compile(r"^\* (?P<name>\S+?)(?P<ext>, extracted by \S+)?\n\.subckt (?P<sub>\S+)",
                        re.MULTILINE)


def bar_text(spec):
    """The bar as signoff writes it: 'at least A, at most B'."""
    parts = [f"at {word} {spec[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
             if spec.get(key) is not None]
    return ", ".join(parts) or "no limit"


def within(spec, value):
    return ((spec.get("min") is None or value >= spec["min"])
            and (spec.get("max") is None or value <= spec["max"]))


def run_cells(folder):
    """(extracted, schematic) cell names of one run folder, from the headers of its cells.spice."""
    path = folder / "cells.spice"
    text = read_text(path, "cells of a run")
    extracted, schematic = set(), set()
    for m in _CELL_HEAD.finditer(text):
        if m["name"] != m["sub"]:
            continue
        (extracted if m["ext"] else schematic).add(m["name"])
    if not extracted | schematic:
        raise DatasheetError(f"{path}: no cell header (`* NAME` before `.subckt NAME`)")
    return frozenset(extracted), frozenset(schematic)


def source_text(extracted, schematic):
    if extracted and not schematic:
        return "extracted"
    if extracted:
        if set(extracted) == set(LEAVES_DRAWN):
            return "schematic, with the drawn leaves extracted"
        return f"schematic, with {', '.join(sorted(extracted))} extracted"
    return "schematic"


def bench_cells(spec_dir, bench, nominal_only=False):
    """(extracted, schematic) over every run folder of a bench; all its runs must agree."""
    folders = sorted(p for p in (spec_dir / bench).glob("*") if p.is_dir()
                     and not (nominal_only and "_sample_" in p.name))
    if not folders:
        raise DatasheetError(f"bench {bench}: no run folder under {spec_dir / bench}")
    found = {run_cells(folder) for folder in folders}
    if len(found) != 1:
        raise DatasheetError(f"bench {bench}: its runs under {spec_dir / bench} simulated "
                             "different netlists")
    return found.pop()


def read_values(path):
    """{row: set of netlist words} from a run's spec/values.csv."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "netlist"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: no row and netlist columns")
            netlists = {}
            for line in reader:
                netlists.setdefault(line["row"], set()).add(line["netlist"])
    except OSError as exc:
        raise DatasheetError(f"values of the run {path}: {exc}") from exc
    return netlists


def _status(item, spec, value):
    """The row's status: met, not met, or not measured, with the pending and stretch words."""
    stretch = bool(spec.get("stretch"))
    if item["status"] == "pass" and not stretch:
        if value is None or not within(spec, value):
            raise DatasheetError(f"row {spec['name']} passed in the report with figure {value}, "
                                 f"outside its bar ({bar_text(spec)})")
        return "met"
    if stretch:
        word = "met" if value is not None and within(spec, value) else (
            "not measured" if value is None else "not met")
        return f"{word} (stretch, gates nothing)"
    word = "not measured" if value is None else "not met"
    if item.get("may_stand"):
        word += ", out of reach"
    if item.get("pending"):
        word += f"; {PENDING}"
    return word


def config_rows(root, name, commit):
    """The rows of one configuration, checked against its report; the report's verdict."""
    conf = load_toml(root, f"signoff/{name}.toml")
    report = load_report(root, name)
    spec_dir = root / "build" / "signoff" / name / "spec"
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    stretch_notes = {m["name"]: m for m in map(_STRETCH.match, notes) if m}
    figures = report.get("figures", {})
    specs = conf.get("spec", [])
    names = [spec["name"] for spec in specs]
    for extra in items:
        base = str(extra).split("/")[0]
        if base not in names and extra != "corners":
            raise DatasheetError(f"{name}: item {extra} of the report's spec check is no row of "
                                 f"signoff/{name}.toml: the report is of another configuration")
    values = read_values(spec_dir / "values.csv")
    noted = {cell.strip() for m in map(_SPICE_NOTE.match, notes) if m
             for cell in m["cells"].split(",")}
    on_schematic = set()
    rows = []
    for spec in specs:
        row_name = spec["name"]
        if spec.get("stretch") and row_name in stretch_notes:
            # signoff prints a stretch row as a note, `stretch row NAME, STATUS: TEXT`
            m = stretch_notes[row_name]
            item, text = {"status": m["status"]}, m["text"]
        else:
            if row_name not in items:
                raise DatasheetError(f"{name}: row {row_name} of signoff/{name}.toml is not an "
                                     "item of the report's spec check")
            item = items[row_name]
            text = item.get("text", "")
        value = figures.get(f"spec.{row_name}", figures.get(f"spec.{row_name}.schematic"))
        m = _ITEM.match(text)
        if (m is None) != (value is None):
            raise DatasheetError(f"{name}: row {row_name}: the report's figure {value} and its "
                                 f"text {text!r} disagree")
        corner = ""
        if m:
            if not math.isclose(float(m["value"]), value, rel_tol=1e-6, abs_tol=1e-300):
                raise DatasheetError(f"{name}: row {row_name}: figure {value} against "
                                     f"{m['value']} in its text")
            if m["bar"] != bar_text(spec):
                raise DatasheetError(f"{name}: row {row_name}: bar {m['bar']!r} in the report, "
                                     f"{bar_text(spec)!r} in signoff/{name}.toml")
            corner = f"at {m['where']}"
        bench = spec.get("figure", "").split(".")[0]
        source = _row_source(spec_dir, row_name, bench, value is not None, values)
        if value is not None and not spec.get("stretch"):
            # signoff notes the schematic cells of the rows it judges, and judges no stretch row
            on_schematic |= bench_cells(spec_dir, bench)[1]
        rows.append(Row(name, row_name, spec.get("about", row_name), value, spec.get("unit", ""),
                        bar_text(spec), _status(item, spec, value), corner, source, commit))
    if on_schematic != noted:
        raise DatasheetError(f"{name}: the run folders simulated {sorted(on_schematic) or 'no'} "
                             f"schematic cells, the report's notes name {sorted(noted) or 'none'}")
    return rows, report["verdict"]


def _row_source(spec_dir, row_name, bench, measured, values):
    if bench == "model":
        if not (spec_dir / bench).is_dir():
            return "model vs. circuit, not run"
        return f"model vs. circuit ({source_text(*bench_cells(spec_dir, bench))})"
    if not measured:
        return "not measured"
    extracted, schematic = bench_cells(spec_dir, bench)
    words = values.get(row_name)
    if not words:
        raise DatasheetError(f"row {row_name}: no value in {spec_dir / 'values.csv'}")
    if words <= {"layout", "configured"} and schematic or words == {"schematic"} and not schematic:
        raise DatasheetError(f"row {row_name}: values.csv says {sorted(words)}, the run folders "
                             f"of bench {bench} hold schematic cells {sorted(schematic)}")
    if not words <= {"layout", "schematic", "configured"}:
        raise DatasheetError(f"row {row_name}: netlist {sorted(words)} in values.csv")
    return source_text(extracted, schematic)


def build_table(root, commit=""):
    """Every configuration's rows and verdicts. Every report is read first, then the locked rows
    are looked for in the top one, then each configuration's rows are checked against its run."""
    names = configurations(root)
    reports = {name: load_report(root, name) for name in names}
    check_locked(root, reports[TOP])
    rows, verdicts = [], {}
    for name in names:
        found, verdicts[name] = config_rows(root, name, commit)
        rows += found
    return rows, verdicts


def check_locked(root, report):
    """Every [[spec]] row of the locked limits is in the top report's spec check: a binding row
    as an item, a stretch row as signoff's note (signoff judges no stretch row)."""
    specs = load_toml(root, str(LOCKED)).get("spec", [])
    if not specs:
        raise DatasheetError(f"{LOCKED} has no [[spec]] row")
    items = {item.get("name") for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes", [])
    stretch = {m["name"] for m in map(_STRETCH.match, notes) if m}
    for spec in specs:
        if spec["name"] not in items and not (spec.get("stretch") and spec["name"] in stretch):
            raise DatasheetError(f"locked row {spec['name']} ({LOCKED}) is missing from the "
                                 f"{TOP} report's spec check")


def circuit_commit(root):
    """The last commit that touched the circuit, its benches, its sign-off or this Python."""
    try:
        out = subprocess.run(["git", "log", "-1", "--format=%h", "--", *COMMIT_PATHS], cwd=root,
                             capture_output=True, text=True, check=True).stdout.strip()
    except OSError as exc:
        raise DatasheetError(f"git log of the circuit's commit failed: {exc}") from exc
    except subprocess.CalledProcessError as exc:
        raise DatasheetError(f"git log of the circuit's commit failed in {root}: "
                             f"{exc.stderr.strip()}") from exc
    if not out:
        raise DatasheetError(f"git log found no commit touching {' '.join(COMMIT_PATHS)}")
    return out


# ---------------------------------------------------------------- the table in markdown

def _cell(text):
    return str(text).replace("|", r"\|")


def table_lines(rows):
    lines = ["| " + " | ".join(TABLE_HEAD) + " |", "|---" * len(TABLE_HEAD) + "|"]
    lines += ["| " + " | ".join(map(_cell, row.cells())) + " |" for row in rows]
    return lines


def split_row(line):
    """The cells of one Markdown table line ('|' inside a cell is written '\\|')."""
    return [c.strip().replace(r"\|", "|") for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def figure_fault(label, old, now, slack=0.0):
    """A line saying how a figure moved from its committed text `old` to `now` by more than 1%
    (plus `slack`, relative, for a figure written to fewer digits), or None. Texts may carry
    a unit after the number; an empty one is no figure."""
    if (old == "") != (now == ""):
        return f"{label}: figure {old or 'none'} committed, {now or 'none'} now"
    if not old:
        return None
    try:
        before = float(old.split()[0])
    except ValueError:
        return f"{label}: committed figure {old!r} is not a number"
    after = float(now.split()[0])
    if abs(after - before) > TOLERANCE * abs(before) + slack * abs(after):
        moved = "" if before == 0 else f" ({(after - before) / abs(before):+.2%})"
        return (f"{label}: figure {before:g} committed, {after:g} now{moved}, more than "
                f"{TOLERANCE:.0%}")
    return None


def parse_table(text, where):
    """The rows of the datasheet's table, as {(config, row): {column: text}}."""
    head = "| " + " | ".join(TABLE_HEAD) + " |"
    lines = text.splitlines()
    if lines.count(head) != 1:
        raise DatasheetError(f"{where}: no table of results (its header line) or more than one")
    start = lines.index(head) + 2
    found = {}
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        cells = split_row(line)
        if len(cells) != len(TABLE_HEAD):
            raise DatasheetError(f"{where}: table line with {len(cells)} cells: {line!r}")
        entry = dict(zip(TABLE_HEAD, cells))
        key = entry["Configuration"], entry["Row"]
        if key in found:
            raise DatasheetError(f"{where}: row {key[1]} of {key[0]} twice")
        found[key] = entry
    if not found:
        raise DatasheetError(f"{where}: the table of results has no row")
    return found


def compare(committed, rows):
    """The differences of a new table from the committed one, one line each; empty when none."""
    faults = []
    new = {row.key: dict(zip(TABLE_HEAD, row.cells())) for row in rows}
    for key in committed.keys() - new.keys():
        faults.append(f"{key[0]}:{key[1]}: in the committed datasheet, not in the run")
    for key in new.keys() - committed.keys():
        faults.append(f"{key[0]}:{key[1]}: in the run, not in the committed datasheet")
    for key in sorted(committed.keys() & new.keys()):
        old, now = committed[key], new[key]
        label = f"{key[0]}:{key[1]}"
        fault = figure_fault(label, old["Figure"], now["Figure"])
        if fault:
            faults.append(fault)
        for column in ("Status", "Source", "Unit", "Bar"):
            if old[column] != now[column]:
                faults.append(f"{label}: {column.lower()} {old[column]!r} committed, "
                              f"{now[column]!r} now")
    return faults


# ---------------------------------------------------------------- the README's table

def spec_rows(root, rows):
    """The rows of the top configuration that are the specification's (the locked limits), in
    the locked file's order."""
    names = [spec["name"] for spec in load_toml(root, str(LOCKED)).get("spec", [])]
    top = {row.name: row for row in rows if row.config == TOP}
    missing = [n for n in names if n not in top]
    if missing:
        raise DatasheetError(f"locked rows {', '.join(missing)} are not rows of {TOP}")
    return [top[n] for n in names]


def readme_cells(row):
    figure = "" if row.figure is None else f"{row.figure:.4g} {row.unit}".strip()
    where = row.corner.removeprefix("at ")
    return (row.name, row.about, figure, f"{row.bar} {row.unit}".strip(), where, row.source,
            row.status)


def readme_table(rows):
    lines = ["| " + " | ".join(README_HEAD) + " |", "|---" * len(README_HEAD) + "|"]
    lines += ["| " + " | ".join(map(_cell, readme_cells(row))) + " |" for row in rows]
    return lines


def readme_block(text, where):
    """(before, table lines, after) of README.md around its results table; the two marker lines
    must be there once each, in order."""
    lines = text.splitlines()
    if lines.count(README_BEGIN) != 1 or lines.count(README_END) != 1:
        raise DatasheetError(f"{where}: the results table's marker lines are missing or twice")
    a, b = lines.index(README_BEGIN), lines.index(README_END)
    if b < a:
        raise DatasheetError(f"{where}: the results table's end marker comes first")
    return lines[:a + 1], lines[a + 1:b], lines[b:]


def write_readme(root, rows):
    path = root / README
    before, _, after = readme_block(read_text(path, "README"), path)
    path.write_text("\n".join(before + readme_table(rows) + after) + "\n")


def compare_readme(root, rows):
    """The differences of the README's table from the rows of a new run, one line each."""
    path = root / README
    _, table, _ = readme_block(read_text(path, "README"), path)
    head = "| " + " | ".join(README_HEAD) + " |"
    if not table or table[0] != head:
        return [f"{README}: its results table has no header line"]
    committed = {}
    for line in table[2:]:
        cells = split_row(line)
        if len(cells) != len(README_HEAD):
            return [f"{README}: table line with {len(cells)} cells: {line!r}"]
        committed[cells[0]] = dict(zip(README_HEAD, cells))
    faults = []
    new = {row.name: dict(zip(README_HEAD, readme_cells(row))) for row in rows}
    for name in committed.keys() ^ new.keys():
        faults.append(f"{README}: row {name} in {'it' if name in committed else 'the run'} only")
    for name in sorted(committed.keys() & new.keys()):
        old, now = committed[name], new[name]
        # the README prints four digits: its rounding is allowed on top of the 1%
        fault = figure_fault(f"{README}: {name}", old["Figure"], now["Figure"], slack=5e-4)
        if fault:
            faults.append(fault)
        for column in ("Bar", "Source", "Status"):
            if old[column] != now[column]:
                faults.append(f"{README}: {name}: {column.lower()} {old[column]!r} committed, "
                              f"{now[column]!r} now")
    return faults


# ---------------------------------------------------------------- curve files

_TC = re.compile(r"^tc: code (?P<code>\d+), vout\(T\) (?P<pairs>.+)$")
_TRIM = re.compile(r"^trim_transfer: code=(\S+) circuit_v=(\S+) model_v=(\S+)\s*$")
_VOUT_T = re.compile(r"^vout_t: temp=(\S+) circuit_v=(\S+) model_v=(\S+)\s*$")


def parse_tc_log(path):
    """(code, temps, vouts) from the tc command bench's log: one line `tc: code N, vout(T) T:V ...`
    over -40 to 125 C."""
    text = read_text(path, "tc log")
    found = [m for m in map(_TC.match, text.splitlines()) if m]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines `tc: code N, vout(T) ...`, need one")
    temps, vouts = [], []
    for pair in found[0]["pairs"].split():
        t, sep, v = pair.partition(":")
        try:
            temps.append(float(t))
            vouts.append(float(v))
        except ValueError as exc:
            raise DatasheetError(f"{path}: {pair!r} is not TEMP:VOLTS") from exc
        if not sep or not math.isfinite(vouts[-1]):
            raise DatasheetError(f"{path}: {pair!r} is not TEMP:VOLTS")
    if len(temps) < 2 or min(temps) > -40 or max(temps) < 125 or sorted(temps) != temps:
        raise DatasheetError(f"{path}: Vout(T) does not run in order from -40 to 125 C")
    return int(found[0]["code"]), temps, vouts


def parse_model_log(path):
    """The model bench's log: ({code: (circuit_v, model_v)} for codes 0 to 31 and
    {temp: (circuit_v, model_v)} over -40 to 125 C). Each line must read in full."""
    text = read_text(path, "model log")
    codes, temps = {}, {}
    for lineno, line in enumerate(text.splitlines(), 1):
        for prefix, pattern, into, what in (("trim_transfer:", _TRIM, codes, "code"),
                                            ("vout_t:", _VOUT_T, temps, "temp")):
            if not line.startswith(prefix):
                continue
            m = pattern.match(line)
            if not m:
                raise DatasheetError(f"{path}:{lineno}: garbled line {line!r}")
            try:
                key, circuit, model = (float(g) for g in m.groups())
            except ValueError as exc:
                raise DatasheetError(f"{path}:{lineno}: not a number in {line!r}") from exc
            if not all(map(math.isfinite, (key, circuit, model))):
                raise DatasheetError(f"{path}:{lineno}: not finite: {line!r}")
            if key in into:
                raise DatasheetError(f"{path}:{lineno}: {what} {key:g} twice")
            into[key] = (circuit, model)
    if sorted(codes) != list(range(32)):
        raise DatasheetError(f"{path}: trim_transfer lines for codes {sorted(codes)}, need 0 to 31")
    if len(temps) < 2 or min(temps) > -40 or max(temps) < 125:
        raise DatasheetError(f"{path}: vout_t lines do not run from -40 to 125 C")
    return codes, dict(sorted(temps.items()))


def read_curve(path, nvec, layout=None):
    """A wrdata file of nvec vectors, in the layout that its deck writes ("pairs" or "single
    scale"; either when None); a missing or garbled one is an error of the datasheet."""
    try:
        return read_wrdata(path, nvec, layout=layout)
    except SimError as exc:
        raise DatasheetError(f"curve file: {exc}") from exc


def settling_mode(t, vdd, sm):
    """The settling mode on a start-up record, as benches/startup_post.py reads it for its
    mode_us and mode_end_us: the last interval in which the mode line sm stands above half the
    present supply, v(vdd)/2, as (start, end), end None when the mode has not ended by the
    record's end; None when sm is never above it."""
    if not (sm > 0.5 * vdd).any():
        return None
    try:
        return last_interval_above(t, sm, 0.5 * vdd)
    except SimError as exc:
        raise DatasheetError(f"start-up record: {exc}") from exc


def mode_words(mode, scale, unit):
    """The settling mode in a start-up panel's title."""
    if mode is None:
        return "no settling mode (sm never above vdd/2)"
    start, end = mode
    if end is None:
        return f"settling mode from {start * scale:.3g} {unit}, not ended in the record"
    return f"settling mode {(end - start) * 1e6:.1f} us"


# ---------------------------------------------------------------- curves

@dataclass
class Curve:
    png: str
    title: str
    files: list
    source: str
    drawn: bool = True
    why: str = ""


def _figure(nrows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, nrows, figsize=(8, 5), dpi=80)
    return plt, fig, axes


def _save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=80, metadata={"Software": None})
    plt.close(fig)
    size = path.stat().st_size
    if size > PNG_MAX_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, over the datasheet's {PNG_MAX_BYTES}")


def _rel(root, path):
    return str(path.relative_to(root))


def curves(root, docs, draw=True):
    """Reads every curve's files (an error if one is missing or garbled, but for the model's log
    while the model bench has not run) and, with draw, writes the PNGs into docs."""
    spec = root / "build" / "signoff" / TOP / "spec"
    conf = load_toml(root, f"signoff/{TOP}.toml")
    corners = [c["name"] for c in conf.get("corner", [])]
    tc_corners = next((s.get("corners", corners) for s in conf.get("spec", [])
                       if s["name"] == "tc_corner"), None)
    if not corners or not tc_corners:
        raise DatasheetError(f"signoff/{TOP}.toml: no corners, or no tc_corner row")
    made = []

    def src(bench, folders):
        found = {run_cells(f) for f in folders}
        if len(found) != 1:
            raise DatasheetError(f"bench {bench}: the curve's runs simulated different netlists")
        return source_text(*found.pop())

    # Vout(T) after trim, from the tc bench's log at its corners
    files = [spec / "tc" / c / "command.log" for c in tc_corners]
    data = [parse_tc_log(f) for f in files]
    made.append(Curve("datasheet_vout_t.png", "Vout(T) after trim at " + ", ".join(tc_corners),
                      files, src("tc", [f.parent for f in files])))
    if draw:
        plt, fig, ax = _figure()
        for c, (code, t, v) in zip(tc_corners, data):
            ax.plot(t, [x * 1e3 for x in v], label=f"{c}, code {code}")
        ax.set(xlabel="temperature (C)", ylabel="Vout (mV)", title="Vout after trim, -40 to 125 C")
        ax.grid(True, alpha=0.3)
        ax.legend()
        _save(plt, fig, docs / made[-1].png)

    # output noise density at every corner
    files = [spec / "noise" / c / "noise.txt" for c in corners]
    data = [read_curve(f, 1) for f in files]
    made.append(Curve("datasheet_noise.png", "Output noise density at " + ", ".join(corners),
                      files, src("noise", [f.parent for f in files])))
    if draw:
        plt, fig, ax = _figure()
        for c, (f, (vn,)) in zip(corners, data):
            ax.loglog(f, vn * 1e9, label=c)
        ax.set(xlabel="frequency (Hz)", ylabel="output noise (nV/sqrt(Hz))",
               title="Output noise density, 10 Hz to 100 kHz")
        ax.grid(True, alpha=0.3)
        ax.legend()
        _save(plt, fig, docs / made[-1].png)

    # PSRR against frequency at typical, trim codes 0, 16 and 31
    codes = (0, 16, 31)
    files = [spec / "psrr" / f"tt_code_{c}" / "psrr.txt" for c in codes]
    data = [read_curve(f, 1) for f in files]
    made.append(Curve("datasheet_psrr.png", "PSRR against frequency at tt, codes 0, 16 and 31",
                      files, src("psrr", [f.parent for f in files])))
    if draw:
        plt, fig, ax = _figure()
        for c, (f, (p,)) in zip(codes, data):
            ax.semilogx(f, p, label=f"code {c}")
        ax.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)",
               title="PSRR at tt, supply through 10 ohm")
        ax.grid(True, alpha=0.3)
        ax.legend()
        _save(plt, fig, docs / made[-1].png)

    # loop gain and phase at typical, 10 and 50 pF
    loads = ("10p", "50p")
    files = [spec / "loop" / f"tt_cload_{c}" / "loop.txt" for c in loads]
    data = [read_curve(f, 2) for f in files]
    made.append(Curve("datasheet_loop.png", "Loop gain and phase at tt, 10 and 50 pF",
                      files, src("loop", [f.parent for f in files])))
    if draw:
        plt, fig, (a1, a2) = _figure(2)
        for c, (f, (g, ph)) in zip(loads, data):
            a1.semilogx(f, g, label=f"{c}F")
            a2.semilogx(f, ph, label=f"{c}F")
        a1.set(xlabel="frequency (Hz)", ylabel="loop gain (dB)", title="Loop gain at tt")
        a2.set(xlabel="frequency (Hz)", ylabel="loop phase (deg)", title="Loop phase at tt")
        for a in (a1, a2):
            a.grid(True, alpha=0.3)
            a.legend()
        _save(plt, fig, docs / made[-1].png)

    # start-up from both supply ramps at typical, the settling mode shaded: the deck writes
    # v(vout) v(vdd) v(sm) in pairs (benches/startup.sp)
    ramps = (("1e-06", 1e6, "us"), ("0.001", 1e3, "ms"))
    files = [spec / "startup" / f"tt_tramp_{r}" / "startup.txt" for r, _, _ in ramps]
    data = [read_curve(f, 3, layout="pairs") for f in files]
    modes = [settling_mode(t, vdd, sm) for t, (_, vdd, sm) in data]
    made.append(Curve("datasheet_startup.png", "Start-up at tt from 1 us and 1 ms supply ramps, "
                      "the settling mode shaded (its last interval with the mode line sm above half the "
                      "supply)",
                      files, src("startup", [f.parent for f in files])))
    if draw:
        plt, fig, axes = _figure(2)
        for a, (r, scale, unit), (t, (vout, vdd, _)), mode in zip(axes, ramps, data, modes):
            if mode is not None:
                start, end = mode
                a.axvspan(start * scale, (t[-1] if end is None else end) * scale,
                          color="tab:green", alpha=0.15, lw=0, label="settling mode")
            a.plot(t * scale, vdd, label="vdd")
            a.plot(t * scale, vout, label="vout")
            a.set(xlabel=f"time ({unit})", ylabel="V",
                  title=f"{float(r) * scale:g} {unit} ramp\n{mode_words(mode, scale, unit)}")
            a.grid(True, alpha=0.3)
            a.legend()
        _save(plt, fig, docs / made[-1].png)

    # trim transfer and Vout(T), the model against the circuit, from the model bench's log
    path = spec / "model" / "tt" / "command.log"
    report = load_report(root, TOP)
    measured = "spec.model_match" in report.get("figures", {})
    if not path.exists() and not measured:
        made.append(Curve("datasheet_trim.png", "Trim transfer and Vout(T) at tt, model and "
                          "circuit", [path], "model vs. circuit", drawn=False,
                          why="not yet drawn: the model bench has not run (row model_match is "
                          "open in signoff/pending), so its log is missing"))
        if draw and (docs / made[-1].png).exists():
            (docs / made[-1].png).unlink()
        return made
    codes_v, temps_v = parse_model_log(path)
    made.append(Curve("datasheet_trim.png", "Trim transfer and Vout(T) at tt, model and circuit",
                      [path], "model vs. circuit (" + src("model", [path.parent]) + ")"))
    if draw:
        plt, fig, (a1, a2) = _figure(2)
        k = sorted(codes_v)
        a1.plot(k, [codes_v[c][0] for c in k], "o", ms=3, label="circuit")
        a1.plot(k, [codes_v[c][1] for c in k], label="model")
        a1.set(xlabel="trim code", ylabel="Vout at 27 C (V)", title="Trim transfer at tt")
        t = list(temps_v)
        a2.plot(t, [temps_v[x][0] * 1e3 for x in t], "o", ms=3, label="circuit")
        a2.plot(t, [temps_v[x][1] * 1e3 for x in t], label="model")
        a2.set(xlabel="temperature (C)", ylabel="Vout (mV)", title="Vout(T) at tt")
        for a in (a1, a2):
            a.grid(True, alpha=0.3)
            a.legend()
        _save(plt, fig, docs / made[-1].png)
    return made


# ---------------------------------------------------------------- the text

PIN_ROLES = {
    "vdd": "supply, 1.62 to 1.98 V, fed through 10 ohm",
    "vss": "ground",
    "vout": "reference output, {vnom:.4f} V nominal; load 10 pF + 100 kohm",
    "trim4": "trim code, most significant bit (static level, vdd or vss)",
    "trim3": "trim code bit 3 (static level)",
    "trim2": "trim code bit 2 (static level)",
    "trim1": "trim code bit 1 (static level)",
    "trim0": "trim code, least significant bit (static level)",
}


def ports(root):
    path = root / "ip" / "vintor_bgr.sp"
    m = re.search(r"^\.subckt\s+vintor_bgr\s+(.+)$", read_text(path, "top level"),
                  re.MULTILINE | re.IGNORECASE)
    if not m:
        raise DatasheetError(f"{path}: no `.subckt vintor_bgr` line")
    found = m.group(1).split()
    if found != list(PIN_ROLES):
        raise DatasheetError(f"{path}: ports {found}, the datasheet knows {list(PIN_ROLES)}")
    return found


def trim_range(root):
    """Vout at codes 0 and 31 at tt, the psrr bench's operating point (vout_op_v), and the
    source of those runs."""
    ends, folders = [], []
    for code in (0, 31):
        folders.append(root / "build" / "signoff" / TOP / "spec" / "psrr" / f"tt_code_{code}")
        path = folders[-1] / "run.log"
        try:
            ends.append(parse_figures(read_text(path, "psrr run log"), ["vout_op_v"])["vout_op_v"])
        except SimError as exc:
            raise DatasheetError(f"{path}: {exc}") from exc
    if any(isinstance(v, list) for v in ends):
        raise DatasheetError("vout_op_v printed twice in a psrr run log at tt")
    found = {run_cells(folder) for folder in folders}
    if len(found) != 1:
        raise DatasheetError("the psrr runs at tt simulated different netlists")
    return (*ends, source_text(*found.pop()))


def render(root, rows, verdicts, made, commit):
    vnom = read_vnom(root / "ip" / "vintor_nominal.spi")
    lo, hi, lo_hi_source = trim_range(root)
    runs = ", ".join(f"`signoff run signoff/{n}.toml`" for n in verdicts)
    out = [
        "# Vintor datasheet",
        "",
        "Generated by vintor/datasheet.py (`make datasheet`) from the whole runs named below "
        "(each configuration's build/signoff/NAME/report.json); do not edit by hand. "
        "`python3 -m vintor.datasheet --check` rebuilds the table from a new whole run and fails "
        "where a figure moved by more than 1%.",
        "",
        f"Circuit commit: `{commit}` (`git log -1 --format=%h -- {' '.join(COMMIT_PATHS)}`).",
        "",
        "| Configuration | Run | Verdict |",
        "|---|---|---|",
        *[f"| {n} | `signoff run signoff/{n}.toml` | SIGNOFF {v} |" for n, v in verdicts.items()],
        "",
        "## What it is",
        "",
        "Vintor is a bandgap voltage reference of about 1.23 V for SKY130 (sky130A). It feeds the "
        "core-rail LDOs and the supply-droop monitor of an inference accelerator, which pass its "
        "noise straight on, so it is built for low noise: a Kuijk core whose two-stage error "
        "amplifier drives both diode-resistor legs itself, with no current mirrors; the legs run "
        "at I1 = 2*I2 (7.3 and 3.65 uA), which brings the amplifier's noise gain down to about 9; "
        "the amplifier's input pair is pfet_01v8_lvt, sized for offset and flicker noise. The "
        "amplifier's bias is taken from Vout, a bleed-and-kick circuit starts the core and then "
        "lets go, after which the amplifier's loop runs wider for a bounded time (the settling "
        "mode, on the mode line sm) and then returns to the low-noise loop, and five static "
        "pins trim the PTAT resistor in 32 steps of about 5.1 mV. "
        "These are the design's values; the measured figures are in the table below. "
        f"Nominal Vout {vnom:.4f} V, the typical Vout at 27 C and 1.8 V at the code of least box "
        "TC: held in ip/vintor_nominal.spi, from the nominal bench (`make nominal`, through "
        "`signoff sim` at tt) as docs/nominal.md records it.",
        "",
        "## Pins",
        "",
        "Ports of the top level, ip/vintor_bgr.sp, in order:",
        "",
        "| Pin | Role |",
        "|---|---|",
        *[f"| {p} | {PIN_ROLES[p].format(vnom=vnom)} |" for p in ports(root)],
        "",
        "The trim code is trim4..trim0 as a binary number, 0 to 31; a higher code raises Vout. "
        f"At tt the code spans {lo:.4f} V (code 0) to {hi:.4f} V (code 31), "
        f"{(hi - lo) / 31 * 1e3:.2f} mV a step on average (the psrr bench's operating point in "
        f"`signoff run signoff/{TOP}.toml`, {lo_hi_source}).",
        "",
        "## Operating conditions",
        "",
        "| Quantity | Range |",
        "|---|---|",
        "| Supply | 1.62 to 1.98 V, fed through 10 ohm, ramps of 1 us to 1 ms |",
        "| Temperature | -40 to 125 C |",
        "| Load | 10 pF + 100 kohm (the loop rows also at 50 pF) |",
        "| Trim pins | static levels, no clock |",
        "",
        "## Results",
        "",
        f"Every row of every configuration ({runs}), one line each. Figure: the row's worst value "
        "over its corners, samples and sweeps, with the corner where it fell. Source: "
        "\"extracted\" is the drawn layout's extracted netlist; \"schematic, with the drawn "
        f"leaves extracted\" is the whole circuit with {', '.join(LEAVES_DRAWN)} extracted and "
        "the undrawn blocks (amplifier around its pair, bias, start-up, trim switches, top-level "
        "wiring) from their SPICE netlists with estimated wire loads; \"model vs. circuit\" "
        "compares the Python model with that circuit. Status: met; not met; not measured; "
        f"\"{PENDING}\" where the row stands in signoff/pending with its reason; a stretch row "
        "gates nothing. Configuration NAME is the run `signoff run signoff/NAME.toml` in the "
        "list above. Circuit: the commit above.",
        "",
        *table_lines(rows),
        "",
        "## Curves",
        "",
        f"Each from the run folders of `signoff run signoff/{TOP}.toml` (build/signoff/{TOP}/"
        "spec/BENCH/CORNER/), nominal runs only.",
        "",
    ]
    for c in made:
        files = ", ".join(_rel(root, f) for f in c.files)
        if c.drawn:
            out += [f"![{c.title}]({c.png})", "",
                    f"{c.title}: {files}; `signoff run signoff/{TOP}.toml`; {c.source}.", ""]
        else:
            out += [f"{c.title}: {c.why} ({files}).", ""]
    out += [
        "## Layout",
        "",
        "The three drawn leaves (pictures by layout/png.py, `make layout-png`, from the layout "
        "that layout/core.py draws; each leaf signed off alone by "
        + ", ".join(f"`signoff run signoff/{leaf}.toml`" for leaf in LEAVES_DRAWN) + "):",
        "",
    ]
    for pic in LAYOUT_PICTURES:
        if not (root / pic).is_file():
            raise DatasheetError(f"layout picture {pic} is missing (`make layout-png`)")
        out += [f"![{Path(pic).stem}]({Path(pic).name})", ""]
    return "\n".join(out)


# ---------------------------------------------------------------- commands

def generate(root, commit=None):
    """Reads every report and curve file first, so that nothing is written when one is refused."""
    rows, verdicts = build_table(root)
    docs = root / DATASHEET.parent
    curves(root, docs, draw=False)
    commit = circuit_commit(root) if commit is None else commit
    for row in rows:
        row.commit = commit
    docs.mkdir(exist_ok=True)
    made = curves(root, docs)
    text = render(root, rows, verdicts, made, commit)
    top_rows = spec_rows(root, rows)
    readme_block(read_text(root / README, "README"), root / README)
    (root / DATASHEET).write_text(text + "\n")
    write_readme(root, top_rows)
    missed = [r for r in rows if not r.status.startswith("met")]
    print(f"datasheet: wrote {DATASHEET} ({len(rows)} rows, {len(missed)} not met) and "
          f"{sum(c.drawn for c in made)} curves from the whole runs of "
          f"{', '.join(verdicts)}")
    for c in made:
        if not c.drawn:
            print(f"datasheet: {c.png}: {c.why}")


def check(root):
    """Compares the table with the committed one; reads the curve files too, so that a bench
    that stopped writing one fails here and not at the next `make datasheet`. Writes nothing."""
    rows, _ = build_table(root)
    curves(root, root / DATASHEET.parent, draw=False)
    path = root / DATASHEET
    committed = parse_table(read_text(path, "committed datasheet"), path)
    faults = compare(committed, rows) + compare_readme(root, spec_rows(root, rows))
    for fault in faults:
        print(f"datasheet check: {fault}")
    if faults:
        raise DatasheetError(f"{len(faults)} differences from the committed {DATASHEET}")
    print(f"datasheet check: {len(rows)} rows, every figure within {TOLERANCE:.0%} of "
          f"{DATASHEET} and of the table in {README}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vintor.datasheet", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--check", action="store_true",
                        help="compare the table with the committed datasheet; write nothing")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    args = parser.parse_args(argv)
    try:
        (check if args.check else generate)(args.root.resolve())
    except (DatasheetError, SimError) as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
