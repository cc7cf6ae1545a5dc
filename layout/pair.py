"""vintor_pair: the error amplifier's input pair, drawn with klayout.db (architecture, Drawn core).

Sixteen pfet_01v8_lvt fingers of W = 60 um, L = 5 um in one row, in the order of ROW below
(ABBA four times, common centroid), a dummy finger at each end held off (every terminal at s),
one n-well tied to the source s, and a p-substrate tap outside the well labelled vss.

Run:  $PYTHON_EXE layout/pair.py build/layout   ->  build/layout/vintor_pair.gds

Geometry in nm (dbu 1 nm). x runs along the row, y along the gate width.
  - Gate stripes are vertical: L = 5 um across x, W = 60 um along y, one stripe a finger.
  - Strips between gates alternate drain and source. A drain strip (0.29 um) is shared by the
    two fingers of one side beside it. A source strip is p+ 0.30 | n-tap 0.40 | p+ 0.30: each
    finger has its own 0.30 um of source (the schematic's as takes 0.29; a butted tap keeps
    0.30 from a pfet gate, poly.6), and the butted n-tap ties the well to s within reach of
    every p+ diffusion (latch-up rule LU.3: p+ diffusion within 15 um of an n-tap, which taps
    at the ends of a 60 um finger alone cannot give).
  - ABBA four times needs the drain strips at the row's two ends (both d1): each dummy stands
    on its own diffusion, 0.27 um beyond, so that it shares no drain with an active finger.
  - Metal: li1 and met1 run along each strip and gate head; met2 buses run across the row:
    drains at the top (d1, d2), source and gates at the bottom (s, g1, g2). Every drain strip
    runs under both drain buses and every gate stub under s, g1 and g2, so that both sides see
    the same crossings.
"""
import os
import sys

import klayout.db as db

CELL = "vintor_pair"

# ---- Placement table (the data the placement test checks in the built GDS) ----
# Left to right, one letter a gate stripe: D = dummy held off (gate, source, drain at s),
# A = side 1 (drain d1, gate g1), B = side 2 (drain d2, gate g2).
ROW = "D ABBA ABBA ABBA ABBA D"
SIDE = {"A": ("d1", "g1"), "B": ("d2", "g2")}

# ---- Finger and strip sizes (nm) ----
W = 60000          # gate width per finger (schematic w=60)
L = 5000           # gate length (schematic l=5)
PD = 290           # drain strip: licon 170 + 2 x 60 (licon.11 0.055 to gate, licon.5c 0.06)
PS = 300           # source p+ beside a gate: a butted n-tap keeps 0.30 from a pfet gate (poly.6)
TAP = 400          # butted n-tap in a source strip: NSDM width >= 0.40 between p+ (diff/tap.5)
GAP = 270          # diffusion break between the row and a dummy (difftap.3)
DUM_IN = 440       # dummy's inner strip: makes the dummy-to-end-finger gap 290+270+440 = 1000,
                   # the width of a source strip, so every gate sees gaps of 0.29 or 1.0 um

# ---- Vertical plan (nm, y = 0 at the bottom edge of the diffusion) ----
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

# ---- Layers (sky130 GDS numbers) ----
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "psdm": (94, 20), "nsdm": (93, 44),
    "lvtn": (125, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "met1_label": (68, 5), "via1": (68, 44), "met2": (69, 20),
}

CUT = {"licon": (170, 170), "mcon": (170, 190), "via1": (150, 170)}   # (size, spacing)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut_line(cell, layer, kind, x0, y0, x1, y1):
    """A row or column of contact cuts, centred in the box, along its longer side."""
    size, space = CUT[kind]
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    n = max(1, (length - size) // (size + space) + 1)
    start = (length - (n * size + (n - 1) * space)) // 2
    start -= start % 5                                     # stay on the 5 nm grid
    cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
    for i in range(n):
        p = (x0 if along_x else y0) + start + i * (size + space)
        if along_x:
            box(cell, layer, p, cy - size // 2, p + size, cy + size // 2 + size % 2)
        else:
            box(cell, layer, cx - size // 2, p, cx + size // 2 + size % 2, p + size)


def via_stack(cell, ly, x, y):
    """Two via1 cuts one above the other, centred at (x, y): a strip or stub landing on a bus."""
    for dy in (-160, 160):
        box(cell, ly["via1"], x - 75, y + dy - 75, x + 75, y + dy + 75)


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
    x += GAP
    for k, f in enumerate(fingers):
        active(k)
        gates.append((x, f)); x += L
    active(16)
    x += GAP
    strip(DUM_IN, "s", [(0, DUM_IN, "p")], True)
    gates.append((x, "D")); x += L
    strip(PD, "s", [(0, PD, "p")], True)
    return gates, strips


def draw_pair(layout):
    """Draw vintor_pair into layout (dbu 1 nm) and return its top cell."""
    ly = {name: layout.layer(*num) for name, num in LAYERS.items()}
    top = layout.create_cell(CELL)
    gates, strips = plan_row(ROW)
    x_end = strips[-1][0] + strips[-1][1]

    # ---- diffusion, taps and implants ----
    pdiff, ntap = db.Region(), db.Region()
    for x0, _, _, parts, _ in strips:
        for a, b, t in parts:
            (pdiff if t == "p" else ntap).insert(db.Box(a, 0, b, W))
    for gx, _ in gates:
        pdiff.insert(db.Box(gx, 0, gx + L, W))               # channel under each gate
    pdiff.merge()
    top.shapes(ly["diff"]).insert(pdiff)
    top.shapes(ly["tap"]).insert(ntap)
    # nsdm exactly over each butted tap, 0.125 beyond its ends (nsd.5a); psdm over the rest of
    # the row with 0.125 beyond the p+ (psd.5a), butting the nsdm along the taps
    nsdm = db.Region([db.Box(p.bbox().left, -125, p.bbox().right, W + 125) for p in ntap.each()])
    psdm = db.Region(db.Box(-125, -125, x_end + 125, W + 125)) - nsdm
    top.shapes(ly["nsdm"]).insert(nsdm)
    top.shapes(ly["psdm"]).insert(psdm)
    # lvt marker 0.18 beyond every gate, as the kit's generator draws an lvt pfet; over the
    # dummies too, so that every finger has the same surroundings
    box(top, ly["lvtn"], gates[0][0] - 180, -180, gates[-1][0] + L + 180, W + 180)
    # one n-well under the whole row and its buses, tied to s through the butted taps
    box(top, ly["nwell"], -NW_MARGIN, NW_Y[0], x_end + NW_MARGIN, NW_Y[1])

    # ---- S/D strips: licon, li1, mcon, met1, and the via1 onto the strip's bus ----
    bus_x = (0, x_end)
    for x0, width, net, parts, dummy in strips:
        cx = x0 + width // 2
        for a, b, t in parts:                                  # licon column on every piece
            cut_line(top, ly["licon"], "licon", a, 120, b, W - 120)   # tap licon.7: 0.12 at ends
        box(top, ly["li1"], x0, 40, x0 + width, W - 40)        # li.5: 0.08 beyond the licons
        if dummy:
            # a dummy carries no current: li1 along it, met1 only at its foot, so that no s metal
            # runs beside the end drain strips (which are d1's only)
            cut_line(top, ly["mcon"], "mcon", cx - 85, 150, cx + 85, 1500)
            box(top, ly["met1"], cx - 200, BUS["s"] - BUS_H // 2, cx + 200, 1560)
            via_stack(top, ly, cx, BUS["s"])
            continue
        cut_line(top, ly["mcon"], "mcon", cx - 85, 150, cx + 85, W - 150)
        if net == "s":
            # source strips go down to the s bus, ending under the row's top edge
            box(top, ly["met1"], cx - 200, BUS["s"] - BUS_H // 2, cx + 200, W - 90)
            via_stack(top, ly, cx, BUS["s"])
        else:
            # drain strips go up through both drain buses (equal crossings) and land on their own
            box(top, ly["met1"], cx - 200, 90, cx + 200, BUS["d2"] + BUS_H // 2)
            via_stack(top, ly, cx, BUS[net])
            bus_x = (min(bus_x[0], cx - 200), max(bus_x[1], cx + 200))

    # ---- gates: poly stripe, contact head below the row, met1 stub down to its track ----
    box(top, ly["npc"], gates[0][0], NPC_Y[0], gates[-1][0] + L, NPC_Y[1])  # npc over all heads
    for gx, kind in gates:
        cx = gx + L // 2
        box(top, ly["poly"], gx, POLY_BOT, gx + L, POLY_TOP)
        cut_line(top, ly["licon"], "licon", gx + 100, PC_Y[0], gx + L - 100, PC_Y[1])
        box(top, ly["li1"], gx + 125, PC_Y[0], gx + L - 125, PC_Y[1])
        cut_line(top, ly["mcon"], "mcon", gx + 195, PC_Y[0], gx + L - 195, PC_Y[1])
        box(top, ly["met1"], gx + 195, PC_Y[0] - 60, gx + L - 195, PC_Y[1] + 60)
        if kind == "D":
            # dummy held off: gate stub onto the s bus
            box(top, ly["met1"], cx - 300, BUS["s"] - BUS_H // 2, cx + 300, PC_Y[1])
            via_stack(top, ly, cx, BUS["s"])
        else:
            # active gate: stub under s, g1 and g2 (equal crossings), via onto its own track
            box(top, ly["met1"], cx - 300, BUS["g2"] - BUS_H // 2, cx + 300, PC_Y[1])
            via_stack(top, ly, cx, BUS[SIDE[kind][1]])

    # ---- met2 buses across the row, all of one length ----
    for net, y in BUS.items():
        box(top, ly["met2"], bus_x[0], y - BUS_H // 2, bus_x[1], y + BUS_H // 2)

    # ---- substrate tap outside the n-well: vss, where the well's capacitance lands ----
    px0, px1 = 0, x_end
    box(top, ly["tap"], px0, PTAP_Y[0], px1, PTAP_Y[1])
    box(top, ly["psdm"], px0 - 125, PTAP_Y[0] - 125, px1 + 125, PTAP_Y[1] + 125)
    cut_line(top, ly["licon"], "licon", px0 + 120, PTAP_Y[0], px1 - 120, PTAP_Y[1])
    box(top, ly["li1"], px0 + 40, PTAP_Y[0] + 120, px1 - 40, PTAP_Y[1] - 120)
    cut_line(top, ly["mcon"], "mcon", px0 + 120, PTAP_Y[0], px1 - 120, PTAP_Y[1])
    box(top, ly["met1"], px0 + 60, PTAP_Y[0] + 60, px1 - 60, PTAP_Y[1] - 60)

    # ---- port labels on met1, in the top cell ----
    def label(name, x, y):
        top.shapes(ly["met1_label"]).insert(db.Text(name, db.Trans(x, y)))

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


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_pair(layout)
    layout.write(os.path.join(out, CELL + ".gds"))
    print("wrote", os.path.join(out, CELL + ".gds"))
