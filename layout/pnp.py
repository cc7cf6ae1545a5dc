"""vintor_pnp: the Kuijk core's diode array, drawn with klayout.db (architecture, Drawn core).

The kit's fixed cell sky130_fd_pr__pnp_05v5_W3p40L3p40 (6.7 um square; emitter on met1, base
n-tap ring and collector p-tap ring on li1) is read from the kit and placed 25 times in a 5x5
grid, from the placement table PLACEMENT below (data, row 0 at the top):

    A  Q1, one unit, emitter to port a
    B  Q2, eight units, emitters to port e2
    D  dummy: emitter, base and collector to vss

Wiring, all drawn from the table, so that each unit gets the wiring its letter asks for:

- every unit: its base ring tied to its collector ring on li1 at the middle of each side, and
  collector rings of neighbouring units tied across the gap on li1: one vss net of li1 over the
  whole array, reached on met1 through a frame of mcons along the array's outer rings (vss);
- D: its emitter tied to its base ring on li1 at the middle of each side;
- A and B: via1 over the emitter into a met2 pad;
- B: met2 straps between the centres of neighbouring B units (the ring of eight around Q1), and
  one met2 stub from each end of the B units in the centre row out to the array's left and
  right edges (port e2 on the left one);
- A: via2 from its pad up to met3, and one met3 track along its column from the bottom edge of
  the array to the top (port a at the top).

With Q1 at the centre, both straps are symmetric about the array's vertical and horizontal
centre lines: e2 a ring with two horizontal stubs, a one vertical track, crossing only at right
angles. Over other units' emitters, a's met3 track crosses the Q2 units above and below Q1 and
the two dummies at the ends of its column; e2's stubs cross the two dummies at the ends of the
centre row.

Usage: python3 layout/pnp.py [--table FILE] [--out GDS]
  FILE: five lines of five letters (A, B, D), replacing PLACEMENT (for scratch copies);
  GDS: default build/layout/vintor_pnp.gds.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CELL = "vintor_pnp"
UNIT = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
UNIT_GDS = ("sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/"
            "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")

# The placement table: Q1 (A) at the centre, the eight Q2 units (B) in the 3x3 around it, the
# sixteen dummies (D) in the outer ring. Row 0 is the top row.
PLACEMENT = [
    "DDDDD",
    "DBBBD",
    "DBABD",
    "DBBBD",
    "DDDDD",
]

# ---- geometry, in database units (1 nm) ----
S = 6700            # the kit cell's size (its psdm reaches its edge)
GAP = 500           # between cells: psdm spacing 0.38 um, tap to tap 0.27 um (rings 0.13 in)
P = S + GAP         # grid pitch, 7.2 um
C = S // 2          # the cell's centre, also its emitter's centre
# the kit cell's rings and emitter, cell-relative (read from its GDS)
COLL_LI = (130, 625)     # collector p-tap ring on li1, outer and inner edge
BASE_LI = (945, 1305)    # base n-tap ring on li1
EMIT_LI = 1615           # emitter li1 square from 1615 to 6700-1615
EMIT_M1 = 1825           # emitter met1 square from 1825 to 6700-1825
TIE_W = 500              # width of the li1 ties
PAD = 1900               # met2 (and met3) pad over the emitter, 1900 to 6700-1900
STRAP_W = 1000           # met2 straps and the met3 track
FRAME = (175, 575)       # the met1 vss frame over the outer cells' collector rings
MCON, MCON_PITCH = 170, 500
VIA1, VIA1_PITCH = 150, 500
VIA2, VIA2_PITCH = 200, 500

LAYERS = {
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "li1.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}
N = 5


def read_table(path):
    rows = [ln.strip() for ln in Path(path).read_text().splitlines()
            if ln.strip() and not ln.lstrip().startswith("#")]
    return rows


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


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via_array(shapes, x1, y1, x2, y2, size, pitch):
    """Square cuts of `size` at `pitch`, centred in the box x1..x2, y1..y2."""
    nx = (x2 - x1 - size) // pitch + 1
    ny = (y2 - y1 - size) // pitch + 1
    x0 = x1 + (x2 - x1 - ((nx - 1) * pitch + size)) // 2
    y0 = y1 + (y2 - y1 - ((ny - 1) * pitch + size)) // 2
    for i in range(nx):
        for j in range(ny):
            shapes.insert(db.Box(x0 + i * pitch, y0 + j * pitch,
                                 x0 + i * pitch + size, y0 + j * pitch + size))


def side_ties(shapes, ox, oy, inner, outer):
    """li1 ties at the middle of each side of a cell from ring edge `inner` (cell-relative,
    measured from the cell's edge) to `outer`, on all four sides (every unit alike)."""
    h = TIE_W // 2
    a, b = inner, outer
    shapes.insert(box(ox + a, oy + C - h, ox + b, oy + C + h))              # left
    shapes.insert(box(ox + S - a, oy + C - h, ox + S - b, oy + C + h))      # right
    shapes.insert(box(ox + C - h, oy + a, ox + C + h, oy + b))              # bottom
    shapes.insert(box(ox + C - h, oy + S - a, ox + C + h, oy + S - b))      # top


def draw(layout, table=PLACEMENT, pdk_root=None):
    """Draw vintor_pnp into `layout` from `table`; returns the top cell."""
    check_table(table)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    layout.dbu = 0.001
    unit_layout = db.Layout()
    unit_layout.read(str(Path(pdk_root) / UNIT_GDS))
    unit_src = unit_layout.cell(UNIT)
    if unit_src is None:
        raise RuntimeError(f"{UNIT} not found in the kit's GDS")
    unit = layout.cell(UNIT) or layout.create_cell(UNIT)
    unit.copy_tree(unit_src)
    top = layout.create_cell(CELL)
    L = {k: top.shapes(layout.layer(*v)) for k, v in LAYERS.items()}

    for r in range(N):
        for c in range(N):
            ox, oy = origin(r, c)
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(ox, oy)))
            kind = table[r][c]
            # base ring to collector ring, every unit
            side_ties(L["li1"], ox, oy, COLL_LI[0] + 200, BASE_LI[1] - 100)
            if kind == "D":
                # dummy: emitter to base ring
                side_ties(L["li1"], ox, oy, BASE_LI[0] + 100, EMIT_LI + 200)
            else:
                lo, hi = PAD, S - PAD
                L["met2"].insert(box(ox + lo, oy + lo, ox + hi, oy + hi))
                via_array(L["via1"], ox + lo, oy + lo, ox + hi, oy + hi, VIA1, VIA1_PITCH)
                if kind == "A":
                    L["met3"].insert(box(ox + lo, oy + lo, ox + hi, oy + hi))
                    via_array(L["via2"], ox + lo, oy + lo, ox + hi, oy + hi, VIA2, VIA2_PITCH)
            # collector rings of neighbouring units, across the gap on li1 (to the right, up)
            h = TIE_W // 2
            if c < N - 1:
                L["li1"].insert(box(ox + S - COLL_LI[1] + 100, oy + C - h,
                                    ox + P + COLL_LI[1] - 100, oy + C + h))
            if r > 0:
                L["li1"].insert(box(ox + C - h, oy + S - COLL_LI[1] + 100,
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
                L["met2"].insert(box(x, y - h, x2, y + h))
            if r + 1 < N and table[r + 1][c] == "B":
                _, y2 = centre(r + 1, c)
                L["met2"].insert(box(x - h, y, x + h, y2))
    # e2: stubs along the centre row to both edges of the array
    mid = N // 2
    xl, yc = centre(mid, table[mid].index("B"))
    xr, _ = centre(mid, table[mid].rindex("B"))
    L["met2"].insert(box(0, yc - h, xl, yc + h))
    L["met2"].insert(box(xr, yc - h, width, yc + h))
    L["met2.label"].insert(db.Text("e2", db.Trans(h, yc)))
    # a: one met3 track along Q1's column, bottom edge to top edge
    ra, ca = next((r, row.index("A")) for r, row in enumerate(table) if "A" in row)
    xa, _ = centre(ra, ca)
    L["met3"].insert(box(xa - h, 0, xa + h, width))
    L["met3.label"].insert(db.Text("a", db.Trans(xa, width - h)))
    # vss: a met1 frame over the outer units' collector rings, with mcons into them
    f0, f1 = FRAME
    frame = db.Region(box(f0, f0, width - f0, width - f0)) - \
        db.Region(box(f1, f1, width - f1, width - f1))
    L["met1"].insert(frame)
    m0 = (f0 + f1 - MCON) // 2
    for k in range(N):
        a0 = k * P + COLL_LI[1] + 150          # along the side, within that unit's ring
        a1 = k * P + S - COLL_LI[1] - 150
        for u0 in (m0, width - m0 - MCON):
            via_array(L["mcon"], a0, u0, a1, u0 + MCON, MCON, MCON_PITCH)  # bottom, top
            via_array(L["mcon"], u0, a0, u0 + MCON, a1, MCON, MCON_PITCH)  # left, right
    L["met1.label"].insert(db.Text("vss", db.Trans(width // 2, (f0 + f1) // 2)))
    return top


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--table", help="five lines of five letters A, B, D (default: PLACEMENT)")
    ap.add_argument("--out", default=str(ROOT / "build/layout/vintor_pnp.gds"))
    args = ap.parse_args(argv)
    table = read_table(args.table) if args.table else PLACEMENT
    layout = db.Layout()
    draw(layout, table)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    print(f"{CELL}: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
