"""The arrangement of the drawn pnp array (architecture, Drawn core), read from its GDS.

DRC and LVS are blind to placement: LVS merges the eight Q2 units and drops the shorted dummies
wherever they sit. So this test reads build/layout/vintor_pnp.gds (or $VINTOR_PNP_GDS), finds
the pnp instances, follows each emitter, base ring and collector ring through li1, met1, met2
and met3 (with their cuts) to the port labels a, e2 and vss of the top cell, and checks:

- 25 units in all, on a 5x5 grid;
- one unit on a (Q1), at the centre of the grid;
- eight units on e2 (Q2), whose centroid is Q1's centre;
- all sixteen units of the outer ring are dummies: emitter on vss;
- every unit's base and collector rings on vss, and a, e2, vss three distinct nets.

A second test draws a slipped table (Q1 swapped with a corner dummy) with layout/core.py's
draw_pnp and requires the check to reject it, so that the check cannot pass vacuously.
"""
import os
from pathlib import Path

import klayout.db as db

from layout_nets import METALS, PortNets, load_core

ROOT = Path(__file__).resolve().parents[1]
UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
GRID = 5
TOL = 5  # dbu (nm) for positions and the centroid

PORTS = ("a", "e2", "vss")


def _unit_probes(unit):
    """Cell-relative probe points of a unit: its emitter (met1), base ring and collector ring
    (li1), taken from the unit's own li1 and met1 shapes."""
    layout = unit.layout()
    m1 = db.Region(unit.begin_shapes_rec(layout.layer(*METALS["met1"])))
    m1.merge()
    emitters = [p for p in m1.each()]
    if len(emitters) != 1:
        raise AssertionError(f"{UNIT}: expected one met1 emitter, found {len(emitters)}")
    li = db.Region(unit.begin_shapes_rec(layout.layer(*METALS["li1"])))
    li.merge()
    rings = sorted((p for p in li.each() if p.holes() > 0), key=lambda p: p.bbox().width())
    if len(rings) != 2:
        raise AssertionError(f"{UNIT}: expected two li1 rings, found {len(rings)}")

    def on_ring(poly):
        outer, hole = poly.bbox(), db.Polygon(list(poly.each_point_hole(0))).bbox()
        return db.Point((outer.left + hole.left) // 2, outer.center().y)

    return {"e": emitters[0].bbox().center(), "b": on_ring(rings[0]), "c": on_ring(rings[1])}


def inspect(gds):
    """Units of the array as a list of dicts (x, y, e, b, c: the port each terminal reaches,
    or None), and the problems found while reading it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    unit = layout.cell(UNIT)
    problems = []
    if unit is None:
        return [], [f"no {UNIT} cell in {gds}"]
    probes = _unit_probes(unit)
    places = []
    for inst in top.each_inst():
        if inst.cell.name != UNIT:
            continue
        for t in inst.cell_inst.each_cplx_trans():
            places.append({k: t * p for k, p in probes.items()})
    # flatten a copy; the nets of li1 up to met3 and the port labels of the top cell
    top.flatten(-1, True)
    nets = PortNets(layout, top, PORTS)
    problems += nets.problems
    net_at, by_net = nets.net_at, nets.name_of
    units = []
    for p in places:
        units.append({"x": p["e"].x, "y": p["e"].y,
                      "e": by_net.get(net_at("met1", p["e"])),
                      "b": by_net.get(net_at("li1", p["b"])),
                      "c": by_net.get(net_at("li1", p["c"]))})
    return units, problems


def check(gds):
    """All that is wrong with the array's arrangement, as a list of sentences."""
    units, problems = inspect(gds)
    if len(units) != GRID * GRID:
        problems.append(f"{len(units)} pnp units, not {GRID * GRID}")
        return problems
    xs = sorted({round(u["x"]) for u in units})
    ys = sorted({round(u["y"]) for u in units}, reverse=True)
    if len(xs) != GRID or len(ys) != GRID:
        problems.append(f"units not on a {GRID}x{GRID} grid: {len(xs)} columns, {len(ys)} rows")
        return problems
    for u in units:
        u["col"], u["row"] = xs.index(round(u["x"])), ys.index(round(u["y"]))
    if len({(u["row"], u["col"]) for u in units}) != GRID * GRID:
        problems.append("two units share a grid place")
    mid = GRID // 2
    q1 = [u for u in units if u["e"] == "a"]
    q2 = [u for u in units if u["e"] == "e2"]
    if len(q1) != 1:
        problems.append(f"{len(q1)} units on a, not 1")
    elif (q1[0]["row"], q1[0]["col"]) != (mid, mid):
        problems.append(f"Q1 (on a) at row {q1[0]['row']}, column {q1[0]['col']}, "
                        f"not at the centre ({mid}, {mid})")
    if len(q2) != 8:
        problems.append(f"{len(q2)} units on e2, not 8")
    if q1 and q2:
        cx = sum(u["x"] for u in q2) / len(q2)
        cy = sum(u["y"] for u in q2) / len(q2)
        dx, dy = cx - q1[0]["x"], cy - q1[0]["y"]
        if abs(dx) > TOL or abs(dy) > TOL:
            problems.append(f"centroid of the e2 units is {dx / 1000:.3f}, {dy / 1000:.3f} um "
                            "from Q1's centre")
    for u in units:
        ring = u["row"] in (0, GRID - 1) or u["col"] in (0, GRID - 1)
        if ring and u["e"] != "vss":
            problems.append(f"outer-ring unit at row {u['row']}, column {u['col']} has its "
                            f"emitter on {u['e']}, not vss (not a dummy)")
        if u["e"] is None:
            problems.append(f"unit at row {u['row']}, column {u['col']}: emitter on no port")
        for t in ("b", "c"):
            if u[t] != "vss":
                problems.append(f"unit at row {u['row']}, column {u['col']}: "
                                f"{'base' if t == 'b' else 'collector'} on {u[t]}, not vss")
    return problems


def draw(gds, table=None):
    """Draw the array with layout/core.py's draw_pnp, from its own table or a given one."""
    module = load_core()
    layout = db.Layout()
    module.draw_pnp(layout, table or module.PLACEMENT)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))


def built_gds():
    """The GDS that signoff judges; drawn by layout/core.py if it is not there yet."""
    gds = Path(os.environ.get("VINTOR_PNP_GDS", ROOT / "build/layout/vintor_pnp.gds"))
    if not gds.exists():
        draw(gds)
    return gds


def test_pnp_placement():
    problems = check(built_gds())
    assert not problems, "\n".join(problems)


def test_pnp_placement_check_catches_a_slip(tmp_path):
    """Q1 swapped with the top-left corner dummy: the check must reject it."""
    gds = tmp_path / "slipped.gds"
    draw(gds, ["ADDDD", "DBBBD", "DBDBD", "DBBBD", "DDDDD"])
    problems = check(gds)
    assert any("not at the centre" in p for p in problems), problems
    assert any("not vss (not a dummy)" in p for p in problems), problems
