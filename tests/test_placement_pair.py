"""Placement of vintor_pair, read from the built GDS (design review, D1; architecture, Drawn core).

DRC, LVS and the offset row are blind to where the fingers sit (LVS merges the parallel fingers
and drops the shorted dummies), so this test reads the geometry that layout/core.py writes and
checks the arrangement itself, not the placement table:
  - eighteen gate stripes (poly over diffusion), each W = 100 um by L = 5 um (the schematic's w and l);
  - each stripe's gate traced through the metal to its labelled track: g1 (side A), g2 (side B),
    or s for a dummy; in order, dummy, ABBA four times, dummy;
  - each finger's two diffusion strips traced to their labelled nets: s and its own side's drain
    (d1 for A, d2 for B), every terminal of a dummy at s;
  - the centroids of the A and the B stripes equal, at the centre of the row;
  - one n-well under all eighteen stripes, and a substrate tap outside it labelled vss.

The GDS is built afresh into a temporary folder by running layout/core.py, or read from the
path in VINTOR_PAIR_GDS when that is set. A GDS that is missing or unreadable fails the test.
"""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = "vintor_pair"
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
}
LABELS = [(67, 5), (68, 5), (69, 5)]          # li1, met1 and met2 label purposes
EXPECTED = "D" + "ABBA" * 4 + "D"
SIDE_OF_GATE = {"g1": "A", "g2": "B", "s": "D"}
DRAIN_OF_SIDE = {"A": "d1", "B": "d2"}
TOL = 0.005                                    # um: one grid step


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    given = os.environ.get("VINTOR_PAIR_GDS")
    if given:
        path = Path(given)
    else:
        out = tmp_path_factory.mktemp("layout")
        run = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(out)],
                             cwd=ROOT, capture_output=True, text=True, timeout=300)
        assert run.returncode == 0, f"layout/core.py failed:\n{run.stdout}\n{run.stderr}"
        path = out / f"{CELL}.gds"
    assert path.is_file(), f"no GDS at {path}"
    return path


@pytest.fixture(scope="module")
def geometry(gds):
    layout = db.Layout()
    layout.read(str(gds))                      # raises on a file that is not GDS
    assert layout.has_cell(CELL), f"{gds} has no cell {CELL}"
    top = layout.cell(CELL)
    um = layout.dbu

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    # connectivity from poly and li1 up to met2, with the port labels naming the nets
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    lay = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
           for name in ("poly", "licon", "li1", "mcon", "met1", "via1", "met2")}
    chain = ["poly", "licon", "li1", "mcon", "met1", "via1", "met2"]
    for name in chain:
        l2n.connect(lay[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lay[lower], lay[upper])
    for (number, purpose), metal in zip(LABELS, ("li1", "met1", "met2")):
        text = l2n.make_text_layer(layout.layer(number, purpose), f"{metal}_label")
        l2n.connect(lay[metal], text)
    l2n.extract_netlist()

    def net_at(name, x, y):
        net = l2n.probe_net(lay[name], db.DPoint(x, y))
        return net.name if net is not None and net.name else None

    gates = sorted((p.bbox() for p in (region("poly") & region("diff")).each()),
                   key=lambda b: b.center().x)
    stripes = []
    for b in gates:
        x0, x1, y0, y1 = b.left * um, b.right * um, b.bottom * um, b.top * um
        yc = (y0 + y1) / 2
        stripes.append({
            "x": (x0 + x1) / 2, "l": x1 - x0, "w": y1 - y0,
            "gate": net_at("poly", (x0 + x1) / 2, yc),
            "left": net_at("li1", x0 - 0.1, yc), "right": net_at("li1", x1 + 0.1, yc),
        })
    return {"stripes": stripes, "gate_region": region("poly") & region("diff"),
            "nwell": region("nwell"), "tap": region("tap"), "net_at": net_at, "um": um}


def test_eighteen_stripes_of_100_by_5(geometry):
    stripes = geometry["stripes"]
    assert len(stripes) == 18, f"{len(stripes)} gate stripes, not 18"
    for i, s in enumerate(stripes):
        assert abs(s["w"] - 100.0) < TOL and abs(s["l"] - 5.0) < TOL, \
            f"stripe {i} is W {s['w']:.3f} by L {s['l']:.3f} um"


def test_order_dummy_abba_four_times_dummy(geometry):
    gates = [s["gate"] for s in geometry["stripes"]]
    assert all(g in SIDE_OF_GATE for g in gates), f"gate stripes on tracks {gates}"
    order = "".join(SIDE_OF_GATE[g] for g in gates)
    assert order == EXPECTED, f"order {order}, not {EXPECTED}"


def test_each_finger_between_s_and_its_own_drain(geometry):
    for i, s in enumerate(geometry["stripes"]):
        side = SIDE_OF_GATE.get(s["gate"])
        sides = {s["left"], s["right"]}
        want = {"s"} if side == "D" else {"s", DRAIN_OF_SIDE.get(side)}
        assert sides == want, f"stripe {i} (gate {s['gate']}) sits between {s['left']} and {s['right']}"


def test_common_centroid_at_row_centre(geometry):
    stripes = geometry["stripes"]
    a = [s["x"] for s in stripes if s["gate"] == "g1"]
    b = [s["x"] for s in stripes if s["gate"] == "g2"]
    assert len(a) == 8 and len(b) == 8, f"{len(a)} fingers on g1 and {len(b)} on g2"
    centre = (stripes[0]["x"] + stripes[-1]["x"]) / 2
    ca, cb = sum(a) / 8, sum(b) / 8
    assert abs(ca - cb) < TOL, f"centroids differ: A at {ca:.3f}, B at {cb:.3f} um"
    assert abs(ca - centre) < TOL, f"centroid {ca:.3f} um is off the row's centre {centre:.3f} um"


def test_one_nwell_under_all_stripes_and_vss_tap_outside(geometry):
    nwell, gates = geometry["nwell"], geometry["gate_region"]
    assert nwell.count() == 1, f"{nwell.count()} n-wells"
    assert (gates - nwell).is_empty(), "a gate stripe lies outside the n-well"
    outside = geometry["tap"] - nwell
    assert not outside.is_empty(), "no tap outside the n-well"
    b, um = outside.bbox(), geometry["um"]
    net = geometry["net_at"]("li1", b.center().x * um, b.center().y * um)
    assert net == "vss", f"the tap outside the n-well is on {net}, not vss"
