"""psrr_paths: command bench. Each supply path's share of the whole circuit's supply rejection
at DC (1 Hz), 100 kHz and 1 MHz (vintor/supply_paths.py says how the supply is cut into
paths: the bias cell, each device of the amplifier on vdd, the trim switches' gate buffers,
the start-up). No row: `make psrr-paths CORNER=ss_hot CODES=16,31`.

It runs the whole circuit as the psrr deck has it (supply through 10 ohm, 10 pF + 100 kohm, trim
pins from {code}, the same starting guess) and keeps its operating point. Then one deck, one
operating point and one AC sweep: the whole circuit again; a quiet twin of it with no AC
source, whose supply node, buffered, feeds the paths their DC level; and one copy of the top
level a path (its supply cut into paths, its own 10 pF + 100 kohm and pins), in which that path
alone has an AC source on top of the quiet supply. Every node of every copy starts at the whole
circuit's solution, so they are solved together and share one operating point (an analysis a
path would let each one wander within ngspice's tolerance: at ss_cold, code 0 that moved the
figures by 2%; docs/failures/paths-bench-operating-point.md).

Prints on stdout psrr_db, psrr_100k_db and psrr_1m_db of the whole circuit, sum_db,
sum_100k_db and sum_1m_db of the paths' shares added as complex numbers (each path's
v(vout)/v(its source) times v(vdd)/v(sup) of the whole circuit), and for each path <name>_db,
<name>_100k_db and <name>_1m_db (the PSRR that path alone would give: -20 log10 of its share).
The table (paths.md in SIGNOFF_DIR, and stderr) adds each share's part of the whole,
Re(share / whole), which adds up to 1 over the paths. Exits non-zero when a simulation fails,
when a copy's operating point is not the whole circuit's (Vout within 1 uV), or when the sum
misses the whole by more than 0.1% of the largest term (the whole or a share: where the paths
nearly cancel, the whole is far smaller than its terms). At ngspice's own tolerance, as in the
psrr deck.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vintor.bench import (DESIGN_FILES, FIXTURE_FILE, NODESET, BenchEnv, emit,  # noqa: E402
                          run_main, working_state)
from vintor.errors import SimError  # noqa: E402
from vintor.ngspice import Session  # noqa: E402
from vintor.supply_paths import TOP_COPY, psrr_db, split_top  # noqa: E402

# the psrr deck's defaults (benches/psrr.sp): code 16 unless a row or --at sets it
DEFAULT_CODE = 16
SWEEP = "ac dec 10 1 100meg"
POINTS = (("", 1.0), ("_100k", 1e5), ("_1m", 1e6))
# the copy is the same circuit: its operating point and its sum must be the whole's
VOUT_MATCH_V = 1e-6
# the whole circuit solved again beside its copies, from its own solution: within 0.1 mV
VOUT_RESOLVE_V = 1e-4
# |sum - whole| against the largest of the whole and the shares (the paths may nearly cancel,
# and the sweep solves each to about 1e-4 of its own size)
SUM_MATCH = 1e-3


def deck(env, title, body, includes):
    """A deck on signoff's header and leaf cells, the bench fixture, the psrr deck's parameters;
    the code is the header's when signoff sets it, else the default."""
    lines = [f"* {title}", f".include {env.header}", f".include {env.netlist}"]
    lines += [f".include {p}" for p in includes]
    code = "" if os.environ.get("SIGNOFF_CODE", "").strip() else f" code={DEFAULT_CODE}"
    lines += [f".include {env.root / FIXTURE_FILE}", f".param tramp=1e-6 cload=10p{code}"]
    return "\n".join(lines + body + [".end", ""])


def read_code():
    raw = os.environ.get("SIGNOFF_CODE", "").strip()
    if raw == "":
        return DEFAULT_CODE
    value = float(raw)
    if value != int(value) or not 0 <= value <= 31:
        raise SimError(f"SIGNOFF_CODE = {raw!r} is not a trim code")
    return int(value)


def complex_vector(s, expr):
    s.command(f"let pp_re = real({expr})")
    s.command(f"let pp_im = imag({expr})")
    return [complex(r, i) for r, i in zip(s.vector("pp_re"), s.vector("pp_im"))]


def real_vector(s, expr):
    s.command(f"let pp_re = real({expr})")
    return list(s.vector("pp_re"))


def pick(freq, target):
    hits = [i for i, f in enumerate(freq) if abs(f - target) <= 1e-6 * target]
    if len(hits) != 1:
        raise SimError(f"the sweep has {len(hits)} points at {target:g} Hz")
    return hits[0]


def node_voltages(s):
    """Every node voltage of the present operating point, by name (no branch currents)."""
    values = {}
    for line in s.command("print all"):
        text = line[len("stdout "):] if line.startswith("stdout ") else line
        if " = " not in text:
            continue
        name, _, value = text.partition(" = ")
        name = name.strip()
        if "#" in name or name.startswith("@"):
            continue
        try:
            values[name] = float(value)
        except ValueError:
            continue
    if "vout" not in values or "xdut.a" not in values:
        raise SimError("the operating point's node voltages could not be read")
    return values


def nodesets(solution, copies):
    """.nodeset lines that start each copy (prefix, {top-level node: its name there}) at the
    whole circuit's solution."""
    lines = []
    for prefix, top in copies:
        sets = []
        for name, value in solution.items():
            if name.startswith("xdut."):
                sets.append(f"v({prefix}{name[len('xdut.'):]})={value!r}")
            elif name in top:
                sets.append(f"v({top[name]})={value!r}")
        lines += [".nodeset " + " ".join(sets[i:i + 8]) for i in range(0, len(sets), 8)]
    return lines


def check_working(s, where, prefix="xdut."):
    vout = s.value("v(vout)")
    working_state(vout, s.value(f"v({prefix}a)"), s.value(f"v({prefix}b)"), where)
    return vout


def main():
    env = BenchEnv.from_environ()
    code = read_code()
    env.dir.mkdir(parents=True, exist_ok=True)
    top = (env.root / "ip" / "vintor_bgr.sp").read_text()
    ea = (env.root / "ip" / "vintor_ea.sp").read_text()
    copy_text, ports, paths, _ = split_top(top, ea)
    (env.dir / "paths_copy.sp").write_text(
        "* psrr_paths: ip/vintor_ea.sp and ip/vintor_bgr.sp with the supply cut into paths "
        "(vintor/supply_paths.py)\n" + copy_text)
    whole = [
        "* the whole circuit, as the psrr deck has it (benches/fixture.spi around the top level)",
        "vsup sup 0 dc {vdd} ac 1",
        "xdut vdd vss vout t4 t3 t2 t1 t0 vintor_bgr",
        f".nodeset {NODESET}",
    ]
    design = [env.root / rel for rel in DESIGN_FILES]
    (env.dir / "whole.sp").write_text(deck(env, "psrr_paths: the whole circuit", whole, design))
    s = Session(env.dir, "ngspice.log")
    s.source(env.dir / "whole.sp")
    s.analysis("op")
    check_working(s, f"whole circuit, code {code}")
    solution = node_voltages(s)

    # the whole circuit again, its quiet twin and one copy a path, all started from the
    # whole circuit's solution, so that they converge to it together
    body = whole[:-1] + [
        "* a quiet twin of the whole circuit, with no AC source: its supply node vddq sits at the",
        "* whole circuit's DC level, and buffered (vddb) it feeds every path of the copies",
        "vsupq supq 0 dc {vdd}",
        "rsupq supq vddq 10",
        "xq vddq vss qvout qt4 qt3 qt2 qt1 qt0 vintor_bgr",
        "rlq qvout vss 100k",
        "clq qvout vss {cload}",
    ]
    body += [f"rq{k} t{k}s qt{k} 1k" for k in (4, 3, 2, 1, 0)]
    body.append("eq vddb 0 vddq 0 1")
    copies = [("xdut.", {"vout": "vout", "vdd": "vdd"}),
              ("xq.", {"vout": "qvout", "vdd": "vddq",
                       **{f"t{k}": f"qt{k}" for k in (4, 3, 2, 1, 0)}})]
    by_port = {p[1]: p for p in paths}
    for p in paths:
        name = p[2]
        pins = {"vss": "vss", "vout": f"vo_{name}"}
        pins.update({f"trim{k}": f"t{k}_{name}" for k in (4, 3, 2, 1, 0)})
        nodes = []
        for port in ports:
            if port in pins:
                nodes.append(pins[port])
            elif port == p[1]:
                nodes.append(f"pp_{name}")
            elif port in by_port:
                nodes.append("vddb")
            else:
                raise SimError(f"{TOP_COPY}: port {port} is neither a pin nor a path")
        body += [
            f"* the copy for path {p[0]} ({p[3]}): that path alone moves",
            f"vp_{name} pp_{name} vddb dc 0 ac 1",
            f"xc_{name} {' '.join(nodes)} {TOP_COPY}",
            f"rl_{name} vo_{name} vss 100k",
            f"cl_{name} vo_{name} vss {{cload}}",
        ]
        body += [f"rt{k}_{name} t{k}s t{k}_{name} 1k" for k in (4, 3, 2, 1, 0)]
        copies.append((f"xc_{name}.", {"vout": f"vo_{name}",
                                       **{f"t{k}": f"t{k}_{name}" for k in (4, 3, 2, 1, 0)}}))
    body += nodesets(solution, copies)
    text = deck(env, "psrr_paths: the whole circuit and one copy a supply path, in one operating "
                "point and one sweep", body, design + [env.dir / "paths_copy.sp"])
    (env.dir / "paths.sp").write_text(text)
    s.source(env.dir / "paths.sp")
    s.analysis("op")
    vout_whole = check_working(s, f"whole circuit with its copies, code {code}")
    if abs(vout_whole - solution["vout"]) > VOUT_RESOLVE_V:
        raise SimError(f"the whole circuit's vout moved from {solution['vout']:.7f} V to "
                       f"{vout_whole:.7f} V beside its copies")
    vdd_op = s.value("v(vdd)")
    for prefix, vout_node in [("xq.", "qvout")] + [(f"xc_{p[2]}.", f"vo_{p[2]}")
                                                     for p in paths]:
        vout = s.value(f"v({vout_node})")
        working_state(vout, s.value(f"v({prefix}a)"), s.value(f"v({prefix}b)"),
                      f"{prefix[:-1]}, code {code}")
        if abs(vout - vout_whole) > VOUT_MATCH_V:
            raise SimError(f"{prefix[:-1]}: vout {vout:.7f} V is not the whole circuit's "
                           f"{vout_whole:.7f} V")
    s.analysis(SWEEP)
    freq = real_vector(s, "frequency")
    h_whole = complex_vector(s, "v(vout)/v(sup)")
    k_feed = complex_vector(s, "v(vdd)/v(sup)")
    quiet = max(abs(x) for x in complex_vector(s, "v(vddq)"))
    if quiet > 1e-12:
        raise SimError(f"the quiet twin's supply moves by {quiet:.2e} V")
    shares = {}
    for p in paths:
        g = complex_vector(s, f"v(vo_{p[2]})/v(pp_{p[2]})")
        shares[p[2]] = [gi * ki for gi, ki in zip(g, k_feed)]

    table = [f"# Supply paths at {env.corner}, code {code}: {env.vdd} V, {env.temp} C "
             f"(vdd {vdd_op:.5f} V after the 10 ohm feed)", "",
             "| path | what moves | " + " | ".join(
                 f"{lab} dB | {lab} part" for lab in ("DC", "100 kHz", "1 MHz")) + " |",
             "|---|---|" + "---|---|" * len(POINTS)]
    figures = []
    sums = {}
    for suffix, f0 in POINTS:
        i = pick(freq, f0)
        h = h_whole[i]
        total = sum(shares[p[2]][i] for p in paths)
        sums[suffix] = (h, total)
        figures.append((f"psrr{suffix}_db", psrr_db(h)))
        figures.append((f"sum{suffix}_db", psrr_db(total)))
    for p in paths:
        cells = []
        for suffix, f0 in POINTS:
            i = pick(freq, f0)
            share = shares[p[2]][i]
            figures.append((f"{p[2]}{suffix}_db", psrr_db(share)))
            part = (share / h_whole[i]).real
            cells.append(f"{psrr_db(share):.1f} | {part:+.3f}")
        table.append(f"| {p[2]} | {p[3]} | " + " | ".join(cells) + " |")
    cells = []
    for suffix, _ in POINTS:
        h, total = sums[suffix]
        cells.append(f"{psrr_db(total):.1f} | {(total / h).real:+.3f}")
    table.append("| sum of the paths | | " + " | ".join(cells) + " |")
    table.append("| whole circuit | supply through 10 ohm | " + " | ".join(
        f"{psrr_db(sums[suffix][0]):.1f} | +1.000" for suffix, _ in POINTS) + " |")
    text = "\n".join(table) + "\n"
    (env.dir / "paths.md").write_text(text)
    print(text, file=sys.stderr, flush=True)
    for suffix, f0 in POINTS:
        h, total = sums[suffix]
        i = pick(freq, f0)
        scale = max([abs(h)] + [abs(shares[p[2]][i]) for p in paths])
        miss = abs(total - h) / scale
        print(f"psrr_paths: at {f0:g} Hz the sum is {psrr_db(total):.4f} dB, the whole circuit "
              f"{psrr_db(h):.4f} dB, |sum - whole| = {miss:.2e} of the largest term",
              file=sys.stderr)
        if miss > SUM_MATCH:
            raise SimError(f"at {f0:g} Hz the paths add up to {psrr_db(total):.3f} dB, the whole "
                           f"circuit gives {psrr_db(h):.3f} dB (|sum - whole| = {miss:.2e} of the "
                           "largest term)")
    for name, value in figures:
        emit(name, value)

if __name__ == "__main__":
    run_main(main)
