"""Nets of a drawn leaf's metal stack and its port labels, read from the leaf's GDS, for the
placement tests (design review, D1: the arrangement is checked on the built layout), and the
layout script itself, loaded once, for the tests that draw a slipped copy of a table."""
import functools
import importlib.util
from pathlib import Path

import klayout.db as db

CORE = Path(__file__).resolve().parents[1] / "layout" / "core.py"

# sky130 drawing layers, their cuts (layer, the metal below, the metal above) and label layers
METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}
CUTS = {"mcon": ((67, 44), "li1", "met1"), "via1": ((68, 44), "met1", "met2"),
        "via2": ((69, 44), "met2", "met3")}
LABELS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}


class PortNets:
    """Connectivity of li1 up to met3 from the top cell down, and the net of each port label
    placed in the top cell itself (labels inside kit cells are not ports).

    net_at(metal, point) gives a net's id or None; port_net maps each port name to its net;
    problems lists what a reader would flag: a label on no metal, one port on two nets, a port
    without a label, two ports on one net."""

    def __init__(self, layout, top, ports):
        labels = []
        for ld, metal in LABELS.items():
            for s in top.shapes(layout.layer(*ld)).each():
                if s.is_text() and s.text.string in ports:
                    labels.append((s.text.string, metal, s.text.trans.disp))
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {m: self.l2n.make_layer(layout.layer(*ld), m) for m, ld in METALS.items()}
        for m in self.regions.values():
            self.l2n.connect(m)
        for name, (ld, lo, hi) in CUTS.items():
            cut = self.l2n.make_layer(layout.layer(*ld), name)
            self.l2n.connect(cut)
            self.l2n.connect(self.regions[lo], cut)
            self.l2n.connect(cut, self.regions[hi])
        self.l2n.extract_netlist()
        self.port_net, self.problems = {}, []
        for name, metal, point in labels:
            nid = self.net_at(metal, point)
            if nid is None:
                self.problems.append(f"label {name} on {metal} touches no {metal}")
            elif self.port_net.setdefault(name, nid) != nid:
                self.problems.append(f"labels {name} sit on more than one net")
        for name in ports:
            if name not in self.port_net:
                self.problems.append(f"no port label {name}")
        if len(set(self.port_net.values())) != len(self.port_net):
            self.problems.append(f"two ports share a net: {sorted(self.port_net)}")
        self.name_of = {nid: name for name, nid in self.port_net.items()}

    def net_at(self, metal, point):
        net = self.l2n.probe_net(self.regions[metal], db.Point(round(point.x), round(point.y)))
        return None if net is None else net.cluster_id


@functools.lru_cache(maxsize=None)
def load_core():
    """layout/core.py as a module, so that a test can call a draw function with its own table."""
    spec = importlib.util.spec_from_file_location("vintor_layout_core", CORE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
