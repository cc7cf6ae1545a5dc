"""Vintor's drawn core: the three leaves that set the matching, drawn with klayout.db
(architecture, Drawn core; design review, D1).

Each leaf is drawn from its placement table, held as data below: PLACEMENT (the pnp grid),
STRIPES and TRACKS (the resistor row), ROW (the pair's fingers). Everything is straight shapes
from those tables; the kit's fixed pnp cell is read from the kit and the res_high_po unit comes
from Magic's device generator. draw_pnp, draw_res and draw_pair each explain their arrangement.

Usage: python3 layout/core.py OUT_DIR
  writes OUT_DIR/vintor_pnp.gds, vintor_res.gds and vintor_pair.gds, each with its top cell
  named as the leaf, and prints each leaf's size. The placement tests import this file and call
  a draw function with a slipped copy of its table.
"""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# ==== Placement tables ====

# vintor_pnp: Q1 (A) at the centre, the eight Q2 units (B) in the 3x3 around it, the sixteen
# dummies (D) in the outer ring. Row 0 is the top row.
PLACEMENT = [
    "DDDDD",
    "DBBBD",
    "DBABD",
    "DBBBD",
    "DDDDD",
]

# vintor_res: (unit of ip/vintor_res.sp, net on its top head, on its bottom head), stripe 0 at
# the left. Each chain runs left to right (unit k is the k-th of its resistor from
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
    # the row's centre ----- right cell 5, the mirror of left cell 5 (an r2a unit, r2a_31, in
    # seg1_1's mirror place)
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

# vintor_res: track rows of the two channels, nearest the row first; each inner list is one row,
# whose tracks must not overlap (one stripe pitch apart at least).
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

RES_PORTS = ("vout", "a", "b", "e2", "s0", "s1", "s2", "s3", "s4")   # vss is the ring

# vintor_pair: left to right, one letter a gate stripe: D = dummy held off (gate, source, drain
# at s), A = side 1 (drain d1, gate g1), B = side 2 (drain d2, gate g2).
ROW = "D ABBA ABBA ABBA ABBA D"
SIDE = {"A": ("d1", "g1"), "B": ("d2", "g2")}

# ==== Shared: layers, boxes, cuts, the kit (database units: 1 nm) ====

LAYERS = {   # sky130 GDS numbers
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "psdm": (94, 20), "nsdm": (93, 44), "lvtn": (125, 44), "rpm": (86, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20),
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}
CUT = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200}   # square cut sizes
CUT_PITCH = 500            # the pnp array's and the resistor ring's cuts, well above the rules


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cuts(sh, layer, x1, y1, x2, y2, pitch):
    """Square cuts of `layer` at `pitch`, as many as fit and centred in the box x1..x2, y1..y2
    (at least one each way), their offset on the 5 nm grid."""
    size = CUT[layer]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    nx = max((x2 - x1 - size) // pitch + 1, 1)
    ny = max((y2 - y1 - size) // pitch + 1, 1)
    dx = (x2 - x1 - (nx - 1) * pitch - size) // 2
    dy = (y2 - y1 - (ny - 1) * pitch - size) // 2
    x0, y0 = x1 + dx - dx % 5, y1 + dy - dy % 5
    for i in range(nx):
        for j in range(ny):
            sh[layer].insert(db.Box(x0 + i * pitch, y0 + j * pitch,
                                    x0 + i * pitch + size, y0 + j * pitch + size))


def via1(sh, x, y):
    """One via1 cut centred at (x, y)."""
    h = CUT["via1"] // 2
    sh["via1"].insert(db.Box(x - h, y - h, x + h, y + h))


def new_leaf(layout, name):
    """The leaf's top cell in `layout` (dbu 1 nm), and its shapes by layer name."""
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return top, {k: top.shapes(layout.layer(*v)) for k, v in LAYERS.items()}


def kit(path):
    """A file of the kit sky130A under $PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / path


def copy_cell(layout, gds, name):
    """Cell `name` of the GDS file `gds`, copied into `layout`."""
    src = db.Layout()
    src.read(str(gds))
    if src.cell(name) is None:
        raise RuntimeError(f"no cell {name} in {gds}")
    cell = layout.create_cell(name)
    cell.copy_tree(src.cell(name))
    return cell


# ==== vintor_pnp ====

PNP_UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
N = 5                    # grid of N x N units
S = 6700                 # the kit cell's size (its psdm reaches its edge)
P = S + 500              # grid pitch, 7.2 um; 0.5 um between cells: psdm spacing 0.38 um, tap
                         # to tap 0.27 um (rings 0.13 in)
C = S // 2               # the cell's centre, also its emitter's centre
# the kit cell's rings and emitter, cell-relative (read from its GDS)
COLL_LI = (130, 625)     # collector p-tap ring on li1, outer and inner edge
BASE_LI = (945, 1305)    # base n-tap ring on li1
EMIT_LI = 1615           # emitter li1 square from 1615 to 6700-1615
TIE_W = 500              # width of the li1 ties
PAD = 1900               # met2 (and met3) pad over the emitter, 1900 to 6700-1900
STRAP_W = 1000           # met2 straps and the met3 track
FRAME = (175, 575)       # the met1 vss frame over the outer cells' collector rings


def check_table(table):
    """The table must be 5x5 of A, B, D, with one A, eight B, and a B in the centre row on each
    side of any A there (the e2 stubs run along the centre row and must not cross A's pad)."""
    if len(table) != N or any(len(r) != N for r in table):
        raise ValueError(f"placement table must be {N}x{N}: {table}")
    letters = "".join(table)
    if set(letters) - set("ABD"):
        raise ValueError(f"placement table holds letters other than A, B, D: {table}")
    if letters.count("A") != 1 or letters.count("B") != 8:
        raise ValueError(f"placement table needs one A and eight B: {table}")
    mid = table[N // 2]
    if "B" not in mid:
        raise ValueError("the centre row needs a B unit for the e2 stubs")
    left, right = mid.index("B"), mid.rindex("B")
    if "A" in mid[:left] or "A" in mid[right + 1:]:
        raise ValueError("an A unit lies on the path of an e2 stub in the centre row")


def origin(r, c):
    """Lower-left corner of the unit at row r (0 at the top), column c."""
    return c * P, (N - 1 - r) * P


def centre(r, c):
    x, y = origin(r, c)
    return x + C, y + C


def side_ties(shapes, ox, oy, inner, outer):
    """li1 ties at the middle of each side of a cell from ring edge `inner` (cell-relative,
    measured from the cell's edge) to `outer`, on all four sides (every unit alike)."""
    h = TIE_W // 2
    a, b = inner, outer
    shapes.insert(box(ox + a, oy + C - h, ox + b, oy + C + h))              # left
    shapes.insert(box(ox + S - a, oy + C - h, ox + S - b, oy + C + h))      # right
    shapes.insert(box(ox + C - h, oy + a, ox + C + h, oy + b))              # bottom
    shapes.insert(box(ox + C - h, oy + S - a, ox + C + h, oy + S - b))      # top


def draw_pnp(layout, table=PLACEMENT):
    """vintor_pnp, the Kuijk core's diode array; returns the top cell.

    The kit's fixed cell sky130_fd_pr__pnp_05v5_W3p40L3p40 (6.7 um square; emitter on met1, base
    n-tap ring and collector p-tap ring on li1) is read from the kit and placed 25 times in a
    5x5 grid, from the placement table (data, row 0 at the top):

        A  Q1, one unit, emitter to port a
        B  Q2, eight units, emitters to port e2
        D  dummy: emitter, base and collector to vss

    Wiring, all drawn from the table, so that each unit gets the wiring its letter asks for:

    - every unit: its base ring tied to its collector ring on li1 at the middle of each side,
      and collector rings of neighbouring units tied across the gap on li1: one vss net of li1
      over the whole array, reached on met1 through a frame of mcons along the array's outer
      rings (vss);
    - D: its emitter tied to its base ring on li1 at the middle of each side;
    - A and B: via1 over the emitter into a met2 pad;
    - B: met2 straps between the centres of neighbouring B units (the ring of eight around Q1),
      and one met2 stub from each end of the B units in the centre row out to the array's left
      and right edges (port e2 on the left one);
    - A: via2 from its pad up to met3, and one met3 track along its column from the bottom edge
      of the array to the top (port a at the top).

    With Q1 at the centre, both straps are symmetric about the array's vertical and horizontal
    centre lines: e2 a ring with two horizontal stubs, a one vertical track, crossing only at
    right angles. Over other units' emitters, a's met3 track crosses the Q2 units above and
    below Q1 and the two dummies at the ends of its column; e2's stubs cross the two dummies at
    the ends of the centre row.
    """
    check_table(table)
    top, sh = new_leaf(layout, "vintor_pnp")
    unit = copy_cell(layout, kit("libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/"
                                 f"{PNP_UNIT}.gds"), PNP_UNIT)

    for r in range(N):
        for c in range(N):
            ox, oy = origin(r, c)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(ox, oy)))
            kind = table[r][c]
            # base ring to collector ring, every unit
            side_ties(sh["li1"], ox, oy, COLL_LI[0] + 200, BASE_LI[1] - 100)
            if kind == "D":
                # dummy: emitter to base ring
                side_ties(sh["li1"], ox, oy, BASE_LI[0] + 100, EMIT_LI + 200)
            else:
                lo, hi = PAD, S - PAD
                sh["met2"].insert(box(ox + lo, oy + lo, ox + hi, oy + hi))
                cuts(sh, "via1", ox + lo, oy + lo, ox + hi, oy + hi, CUT_PITCH)
                if kind == "A":
                    sh["met3"].insert(box(ox + lo, oy + lo, ox + hi, oy + hi))
                    cuts(sh, "via2", ox + lo, oy + lo, ox + hi, oy + hi, CUT_PITCH)
            # collector rings of neighbouring units, across the gap on li1 (to the right, up)
            h = TIE_W // 2
            if c < N - 1:
                sh["li1"].insert(box(ox + S - COLL_LI[1] + 100, oy + C - h,
                                     ox + P + COLL_LI[1] - 100, oy + C + h))
            if r > 0:
                sh["li1"].insert(box(ox + C - h, oy + S - COLL_LI[1] + 100,
                                     ox + C + h, oy + P + COLL_LI[1] - 100))

    width = (N - 1) * P + S
    h = STRAP_W // 2
    # e2: met2 straps between the centres of neighbouring B units
    for r in range(N):
        for c in range(N):
            if table[r][c] != "B":
                continue
            x, y = centre(r, c)
            if c + 1 < N and table[r][c + 1] == "B":
                x2, _ = centre(r, c + 1)
                sh["met2"].insert(box(x, y - h, x2, y + h))
            if r + 1 < N and table[r + 1][c] == "B":
                _, y2 = centre(r + 1, c)
                sh["met2"].insert(box(x - h, y, x + h, y2))
    # e2: stubs along the centre row to both edges of the array
    mid = N // 2
    xl, yc = centre(mid, table[mid].index("B"))
    xr, _ = centre(mid, table[mid].rindex("B"))
    sh["met2"].insert(box(0, yc - h, xl, yc + h))
    sh["met2"].insert(box(xr, yc - h, width, yc + h))
    sh["met2.label"].insert(db.Text("e2", db.Trans(h, yc)))
    # a: one met3 track along Q1's column, bottom edge to top edge
    ra, ca = next((r, row.index("A")) for r, row in enumerate(table) if "A" in row)
    xa, _ = centre(ra, ca)
    sh["met3"].insert(box(xa - h, 0, xa + h, width))
    sh["met3.label"].insert(db.Text("a", db.Trans(xa, width - h)))
    # vss: a met1 frame over the outer units' collector rings, with mcons into them
    f0, f1 = FRAME
    frame = db.Region(box(f0, f0, width - f0, width - f0)) - \
        db.Region(box(f1, f1, width - f1, width - f1))
    sh["met1"].insert(frame)
    m0 = (f0 + f1 - CUT["mcon"]) // 2
    for k in range(N):
        a0 = k * P + COLL_LI[1] + 150          # along the side, within that unit's ring
        a1 = k * P + S - COLL_LI[1] - 150
        for u0 in (m0, width - m0 - CUT["mcon"]):
            cuts(sh, "mcon", a0, u0, a1, u0 + CUT["mcon"], CUT_PITCH)    # bottom, top
            cuts(sh, "mcon", u0, a0, u0 + CUT["mcon"], a1, CUT_PITCH)    # left, right
    sh["met1.label"].insert(db.Text("vss", db.Trans(width // 2, (f0 + f1) // 2)))
    return top


# ==== vintor_res ====

RES_UNIT = "vintor_res_unit"   # Magic's res_high_po_1p41 cell, w 1.41 l 7.5, renamed
UNIT_W, UNIT_L = 1.41, 7.5
PITCH = 1890               # stripe pitch: 1.41 um poly + 0.48 um (poly.9), as Magic's nx > 1
POLY = (705, 5830)         # unit's poly half-width and half-length (checked against the cell)
RPM = (905, 6030)          # unit's rpm (86/20) half-extents
PSDM = (815, 5940)         # unit's psdm (94/20) half-extents
HEAD = (3695, 5800)        # unit's met1 head, from the centre line outwards (top; bottom mirrored)
WIRE = 320                 # riser (met1) and track (met2) width: via1 0.15 + 2 x 0.085
                           # (via.5a, m2.5)
ROW0 = 6300                # first track row's centre from the row's centre line
ROW_PITCH = 700            # track pitch: 0.32 um wires, 0.38 um apart (m2.2 asks 0.14)
RING_GAP = 600             # tap ring's inner edge beyond the rpm band and the outermost track
RING_W = 600               # tap ring width (tap, li1, met1)
PSDM_ENC = 125             # psdm around the tap (psd.5a)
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


def x_of(i):
    return i * PITCH


def res_unit(layout):
    """The unit resistor from Magic's device generator, copied into `layout` as RES_UNIT."""
    rc = kit("libs.tech/magic/sky130A.magicrc")
    with tempfile.TemporaryDirectory() as tmp:
        (Path(tmp) / "unit.tcl").write_text(MAGIC_TCL.format(w=UNIT_W, l=UNIT_L, name=RES_UNIT))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "unit.tcl"],
                             cwd=tmp, capture_output=True, text=True, timeout=300)
        gds = Path(tmp) / "unit.gds"
        if run.returncode != 0 or not gds.exists():
            raise RuntimeError("Magic did not write the unit: "
                               f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
        unit = copy_cell(layout, gds, RES_UNIT)
    # the drawing below leans on these extents: stop if the generator ever draws otherwise
    for name, (hx, hy) in (("rpm", RPM), ("psdm", PSDM), ("poly", POLY)):
        got = unit.bbox_per_layer(layout.layer(*LAYERS[name]))
        if got != db.Box(-hx, -hy, hx, hy):
            raise RuntimeError(f"unit {name} is {got}, expected +-{hx} x +-{hy}")
    marker = unit.bbox_per_layer(layout.layer(66, 13))   # the poly resistor's body: w x l
    if (marker.width(), marker.height()) != (round(UNIT_W * 1000), round(UNIT_L * 1000)):
        raise RuntimeError(f"unit body is {marker}, expected {UNIT_W} x {UNIT_L} um")
    return unit


def check_res(stripes, tracks):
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
    """vintor_res, the Kuijk core's resistor row; returns the top cell.

    130 unit resistors, each the kit's sky130_fd_pr__res_high_po at w = 1.41 um (a kit width)
    and l = 7.5 um, stand as vertical stripes side by side in one row, at the pitch of Magic's
    own generator (1.89 um: 0.48 um of poly resistor spacing, poly.9). The unit cell comes from
    Magic's device generator (sky130::sky130_fd_pr__res_high_po_1p41); everything else is drawn
    here from the placement table STRIPES, which lists, stripe by stripe from left to right,
    which unit of the schematic (ip/vintor_res.sp) sits there and which net its top and bottom
    heads carry.

    Arrangement (architecture, Drawn core; design review, D1):
    - two dummies at each end, all terminals on vss;
    - each resistor split into two halves placed mirror-symmetric about the row's centre, so
      that the centroids of R1 (34 units), R2 (82 units: seg4..seg0, r2h, r2q, r2a) and R3 (10
      units) all lie at the centre; only seg1_1 (one unit) has an r2a unit as its mirror;
    - each half in five cells of 12 or 13 stripes, one R3 unit near each cell's middle between
      R1 units, and R2 units around them, so that R1, R2 and R3 also see nearly the same spread
      of a gradient (rms distance from the centre 37.4, 36.0 and 36.0 stripe pitches, as the
      placement test reads them from the GDS); the trim segments sit in the cells next to the
      centre;
    - units of one resistor that follow each other in the chain and sit side by side are joined
      by a short met1 strap at alternate ends (a serpentine): every net sits at one end only.

    Wiring, all straight, from the table:
    - met1 straps between the heads of neighbouring stripes whose heads carry the same net;
    - a net whose heads lie in more than one strapped group gets one met2 track in the channel
      above (top heads) or below (bottom heads) the row, on the track row that TRACKS gives it,
      with a met1 riser and a via1 from one head of each group;
    - a p+ substrate tap ring (tap, li1, met1) around row and channels: the bodies (substrate)
      and the dummies' heads on vss.
    Every port is labelled on met1 (68/5) in the top cell: on a met1 patch over the first head
    of its net, vss on the ring.
    """
    ends = check_res(stripes, tracks)
    top, sh = new_leaf(layout, "vintor_res")
    unit = res_unit(layout)
    n = len(stripes)
    sign = {"top": 1, "bottom": -1}

    # the units, and one rpm and psdm band over the whole row: side by side, the units' own
    # implants would leave 0.08 um of rpm (rpm.2 asks 0.84) and 0.26 um of psdm (psd.2, 0.38)
    for i in range(n):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x_of(i), 0)))
    sh["rpm"].insert(box(-RPM[0], -RPM[1], x_of(n - 1) + RPM[0], RPM[1]))
    sh["psdm"].insert(box(-PSDM[0], -PSDM[1], x_of(n - 1) + PSDM[0], PSDM[1]))

    def head(end, x1, x2):
        """A met1 strap at the heads' height, from x1 to x2, at the top or bottom end."""
        return box(x1, sign[end] * HEAD[0], x2, sign[end] * HEAD[1])

    # straps: neighbouring heads on the same net, at the end where their chain meets
    for i in range(n - 1):
        for col, end in ((1, "top"), (2, "bottom")):
            if stripes[i][col] == stripes[i + 1][col]:
                sh["met1"].insert(head(end, x_of(i), x_of(i + 1)))

    # tracks: one met2 line per net in the channel, a met1 riser and via1 from each group
    w = WIRE // 2
    for end in ("top", "bottom"):
        s = sign[end]
        for r, row in enumerate(tracks[end]):
            y = s * (ROW0 + r * ROW_PITCH)
            for net in row:
                xs = [x_of(g[0]) for g in ends[end][net]]
                for x in xs:
                    sh["met1"].insert(box(x - w, s * HEAD[1], x + w, y + s * w))
                    via1(sh, x, y)
                sh["met2"].insert(box(min(xs) - w, y - w, max(xs) + w, y + w))

    # port labels on a met1 patch over the first head of each port's net
    for net in RES_PORTS:
        end = "top" if net in ends["top"] else "bottom"
        if net not in ends[end]:
            raise ValueError(f"port {net} is on no head")
        x, y0, y1 = x_of(ends[end][net][0][0]), sign[end] * HEAD[0], sign[end] * HEAD[1]
        sh["met1"].insert(box(x - 655, y0, x + 655, y1))
        sh["met1.label"].insert(db.Text(net, db.Trans(x, (y0 + y1) // 2)))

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
            sh[layer].insert(b)
        sh["psdm"].insert(b.enlarged(PSDM_ENC, PSDM_ENC))
    for b in sides[:2]:
        cuts(sh, "licon", b.left, b.bottom, b.right, b.top, CUT_PITCH)
        cuts(sh, "mcon", b.left, b.bottom, b.right, b.top, CUT_PITCH)
    for b in sides[2:]:   # clear of the corners, where the top and bottom sides have cuts
        cuts(sh, "licon", b.left, b.bottom + 300, b.right, b.top - 300, CUT_PITCH)
        cuts(sh, "mcon", b.left, b.bottom + 300, b.right, b.top - 300, CUT_PITCH)
    sh["met1.label"].insert(db.Text("vss", db.Trans(x_l - RING_W // 2, 0)))

    # dummies: their heads strapped (above) and the outermost ones to the ring, both ends
    for end in ("top", "bottom"):
        if stripes[0][1 if end == "top" else 2] == "vss":
            sh["met1"].insert(head(end, x_l, x_of(0)))
        if stripes[-1][1 if end == "top" else 2] == "vss":
            sh["met1"].insert(head(end, x_of(n - 1), x_r))
    return top


# ==== vintor_pair ====

# Finger and strip sizes (x runs along the row, y along the gate width)
W = 100000         # gate width per finger (schematic w=100)
L = 5000           # gate length (schematic l=5)
PD = 290           # drain strip: licon 170 + 2 x 60 (licon.11 0.055 to gate, licon.5c 0.06)
PS = 300           # source p+ beside a gate: a butted n-tap keeps 0.30 from a pfet gate (poly.6)
TAP = 400          # butted n-tap in a source strip: NSDM width >= 0.40 between p+ (diff/tap.5)
BREAK = 270        # diffusion break between the row and a dummy (difftap.3)
DUM_IN = 440       # dummy's inner strip: makes the dummy-to-end-finger gap 290+270+440 = 1000,
                   # the width of a source strip, so every gate sees gaps of 0.29 or 1.0 um
PAIR_PITCH = {"licon": 340, "mcon": 360}   # cut size 0.17 + spacing 0.17 (licon), 0.19 (mcon)

# Vertical plan (y = 0 at the bottom edge of the diffusion)
POLY_TOP = W + 150          # poly endcap beyond diffusion (poly.8 >= 0.13)
PC_Y = (-405, -235)         # gate contact row: 0.235 from p+ diffusion (licon.9 + psdm.5a)
POLY_BOT = -485             # poly encloses the gate contacts by 0.08 (licon.8a)
NPC_Y = (-505, -135)        # npc encloses the poly contacts by 0.1
BUS_H = 800                 # met2 bus height: two via1 rows
BUS = {                     # met2 bus centre lines
    "d1": W + 1300, "d2": W + 2400,          # drains above the row
    "s": -1500, "g1": -2600, "g2": -3700,    # source and gates below it
}
PTAP_Y = (-5400, -4990)     # substrate tap strip, 0.59 below the n-well (diff/tap.11 >= 0.13)
NW_MARGIN = 1000            # n-well beyond the diffusion (>= 0.18, diff/tap.8 and .10)
NW_Y = (-4400, W + 3100)    # n-well under every bus too, so that each bus sees s below it


def via_stack(sh, x, y):
    """Two via1 cuts one above the other, centred at (x, y): a strip or stub landing on a bus."""
    via1(sh, x, y - 160)
    via1(sh, x, y + 160)


def plan_row(row):
    """From the placement table, the x plan: the gates and the strips between them.

    Returns (gates, strips): gates as (x0, kind); strips as (x0, width, net, parts, dummy),
    where parts lists (x0, x1, 'p'|'n') pieces of p+ diffusion and butted n-tap.
    Strips between active fingers alternate drain and source; a drain strip is shared by two
    fingers of one side. The parity is the one for which every shared drain is one side's.
    """
    fingers = [c for c in row if c in "AB"]
    assert row.replace(" ", "")[0] == "D" and row.replace(" ", "")[-1] == "D", "dummies at both ends"
    assert len(fingers) == 16, "sixteen active fingers"
    for first_drain in (True, False):
        kinds = ["D" if (k % 2 == 0) == first_drain else "S" for k in range(17)]
        if all(fingers[k - 1] == fingers[k] for k in range(1, 16) if kinds[k] == "D"):
            break
    else:
        raise ValueError("no strip parity gives one side to every shared drain")

    gates, strips, x = [], [], 0

    def strip(width, net, parts, dummy=False):
        nonlocal x
        strips.append((x, width, net, [(x + a, x + b, t) for a, b, t in parts], dummy))
        x += width

    def source():
        strip(PS + TAP + PS, "s", [(0, PS, "p"), (PS, PS + TAP, "n"), (PS + TAP, 2 * PS + TAP, "p")])

    def active(k):
        if kinds[k] == "S":
            source()
        else:
            side = fingers[k - 1] if k > 0 else fingers[0]
            strip(PD, SIDE[side][0], [(0, PD, "p")])

    # left dummy: outer strip, gate, inner strip, then the break to the row
    strip(PD, "s", [(0, PD, "p")], True)
    gates.append((x, "D")); x += L
    strip(DUM_IN, "s", [(0, DUM_IN, "p")], True)
    x += BREAK
    for k, f in enumerate(fingers):
        active(k)
        gates.append((x, f)); x += L
    active(16)
    x += BREAK
    strip(DUM_IN, "s", [(0, DUM_IN, "p")], True)
    gates.append((x, "D")); x += L
    strip(PD, "s", [(0, PD, "p")], True)
    return gates, strips


def draw_pair(layout, row=ROW):
    """vintor_pair, the error amplifier's input pair; returns the top cell.

    Sixteen pfet_01v8_lvt fingers of W = 100 um, L = 5 um in one row, in the order of the
    placement table (ROW: ABBA four times, common centroid), a dummy finger at each end held off
    (every terminal at s), one n-well tied to the source s, and a p-substrate tap outside the
    well labelled vss. x runs along the row, y along the gate width.
      - Gate stripes are vertical: L = 5 um across x, W = 100 um along y, one stripe a finger.
      - Strips between gates alternate drain and source. A drain strip (0.29 um) is shared by
        the two fingers of one side beside it. A source strip is p+ 0.30 | n-tap 0.40 | p+ 0.30:
        each finger has its own 0.30 um of source (the schematic's as takes 0.29; a butted tap
        keeps 0.30 from a pfet gate, poly.6), and the butted n-tap ties the well to s within
        reach of every p+ diffusion (latch-up rule LU.3: p+ diffusion within 15 um of an n-tap,
        which taps at the ends of a 100 um finger alone cannot give).
      - ABBA four times needs the drain strips at the row's two ends (both d1): each dummy
        stands on its own diffusion, 0.27 um beyond, so that it shares no drain with an active
        finger.
      - Metal: li1 and met1 run along each strip and gate head; met2 buses run across the row:
        drains at the top (d1, d2), source and gates at the bottom (s, g1, g2). Every drain
        strip runs under both drain buses and every gate stub under s, g1 and g2, so that both
        sides see the same crossings.
    """
    top, sh = new_leaf(layout, "vintor_pair")
    gates, strips = plan_row(row)
    x_end = strips[-1][0] + strips[-1][1]

    # ---- diffusion, taps and implants ----
    pdiff, ntap = db.Region(), db.Region()
    for x0, _, _, parts, _ in strips:
        for a, b, t in parts:
            (pdiff if t == "p" else ntap).insert(db.Box(a, 0, b, W))
    for gx, _ in gates:
        pdiff.insert(db.Box(gx, 0, gx + L, W))               # channel under each gate
    pdiff.merge()
    sh["diff"].insert(pdiff)
    sh["tap"].insert(ntap)
    # nsdm exactly over each butted tap, 0.125 beyond its ends (nsd.5a); psdm over the rest of
    # the row with 0.125 beyond the p+ (psd.5a), butting the nsdm along the taps
    nsdm = db.Region([db.Box(p.bbox().left, -125, p.bbox().right, W + 125) for p in ntap.each()])
    psdm = db.Region(db.Box(-125, -125, x_end + 125, W + 125)) - nsdm
    sh["nsdm"].insert(nsdm)
    sh["psdm"].insert(psdm)
    # lvt marker 0.18 beyond every gate, as the kit's generator draws an lvt pfet; over the
    # dummies too, so that every finger has the same surroundings
    sh["lvtn"].insert(box(gates[0][0] - 180, -180, gates[-1][0] + L + 180, W + 180))
    # one n-well under the whole row and its buses, tied to s through the butted taps
    sh["nwell"].insert(box(-NW_MARGIN, NW_Y[0], x_end + NW_MARGIN, NW_Y[1]))

    # ---- S/D strips: licon, li1, mcon, met1, and the via1 onto the strip's bus ----
    bus_x = (0, x_end)
    for x0, width, net, parts, dummy in strips:
        cx = x0 + width // 2
        for a, b, t in parts:                                  # licon column on every piece
            cuts(sh, "licon", a, 120, b, W - 120, PAIR_PITCH["licon"])   # tap licon.7: 0.12 at ends
        sh["li1"].insert(box(x0, 40, x0 + width, W - 40))      # li.5: 0.08 beyond the licons
        if dummy:
            # a dummy carries no current: li1 along it, met1 only at its foot, so that no s metal
            # runs beside the end drain strips (which are d1's only)
            cuts(sh, "mcon", cx - 85, 150, cx + 85, 1500, PAIR_PITCH["mcon"])
            sh["met1"].insert(box(cx - 200, BUS["s"] - BUS_H // 2, cx + 200, 1560))
            via_stack(sh, cx, BUS["s"])
            continue
        cuts(sh, "mcon", cx - 85, 150, cx + 85, W - 150, PAIR_PITCH["mcon"])
        if net == "s":
            # source strips go down to the s bus, ending under the row's top edge
            sh["met1"].insert(box(cx - 200, BUS["s"] - BUS_H // 2, cx + 200, W - 90))
            via_stack(sh, cx, BUS["s"])
        else:
            # drain strips go up through both drain buses (equal crossings) and land on their own
            sh["met1"].insert(box(cx - 200, 90, cx + 200, BUS["d2"] + BUS_H // 2))
            via_stack(sh, cx, BUS[net])
            bus_x = (min(bus_x[0], cx - 200), max(bus_x[1], cx + 200))

    # ---- gates: poly stripe, contact head below the row, met1 stub down to its track ----
    # npc over all heads
    sh["npc"].insert(box(gates[0][0], NPC_Y[0], gates[-1][0] + L, NPC_Y[1]))
    for gx, kind in gates:
        cx = gx + L // 2
        sh["poly"].insert(box(gx, POLY_BOT, gx + L, POLY_TOP))
        cuts(sh, "licon", gx + 100, PC_Y[0], gx + L - 100, PC_Y[1], PAIR_PITCH["licon"])
        sh["li1"].insert(box(gx + 125, PC_Y[0], gx + L - 125, PC_Y[1]))
        cuts(sh, "mcon", gx + 195, PC_Y[0], gx + L - 195, PC_Y[1], PAIR_PITCH["mcon"])
        sh["met1"].insert(box(gx + 195, PC_Y[0] - 60, gx + L - 195, PC_Y[1] + 60))
        if kind == "D":
            # dummy held off: gate stub onto the s bus
            sh["met1"].insert(box(cx - 300, BUS["s"] - BUS_H // 2, cx + 300, PC_Y[1]))
            via_stack(sh, cx, BUS["s"])
        else:
            # active gate: stub under s, g1 and g2 (equal crossings), via onto its own track
            sh["met1"].insert(box(cx - 300, BUS["g2"] - BUS_H // 2, cx + 300, PC_Y[1]))
            via_stack(sh, cx, BUS[SIDE[kind][1]])

    # ---- met2 buses across the row, all of one length ----
    for net, y in BUS.items():
        sh["met2"].insert(box(bus_x[0], y - BUS_H // 2, bus_x[1], y + BUS_H // 2))

    # ---- substrate tap outside the n-well: vss, where the well's capacitance lands ----
    px0, px1 = 0, x_end
    sh["tap"].insert(box(px0, PTAP_Y[0], px1, PTAP_Y[1]))
    sh["psdm"].insert(box(px0 - 125, PTAP_Y[0] - 125, px1 + 125, PTAP_Y[1] + 125))
    cuts(sh, "licon", px0 + 120, PTAP_Y[0], px1 - 120, PTAP_Y[1], PAIR_PITCH["licon"])
    sh["li1"].insert(box(px0 + 40, PTAP_Y[0] + 120, px1 - 40, PTAP_Y[1] - 120))
    cuts(sh, "mcon", px0 + 120, PTAP_Y[0], px1 - 120, PTAP_Y[1], PAIR_PITCH["mcon"])
    sh["met1"].insert(box(px0 + 60, PTAP_Y[0] + 60, px1 - 60, PTAP_Y[1] - 60))

    # ---- port labels on met1, in the top cell ----
    def label(name, x, y):
        sh["met1.label"].insert(db.Text(name, db.Trans(x, y)))

    named = set()                      # each port once, on the met1 nearest the row's centre
    for gx, kind in sorted(gates, key=lambda g: abs(2 * g[0] + L - x_end)):
        if kind != "D" and SIDE[kind][1] not in named:
            named.add(SIDE[kind][1])
            label(SIDE[kind][1], gx + L // 2, BUS[SIDE[kind][1]])
    for x0, width, net, _, _ in sorted(strips, key=lambda s: abs(2 * s[0] + s[1] - x_end)):
        if net not in named:
            named.add(net)
            label(net, x0 + width // 2, BUS[net])
    label("vss", (px0 + px1) // 2, (PTAP_Y[0] + PTAP_Y[1]) // 2)
    return top


def main(argv):
    if len(argv) != 1:
        print("usage: python3 layout/core.py OUT_DIR", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for draw in (draw_pnp, draw_res, draw_pair):
        layout = db.Layout()
        top = draw(layout)
        gds = out / f"{top.name}.gds"
        layout.write(str(gds))
        bb = top.dbbox()
        print(f"{top.name}: {gds} ({bb.width():.2f} x {bb.height():.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
