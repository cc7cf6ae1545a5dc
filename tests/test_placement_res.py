"""The arrangement of the drawn resistor row (architecture, Drawn core), read from its GDS.

DRC and LVS are blind to placement (design review, D1): LVS merges series and parallel units and
drops shorted dummies wherever they sit. So this test reads a GDS drawn by layout/core.py (into a
temporary folder, or the file that $VINTOR_RES_GDS names), and from its geometry alone:

- finds the unit resistors as the poly resistor body markers (66/13), which must stand as
  stripes of one size side by side in one row at one pitch;
- follows each stripe's two heads (the poly beyond the body) through li1, mcon, met1, via1 and
  met2 to the port labels of the top cell (vout, a, b, e2, s0..s4, vss);
- tells which resistor each stripe belongs to from that wiring: stripes joined through unlabelled
  nets form one piece, and a piece between vout and a is R1, one between b and e2 is R3, and one
  between two of vout, s4, s3, s2, s1, s0, b is part of R2 (its segments, r2h, r2q and r2a);
  a stripe with both heads on vss is a dummy;

and checks: 130 stripes; two dummies at each end of the row and none elsewhere; R1 34, R2 82
and R3 10 units; the centroid of each of R1, R2 and R3 within half a stripe pitch of the row's
centre.

A second test draws a slipped table with layout/core.py (an R3 unit swapped with the outermost
r2a unit, which LVS would still pass) and requires the check to reject it, so that the check
cannot pass vacuously.
"""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout_nets import CORE as SCRIPT, PortNets, load_core

ROOT = Path(__file__).resolve().parents[1]
CELL = "vintor_res"
STRIPES = 130
COUNTS = {"R1": 34, "R2": 82, "R3": 10}

BODY = (66, 13)    # poly resistor body marker
POLY = (66, 20)
PORTS = ("vout", "a", "b", "e2", "s0", "s1", "s2", "s3", "s4", "vss")
R2_PORTS = {"vout", "s4", "s3", "s2", "s1", "s0", "b"}


def inspect(gds):
    """The stripes of the row, left to right, as dicts (x: centre in nm; top, bottom: the net
    each head reaches, a port name or an unlabelled net's id), the pitch, and problems found."""
    if not Path(gds).is_file():
        raise AssertionError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    if top is None:
        raise AssertionError(f"no top cell {CELL} in {gds}")
    problems = []

    def flat(ld):
        region = db.Region(top.begin_shapes_rec(layout.layer(*ld)))
        region.merge()
        return region

    bodies = sorted((p.bbox() for p in flat(BODY).each()), key=lambda b: b.center().x)
    if len(bodies) != STRIPES:
        raise AssertionError(f"{len(bodies)} resistor bodies (66/13), not {STRIPES}")
    sizes = {(b.width(), b.height()) for b in bodies}
    rows = {(b.bottom, b.top) for b in bodies}
    if len(sizes) != 1 or len(rows) != 1:
        raise AssertionError(f"the bodies are not one size in one row: sizes {sizes}, rows {rows}")
    w, h = sizes.pop()
    if not w < h:
        raise AssertionError(f"the bodies are not vertical stripes ({w} x {h} nm)")
    xs = [b.center().x for b in bodies]
    steps = {b - a for a, b in zip(xs, xs[1:])}
    if len(steps) != 1:
        raise AssertionError(f"the stripes are not at one pitch: steps {sorted(steps)} nm")
    pitch = steps.pop()

    # heads: the middle of the poly beyond each end of the body
    poly = flat(POLY)
    heads = []
    for b in bodies:
        stripe = [p.bbox() for p in poly.each() if p.bbox().contains(b.center())]
        if len(stripe) != 1:
            raise AssertionError(f"no single poly stripe around the body at x = {b.center().x} nm")
        s = stripe[0]
        heads.append((db.Point(b.center().x, (b.top + s.top) // 2),
                      db.Point(b.center().x, (s.bottom + b.bottom) // 2)))

    # nets of li1 up to met3 with their cuts, hierarchically from the top cell, and the port
    # labels of the top cell only
    nets = PortNets(layout, top, PORTS)
    problems += nets.problems
    net_at, name_of = nets.net_at, nets.name_of

    stripes = []
    for x, (pt, pb) in zip(xs, heads):
        ends = {}
        for end, p in (("top", pt), ("bottom", pb)):
            nid = net_at("met1", p)
            if nid is None:
                nid = net_at("li1", p)
            if nid is None:
                problems.append(f"stripe at x = {x / 1000:.3f} um: its {end} head has no metal")
            ends[end] = name_of.get(nid, nid)
        stripes.append({"x": x, **ends})
    return stripes, pitch, problems


def classify(stripes):
    """Each stripe's resistor (R1, R2, R3 or dummy), read from the wiring; and problems."""
    problems = []
    parent = list(range(len(stripes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    # stripes that share an unlabelled net are one piece of one resistor
    seen = {}
    for i, s in enumerate(stripes):
        for end in ("top", "bottom"):
            net = s[end]
            if net in PORTS or net is None:
                continue
            if net in seen:
                parent[root(i)] = root(seen[net])
            else:
                seen[net] = i
    pieces = {}
    for i, s in enumerate(stripes):
        if s["top"] == "vss" and s["bottom"] == "vss":
            s["res"] = "dummy"
            continue
        pieces.setdefault(root(i), []).append(i)
    for members in pieces.values():
        ports = {stripes[i][end] for i in members for end in ("top", "bottom")} & set(PORTS)
        if ports == {"vout", "a"}:
            kind = "R1"
        elif ports == {"b", "e2"}:
            kind = "R3"
        elif len(ports) == 2 and ports <= R2_PORTS:
            kind = "R2"
        else:
            where = ", ".join(f"{stripes[i]['x'] / 1000:.2f}" for i in members[:5])
            problems.append(f"stripes at x = {where} um form a piece between ports "
                            f"{sorted(ports)}: no resistor of the schematic")
            kind = None
        for i in members:
            stripes[i]["res"] = kind
    return problems


def check(gds):
    """All that is wrong with the row's arrangement, as a list of sentences; and the figures."""
    stripes, pitch, problems = inspect(gds)
    problems += classify(stripes)
    n = len(stripes)
    dummies = [i for i, s in enumerate(stripes) if s["res"] == "dummy"]
    if dummies != [0, 1, n - 2, n - 1]:
        problems.append(f"dummies (both heads on vss) at stripes {dummies}, "
                        f"not two at each end (0, 1, {n - 2}, {n - 1})")
    centre = (stripes[0]["x"] + stripes[-1]["x"]) / 2
    figures = {"pitch_um": pitch / 1000, "length_um": (stripes[-1]["x"] - stripes[0]["x"] + pitch) / 1000}
    for res, count in COUNTS.items():
        xs = [s["x"] for s in stripes if s["res"] == res]
        if len(xs) != count:
            problems.append(f"{len(xs)} units of {res}, not {count}")
        if not xs:
            continue
        off = sum(xs) / len(xs) - centre
        rms = (sum((x - centre) ** 2 for x in xs) / len(xs)) ** 0.5
        figures[res] = (off / pitch, rms / pitch)
        if abs(off) > pitch / 2:
            problems.append(f"centroid of {res} is {off / pitch:+.2f} stripe pitches from the "
                            "row's centre (at most 0.5)")
    return problems, figures


def draw(stripes, tracks, out):
    """Draw the row with layout/core.py's own drawing from a given table, into `out`."""
    module = load_core()
    layout = db.Layout()
    module.draw_res(layout, stripes, tracks)
    layout.write(str(out))
    return module


@pytest.fixture(scope="module")
def built_gds(tmp_path_factory):
    """$VINTOR_RES_GDS, or the GDS that `layout/core.py` writes now."""
    if os.environ.get("VINTOR_RES_GDS"):
        return Path(os.environ["VINTOR_RES_GDS"])
    out = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(SCRIPT), str(out)], check=True, cwd=ROOT)
    return out / f"{CELL}.gds"


def test_res_placement(built_gds):
    problems, figures = check(built_gds)
    print(f"pitch {figures['pitch_um']:.3f} um, row {figures['length_um']:.2f} um; "
          + "; ".join(f"{r}: centroid {figures[r][0]:+.3f}, rms distance {figures[r][1]:.2f} "
                      "pitches" for r in COUNTS if r in figures))
    assert not problems, "\n".join(problems)


def test_res_placement_check_catches_a_slip(tmp_path):
    """The R3 unit of the left end's first cell swapped with the outermost r2a unit: R3's
    centroid moves 0.6 pitch left. The drawing stays LVS-clean (one more track joins the r2a
    units that were side by side), and the check must reject it."""
    module = load_core()
    stripes = list(module.STRIPES)
    i_r2a = next(i for i, s in enumerate(stripes) if s[0] == "r2a_1")
    i_r3 = next(i for i, s in enumerate(stripes) if s[0] == "r3_1")
    stripes[i_r2a], stripes[i_r3] = stripes[i_r3], stripes[i_r2a]
    tracks = {end: [list(row) for row in rows] for end, rows in module.TRACKS.items()}
    tracks["bottom"][2].insert(0, "r2a_1")   # r2a_1 and r2a_2 no longer side by side
    gds = tmp_path / f"{CELL}.gds"
    draw(stripes, tracks, gds)
    problems, _ = check(gds)
    assert any(p.startswith("centroid of R3") for p in problems), problems
