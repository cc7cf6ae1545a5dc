"""vintor_res: the Kuijk core's resistor row, drawn with klayout.db (architecture, Drawn core).

130 unit resistors, each the kit's sky130_fd_pr__res_high_po at w = 1.41 um (a kit width) and
l = 7.5 um, stand as vertical stripes side by side in one row, at the pitch of Magic's own
generator (1.89 um: 0.48 um of poly resistor spacing, poly.9). The unit cell comes from Magic's
device generator (sky130::sky130_fd_pr__res_high_po_1p41); everything else is drawn here from
the placement table STRIPES, which lists, stripe by stripe from left to right, which unit of the
schematic (ip/vintor_res.sp) sits there and which net its top and bottom heads carry.

Arrangement (architecture, Drawn core; design review, D1):
- two dummies at each end, all terminals on vss;
- each resistor split into two halves placed mirror-symmetric about the row's centre, so that
  the centroids of R1 (34 units), R2 (82 units: seg4..seg0, r2h, r2q, r2a) and R3 (10 units)
  all lie at the centre; only seg1_1 (one unit) has an r2a unit as its mirror;
- each half in five cells of 12 or 13 stripes, one R3 unit near each cell's middle between R1
  units, and R2 units around them, so that R1, R2 and R3 also see nearly the same spread of a
  gradient (rms distance from the centre 37.4, 36.0 and 36.0 stripe pitches, as the placement
  test reads them from the GDS); the trim segments sit in the cells next to the centre;
- units of one resistor that follow each other in the chain and sit side by side are joined by
  a short met1 strap at alternate ends (a serpentine): every net sits at one end only.

Wiring, all straight, from the table:
- met1 straps between the heads of neighbouring stripes whose heads carry the same net;
- a net whose heads lie in more than one strapped group gets one met2 track in the channel above
  (top heads) or below (bottom heads) the row, on the track row that TRACKS gives it, with a met1
  riser and a via1 from one head of each group;
- a p+ substrate tap ring (tap, li1, met1) around row and channels: the bodies (substrate) and
  the dummies' heads on vss.
Every port is labelled on met1 (68/5) in the top cell: on a met1 patch over the first head of its
net, vss on the ring.

Usage: $PYTHON_EXE layout/res.py OUT_DIR    writes OUT_DIR/vintor_res.gds
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

CELL = "vintor_res"
UNIT = "vintor_res_unit"   # Magic's res_high_po_1p41 cell, w 1.41 l 7.5, renamed

# ---- The placement table: (unit of ip/vintor_res.sp, net on its top head, on its bottom head),
# stripe 0 at the left. Each chain runs left to right (unit k is the k-th of its resistor from
# the left) and its nodes alternate between the two ends, starting with vout at the top, so that
# side-by-side units of one chain meet at one end. A cell of a half reads, from the row's end
# inwards: r2a units, R1 units, one R3 unit, R1 units, r2a units (or trim segments).
STRIPES = [
    # left end: two dummies
    ("rdum_1", "vss", "vss"),  # 0
    ("rdum_2", "vss", "vss"),  # 1
    # left cell 1
    ("r2a_1", "r2q", "r2a_1"),  # 2
    ("r2a_2", "r2a_2", "r2a_1"),  # 3
    ("r2a_3", "r2a_2", "r2a_3"),  # 4
    ("r2a_4", "r2a_4", "r2a_3"),  # 5
    ("r1_1", "vout", "r1_1"),  # 6
    ("r1_2", "r1_2", "r1_1"),  # 7
    ("r3_1", "r3_1", "b"),  # 8
    ("r1_3", "r1_2", "r1_3"),  # 9
    ("r1_4", "r1_4", "r1_3"),  # 10
    ("r2a_5", "r2a_4", "r2a_5"),  # 11
    ("r2a_6", "r2a_6", "r2a_5"),  # 12
    ("r2a_7", "r2a_6", "r2a_7"),  # 13
    ("r2a_8", "r2a_8", "r2a_7"),  # 14
    # left cell 2
    ("r2a_9", "r2a_8", "r2a_9"),  # 15
    ("r2a_10", "r2a_10", "r2a_9"),  # 16
    ("r2a_11", "r2a_10", "r2a_11"),  # 17
    ("r2a_12", "r2a_12", "r2a_11"),  # 18
    ("r1_5", "r1_4", "r1_5"),  # 19
    ("r1_6", "r1_6", "r1_5"),  # 20
    ("r3_2", "r3_1", "r3_2"),  # 21
    ("r1_7", "r1_6", "r1_7"),  # 22
    ("r2a_13", "r2a_12", "r2a_13"),  # 23
    ("r2a_14", "r2a_14", "r2a_13"),  # 24
    ("r2a_15", "r2a_14", "r2a_15"),  # 25
    ("r2a_16", "r2a_16", "r2a_15"),  # 26
    # left cell 3
    ("r2a_17", "r2a_16", "r2a_17"),  # 27
    ("r2a_18", "r2a_18", "r2a_17"),  # 28
    ("r2a_19", "r2a_18", "r2a_19"),  # 29
    ("r2a_20", "r2a_20", "r2a_19"),  # 30
    ("r1_8", "r1_8", "r1_7"),  # 31
    ("r1_9", "r1_8", "r1_9"),  # 32
    ("r3_3", "r3_3", "r3_2"),  # 33
    ("r1_10", "r1_10", "r1_9"),  # 34
    ("r1_11", "r1_10", "r1_11"),  # 35
    ("r2a_21", "r2a_20", "r2a_21"),  # 36
    ("r2a_22", "r2a_22", "r2a_21"),  # 37
    ("r2a_23", "r2a_22", "r2a_23"),  # 38
    ("r2a_24", "r2a_24", "r2a_23"),  # 39
    # left cell 4
    ("r2a_25", "r2a_24", "r2a_25"),  # 40
    ("r2a_26", "r2a_26", "r2a_25"),  # 41
    ("r2a_27", "r2a_26", "r2a_27"),  # 42
    ("r2a_28", "r2a_28", "r2a_27"),  # 43
    ("r1_12", "r1_12", "r1_11"),  # 44
    ("r3_4", "r3_3", "r3_4"),  # 45
    ("r1_13", "r1_12", "r1_13"),  # 46
    ("r1_14", "r1_14", "r1_13"),  # 47
    ("seg4_1", "vout", "seg4_1"),  # 48
    ("seg4_2", "seg4_2", "seg4_1"),  # 49
    ("seg4_3", "seg4_2", "seg4_3"),  # 50
    ("seg4_4", "seg4_4", "seg4_3"),  # 51
    # left cell 5, with the trim segments inside the array
    ("seg3_1", "s4", "seg3_1"),  # 52
    ("seg3_2", "seg3_2", "seg3_1"),  # 53
    ("seg2_1", "s3", "seg2_1"),  # 54
    ("seg1_1", "s2", "s1"),  # 55
    ("r2a_29", "r2a_28", "r2a_29"),  # 56
    ("r1_15", "r1_14", "r1_15"),  # 57
    ("r1_16", "r1_16", "r1_15"),  # 58
    ("r3_5", "r3_5", "r3_4"),  # 59
    ("r1_17", "r1_16", "r1_17"),  # 60
    ("seg0_1", "s0", "s1"),  # 61
    ("r2h_1", "s0", "r2h"),  # 62
    ("r2q_1", "r2q", "r2h"),  # 63
    ("r2q_2", "r2q", "r2h"),  # 64
    # the row's centre ----- right cell 5, the mirror of left cell 5 (an r2a unit, r2a_31, in seg1_1's mirror place)
    ("r2q_3", "r2q", "r2h"),  # 65
    ("r2q_4", "r2q", "r2h"),  # 66
    ("r2h_2", "s0", "r2h"),  # 67
    ("seg0_2", "s0", "s1"),  # 68
    ("r1_18", "r1_18", "r1_17"),  # 69
    ("r3_6", "r3_5", "r3_6"),  # 70
    ("r1_19", "r1_18", "r1_19"),  # 71
    ("r1_20", "r1_20", "r1_19"),  # 72
    ("r2a_30", "r2a_30", "r2a_29"),  # 73
    ("r2a_31", "r2a_30", "r2a_31"),  # 74
    ("seg2_2", "s2", "seg2_1"),  # 75
    ("seg3_3", "seg3_2", "seg3_3"),  # 76
    ("seg3_4", "s3", "seg3_3"),  # 77
    # right cell 4
    ("seg4_5", "seg4_4", "seg4_5"),  # 78
    ("seg4_6", "seg4_6", "seg4_5"),  # 79
    ("seg4_7", "seg4_6", "seg4_7"),  # 80
    ("seg4_8", "s4", "seg4_7"),  # 81
    ("r1_21", "r1_20", "r1_21"),  # 82
    ("r1_22", "r1_22", "r1_21"),  # 83
    ("r3_7", "r3_7", "r3_6"),  # 84
    ("r1_23", "r1_22", "r1_23"),  # 85
    ("r2a_32", "r2a_32", "r2a_31"),  # 86
    ("r2a_33", "r2a_32", "r2a_33"),  # 87
    ("r2a_34", "r2a_34", "r2a_33"),  # 88
    ("r2a_35", "r2a_34", "r2a_35"),  # 89
    # right cell 3
    ("r2a_36", "r2a_36", "r2a_35"),  # 90
    ("r2a_37", "r2a_36", "r2a_37"),  # 91
    ("r2a_38", "r2a_38", "r2a_37"),  # 92
    ("r2a_39", "r2a_38", "r2a_39"),  # 93
    ("r1_24", "r1_24", "r1_23"),  # 94
    ("r1_25", "r1_24", "r1_25"),  # 95
    ("r3_8", "r3_7", "r3_8"),  # 96
    ("r1_26", "r1_26", "r1_25"),  # 97
    ("r1_27", "r1_26", "r1_27"),  # 98
    ("r2a_40", "r2a_40", "r2a_39"),  # 99
    ("r2a_41", "r2a_40", "r2a_41"),  # 100
    ("r2a_42", "r2a_42", "r2a_41"),  # 101
    ("r2a_43", "r2a_42", "r2a_43"),  # 102
    # right cell 2
    ("r2a_44", "r2a_44", "r2a_43"),  # 103
    ("r2a_45", "r2a_44", "r2a_45"),  # 104
    ("r2a_46", "r2a_46", "r2a_45"),  # 105
    ("r2a_47", "r2a_46", "r2a_47"),  # 106
    ("r1_28", "r1_28", "r1_27"),  # 107
    ("r3_9", "r3_9", "r3_8"),  # 108
    ("r1_29", "r1_28", "r1_29"),  # 109
    ("r1_30", "r1_30", "r1_29"),  # 110
    ("r2a_48", "r2a_48", "r2a_47"),  # 111
    ("r2a_49", "r2a_48", "r2a_49"),  # 112
    ("r2a_50", "r2a_50", "r2a_49"),  # 113
    ("r2a_51", "r2a_50", "r2a_51"),  # 114
    # right cell 1
    ("r2a_52", "r2a_52", "r2a_51"),  # 115
    ("r2a_53", "r2a_52", "r2a_53"),  # 116
    ("r2a_54", "r2a_54", "r2a_53"),  # 117
    ("r2a_55", "r2a_54", "r2a_55"),  # 118
    ("r1_31", "r1_30", "r1_31"),  # 119
    ("r1_32", "r1_32", "r1_31"),  # 120
    ("r3_10", "r3_9", "e2"),  # 121
    ("r1_33", "r1_32", "r1_33"),  # 122
    ("r1_34", "a", "r1_33"),  # 123
    ("r2a_56", "r2a_56", "r2a_55"),  # 124
    ("r2a_57", "r2a_56", "r2a_57"),  # 125
    ("r2a_58", "r2a_58", "r2a_57"),  # 126
    ("r2a_59", "r2a_58", "b"),  # 127
    # right end: two dummies
    ("rdum_3", "vss", "vss"),  # 128
    ("rdum_4", "vss", "vss"),  # 129
]

# ---- Track rows of the two channels, nearest the row first; each inner list is one row, whose
# tracks must not overlap (one stripe pitch apart at least).
TRACKS = {
    "top": [
        ["r2q", "r1_18", "r1_20", "r1_22", "r1_28", "r1_30", "r1_32"],
        ["r2a_4", "r2a_12", "r2a_20", "r2a_28", "r1_16", "s0", "r3_7", "r3_9"],
        ["vout", "seg4_4"],
        ["r1_2", "r1_4", "r1_6", "r3_3", "r1_14", "r3_5"],
        ["r3_1", "r1_12", "s4"],
        ["seg3_2"],
        ["s3"],
        ["s2"],
    ],
    "bottom": [
        ["b"],
        ["r3_2", "r1_11", "r3_4", "r1_17", "r3_6", "r1_23", "r1_25", "r1_27", "r2a_55"],
        ["r1_7", "r1_9", "seg2_1", "r2a_39", "r2a_47"],
        ["s1", "r2a_31", "r3_8"],
        ["r2a_29"],
    ],
}

PORTS = ("vout", "a", "b", "e2", "s0", "s1", "s2", "s3", "s4")   # vss is the ring

# ---- Geometry, in database units (1 nm); the unit cell is centred on its origin ----
PITCH = 1890               # stripe pitch: 1.41 um poly + 0.48 um (poly.9), as Magic's nx > 1
POLY = (705, 5830)         # unit's poly half-width and half-length (checked against the cell)
RPM = (905, 6030)          # unit's rpm (86/20) half-extents
PSDM = (815, 5940)         # unit's psdm (94/20) half-extents
HEAD = (3695, 5800)        # unit's met1 head, from the centre line outwards (top; bottom mirrored)
WIRE = 320                 # riser (met1) and track (met2) width: via1 0.15 + 2 x 0.085 (via.5a, m2.5)
VIA1 = 150
ROW0 = 6300                # first track row's centre from the row's centre line
ROW_PITCH = 700            # track pitch: 0.32 um wires, 0.38 um apart (m2.2 asks 0.14)
RING_GAP = 600             # tap ring's inner edge beyond the rpm band and the outermost track
RING_W = 600               # tap ring width (tap, li1, met1)
PSDM_ENC = 125             # psdm around the tap (psd.5a)
CUT, CUT_PITCH = 170, 500  # licon and mcon squares on the ring

LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "rpm": (86, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met1.label": (68, 5),
}
MAGIC_TCL = """
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 runit w {w} l {l} nx 1 guard 0
foreach c [cellname list allcells] {{
    if {{[string match sky130_fd_pr__res_high_po_1p41* $c]}} {{ set u $c }}
}}
load $u
cellname rename $u {name}
gds write unit.gds
quit -noprompt
"""
UNIT_W, UNIT_L = 1.41, 7.5


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def x_of(i):
    return i * PITCH


def cuts(shapes, x1, y1, x2, y2):
    """Square CUT cuts at CUT_PITCH along the box x1..x2, y1..y2 (one line, centred)."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx = max((x2 - x1 - CUT) // CUT_PITCH + 1, 1)
    ny = max((y2 - y1 - CUT) // CUT_PITCH + 1, 1)
    x0 = x1 + (x2 - x1 - (nx - 1) * CUT_PITCH - CUT) // 2
    y0 = y1 + (y2 - y1 - (ny - 1) * CUT_PITCH - CUT) // 2
    for a in range(nx):
        for b in range(ny):
            shapes.insert(db.Box(x0 + a * CUT_PITCH, y0 + b * CUT_PITCH,
                                 x0 + a * CUT_PITCH + CUT, y0 + b * CUT_PITCH + CUT))


def unit_cell(layout):
    """The unit resistor from Magic's generator, copied into `layout` as UNIT."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    rc = Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with tempfile.TemporaryDirectory() as tmp:
        (Path(tmp) / "unit.tcl").write_text(MAGIC_TCL.format(w=UNIT_W, l=UNIT_L, name=UNIT))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "unit.tcl"],
                             cwd=tmp, capture_output=True, text=True, timeout=300)
        gds = Path(tmp) / "unit.gds"
        if run.returncode != 0 or not gds.exists():
            raise RuntimeError(f"Magic did not write the unit: {run.stdout[-2000:]}{run.stderr[-2000:]}")
        src = db.Layout()
        src.read(str(gds))
    cell = src.cell(UNIT)
    if cell is None:
        raise RuntimeError(f"Magic's GDS has no cell {UNIT}")
    # the drawing below leans on these extents: stop if the generator ever draws otherwise
    for name, (hx, hy) in (("rpm", RPM), ("psdm", PSDM)):
        got = cell.bbox_per_layer(src.layer(*LAYERS[name]))
        if got != db.Box(-hx, -hy, hx, hy):
            raise RuntimeError(f"unit {name} is {got}, expected +-{hx} x +-{hy}")
    poly = cell.bbox_per_layer(src.layer(66, 20))
    if poly != db.Box(-POLY[0], -POLY[1], POLY[0], POLY[1]):
        raise RuntimeError(f"unit poly is {poly}")
    marker = cell.bbox_per_layer(src.layer(66, 13))   # the poly resistor's body: w x l
    if (marker.width(), marker.height()) != (round(UNIT_W * 1000), round(UNIT_L * 1000)):
        raise RuntimeError(f"unit body is {marker}, expected {UNIT_W} x {UNIT_L} um")
    unit = layout.create_cell(UNIT)
    unit.copy_tree(cell)
    return unit


def check(stripes, tracks):
    """The table's own consistency: what the drawing below relies on. Returns, per end, each
    net's groups of side-by-side stripes."""
    names = [s[0] for s in stripes]
    if len(set(names)) != len(names):
        raise ValueError("a unit is placed twice")
    ends = {"top": {}, "bottom": {}}
    for i, (_, top, bottom) in enumerate(stripes):
        for end, net in (("top", top), ("bottom", bottom)):
            groups = ends[end].setdefault(net, [])
            if groups and groups[-1][-1] == i - 1:
                groups[-1].append(i)        # side by side with the last head of this net
            else:
                groups.append([i])
    both = (set(ends["top"]) & set(ends["bottom"])) - {"vss"}
    if both:
        raise ValueError(f"nets on both ends of the row: {sorted(both)}")
    vss = ends["top"].get("vss", []) + ends["bottom"].get("vss", [])
    if any(0 not in g and len(stripes) - 1 not in g for g in vss):
        raise ValueError("vss heads (dummies) must sit at the row's ends, next to the ring")
    for end in ("top", "bottom"):
        need = {n for n, g in ends[end].items() if len(g) > 1 and n != "vss"}
        rows = [n for row in tracks[end] for n in row]
        if set(rows) != need or len(rows) != len(need):
            raise ValueError(f"{end} tracks: missing {sorted(need - set(rows))}, "
                             f"not needed {sorted(set(rows) - need)}")
        for row in tracks[end]:
            spans = sorted((g[0][0], g[-1][0]) for g in (ends[end][n] for n in row))
            for (_, hi), (lo, _) in zip(spans, spans[1:]):
                if lo - hi < 1:
                    raise ValueError(f"{end} tracks overlap in row {row}")
    return ends


def draw_res(layout, stripes=STRIPES, tracks=TRACKS):
    """Draw vintor_res into `layout` from the placement table; returns the top cell."""
    layout.dbu = 0.001
    ends = check(stripes, tracks)
    unit = unit_cell(layout)
    top = layout.create_cell(CELL)
    L = {k: top.shapes(layout.layer(*v)) for k, v in LAYERS.items()}
    n = len(stripes)
    sign = {"top": 1, "bottom": -1}

    # the units, and one rpm and psdm band over the whole row: side by side, the units' own
    # implants would leave 0.08 um of rpm (rpm.2 asks 0.84) and 0.26 um of psdm (psd.2, 0.38)
    for i in range(n):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x_of(i), 0)))
    L["rpm"].insert(box(-RPM[0], -RPM[1], x_of(n - 1) + RPM[0], RPM[1]))
    L["psdm"].insert(box(-PSDM[0], -PSDM[1], x_of(n - 1) + PSDM[0], PSDM[1]))

    def head(end, x1, x2):
        """A met1 strap at the heads' height, from x1 to x2, at the top or bottom end."""
        return box(x1, sign[end] * HEAD[0], x2, sign[end] * HEAD[1])

    # straps: neighbouring heads on the same net, at the end where their chain meets
    for i in range(n - 1):
        for col, end in ((1, "top"), (2, "bottom")):
            if stripes[i][col] == stripes[i + 1][col]:
                L["met1"].insert(head(end, x_of(i), x_of(i + 1)))

    # tracks: one met2 line per net in the channel, a met1 riser and via1 from each group
    for end in ("top", "bottom"):
        s = sign[end]
        for r, row in enumerate(tracks[end]):
            y = s * (ROW0 + r * ROW_PITCH)
            for net in row:
                xs = [x_of(g[0]) for g in ends[end][net]]
                for x in xs:
                    L["met1"].insert(box(x - WIRE // 2, s * HEAD[1], x + WIRE // 2, y + s * WIRE // 2))
                    L["via1"].insert(box(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))
                L["met2"].insert(box(min(xs) - WIRE // 2, y - WIRE // 2, max(xs) + WIRE // 2, y + WIRE // 2))

    # port labels on a met1 patch over the first head of each port's net
    for net in PORTS:
        end = "top" if net in ends["top"] else "bottom"
        if net not in ends[end]:
            raise ValueError(f"port {net} is on no head")
        i = ends[end][net][0][0]
        L["met1"].insert(box(x_of(i) - 655, sign[end] * HEAD[0], x_of(i) + 655, sign[end] * HEAD[1]))
        L["met1.label"].insert(db.Text(net, db.Trans(x_of(i), sign[end] * (HEAD[0] + HEAD[1]) // 2)))

    # the p+ tap ring (substrate, vss) around the row and both channels
    y_top = max(RPM[1], ROW0 + (len(tracks["top"]) - 1) * ROW_PITCH + WIRE // 2) + RING_GAP
    y_bot = -max(RPM[1], ROW0 + (len(tracks["bottom"]) - 1) * ROW_PITCH + WIRE // 2) - RING_GAP
    x_l, x_r = -RPM[0] - RING_GAP, x_of(n - 1) + RPM[0] + RING_GAP
    sides = [box(x_l - RING_W, y_top, x_r + RING_W, y_top + RING_W),     # top
             box(x_l - RING_W, y_bot - RING_W, x_r + RING_W, y_bot),     # bottom
             box(x_l - RING_W, y_bot, x_l, y_top),                       # left
             box(x_r, y_bot, x_r + RING_W, y_top)]                       # right
    for b in sides:
        for layer in ("tap", "li1", "met1"):
            L[layer].insert(b)
        L["psdm"].insert(b.enlarged(PSDM_ENC, PSDM_ENC))
    for b in sides[:2]:
        cuts(L["licon"], b.left, b.bottom, b.right, b.top)
        cuts(L["mcon"], b.left, b.bottom, b.right, b.top)
    for b in sides[2:]:   # clear of the corners, where the top and bottom sides have cuts
        cuts(L["licon"], b.left, b.bottom + 300, b.right, b.top - 300)
        cuts(L["mcon"], b.left, b.bottom + 300, b.right, b.top - 300)
    L["met1.label"].insert(db.Text("vss", db.Trans(x_l - RING_W // 2, 0)))

    # dummies: their heads strapped (above) and the outermost ones to the ring, both ends
    for end in ("top", "bottom"):
        if stripes[0][1 if end == "top" else 2] == "vss":
            L["met1"].insert(head(end, x_l, x_of(0)))
        if stripes[-1][1 if end == "top" else 2] == "vss":
            L["met1"].insert(head(end, x_of(n - 1), x_r))
    return top


def main(argv):
    if len(argv) != 1:
        print(__doc__.splitlines()[-1].strip(), file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    top = draw_res(layout)
    gds = out / f"{CELL}.gds"
    layout.write(str(gds))
    bb = top.dbbox()
    print(f"{CELL}: {gds} ({bb.width():.2f} x {bb.height():.2f} um, {len(STRIPES)} stripes "
          f"at {PITCH / 1000:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
