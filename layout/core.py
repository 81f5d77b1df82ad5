# rutile-wake drawn core: the error amplifier `ea`, the bias `bias` and the compensation
# `comp`, drawn from the IHP SG13_dev PCells one at a time, with straight wires typed here.
# Each cell is its own GDS with its own top cell, ports labelled on metal.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py \
#       [-rd cells=ea,bias,comp] -rd out=build/layout [-rd png=docs]
#
# `make layout` runs it (GDS under build/layout/), `make layout-png` writes docs/layout_*.png.
# Coordinates are in um. In ea: Wires: Metal1 in the devices, Metal2 horizontal tracks, Metal3
# vertical trunks, 0.3 um wide (device strips 0.16 um). The wider Metal1 (tie rows, the d1
# bar, the dummies' straps, the nb line) keeps 0.3 um or more to any line beside it over
# more than 1 um, above the specification's wide-metal spacing (0.22 um).
import os

import pya

LIB = "SG13_dev"
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.text": (30, 25), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.text": (67, 25),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
VIA = {1: "Via1", 2: "Via2"}          # via n joins Metal n and Metal n+1
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# --- helpers ---------------------------------------------------------------------------

def pcell(cell, name, x, y, rot=0, **params):
    """Place one SG13_dev PCell (parameters as strings) with its origin at (x, y)."""
    ly = cell.layout()
    dev = ly.create_cell(name, LIB, {k: str(v) for k, v in params.items()})
    if dev is None:
        raise RuntimeError("no PCell %s in %s (KLAYOUT_PATH?)" % (name, LIB))
    cell.insert(pya.DCellInstArray(dev.cell_index(),
                                   pya.DTrans(rot, False, pya.DVector(x, y))))


def rect(cell, layer, x1, y1, x2, y2):
    li = cell.layout().layer(*LAYERS[layer])
    cell.shapes(li).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, x, y, lo, hi):
    """Via stack at (x, y) from Metal lo to Metal hi: 0.19 um cuts, 0.29 um end pads,
    0.40 um pads in between (Mn.d, 0.144 um^2)."""
    for m in range(lo, hi + 1):
        h = 0.145 if m in (lo, hi) else 0.2
        rect(cell, "Metal%d" % m, x - h, y - h, x + h, y + h)
    for m in range(lo, hi):
        rect(cell, VIA[m], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_stack(top, x, y, lo, hi):
    """Vias centred on (x, y) from metal index lo to hi (0 = Metal1 ... 5 = TopMetal1), each
    with the smallest pad that meets the enclosure and area rules."""
    for i in range(lo, hi):
        if VIAS[i] == "TopVia1":
            rect(top, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            rect(top, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)        # TV1.c 0.1
            rect(top, "TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)    # TM1.a 1.64
        else:
            rect(top, VIAS[i], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for m in (METALS[i], METALS[i + 1]):
                if m == "Metal1":
                    rect(top, m, x - 0.105, y - 0.145, x + 0.105, y + 0.145)  # V1.c 0.01, V1.c1 0.05
                else:
                    rect(top, m, x - 0.10, y - 0.36, x + 0.10, y + 0.36)      # Mn.d 0.144 um^2


def hwire(cell, m, x1, x2, y, w=0.3):
    rect(cell, "Metal%d" % m, x1, y - w / 2, x2, y + w / 2)


def vwire(cell, m, x, y1, y2, w=0.3):
    rect(cell, "Metal%d" % m, x - w / 2, y1, x + w / 2, y2)


def label(cell, m, x, y, text):
    """Port label as text on Metal m (1..5) in the top cell."""
    li = cell.layout().layer(*LAYERS["Metal%d.text" % m])
    cell.shapes(li).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def tie_row(cell, kind, x, y, w, l=1.0):
    """A substrate (ptap1) or n-well (ntap1) tie, Activ from (x, y), w along x and l along y
    (1 um by default: NBL.a for ntap1)."""
    pcell(cell, kind, x, y, w="%gu" % w, l="%gu" % l)


def gate_contact(cell, g1, g2, edge, s, c, pad=0.5, vertical=True):
    """Gate contact beside a MOS PCell, which draws none: a GatPoly strap across the gate
    (g1..g2) from inside the PCell's poly end (active edge + 0.18) to past the cut, one
    Cont 0.30 um from the active (Cnt.e 0.14), and a Metal1 pad of pad x 0.32 um (M1.d).
    s = +1 or -1 leaves the edge upwards or downwards (rightwards or leftwards if not
    vertical). Returns the pad's centre, where a Via1 fits."""
    def box(layer, a1, a2, b1, b2):          # a across the gate, b away from the edge
        b1, b2 = edge + s * b1, edge + s * b2
        if vertical:
            rect(cell, layer, a1, b1, a2, b2)
        else:
            rect(cell, layer, b1, a1, b2, a2)
    box("GatPoly", g1, g2, 0.15, 0.53)
    box("Cont", c - 0.08, c + 0.08, 0.30, 0.46)
    box("Metal1", c - pad / 2, c + pad / 2, 0.25, 0.57)
    return (c, edge + s * 0.41) if vertical else (edge + s * 0.41, c)


def crossed_rows(cell, kind, x0, pitch, ys, rows, w, l, dummy_y, unit):
    """Two rows of one-finger MOS units crossed around one centre (rows such as "DBAABD" over
    "DABBAD"), facing each other across the channel between them: places each PCell (w x l um)
    at x0 + pitch * column, row r's Activ from ys[r], and draws each dummy's (D) source and
    drain strips on Metal1 over dummy_y[r] (y1, y2), to its tie row. Then unit(r, c, t, x,
    edge, s, xl, xr) draws the gate contact and wiring of every unit, dummies included: x the
    PCell's origin, edge the active edge on the channel side and s its direction (+1 up, -1
    down), xl and xr the left and right source/drain strips."""
    for r, pattern in enumerate(rows):
        y0 = ys[r]
        edge, s = (y0 + w, 1) if r == 0 else (y0, -1)
        for c, t in enumerate(pattern):
            x = x0 + pitch * c
            pcell(cell, kind, x, y0, w="%gu" % w, l="%gu" % l, ng="1")
            xl, xr = x + 0.15, x + l + 0.53
            if t == "D":                     # shorted dummy: S and D to the tie row
                for xd in (xl, xr):
                    vwire(cell, 1, xd, dummy_y[r][0], dummy_y[r][1], 0.16)
            unit(r, c, t, x, edge, s, xl, xr)


# --- ea: the error amplifier (ip/ea.sp) ------------------------------------------------

def draw_ea(ly):
    top = ly.create_cell("ea")
    # Metal3 trunks, x (um), in the channel between the pair and the resistors
    T = {"en": 20.5, "d1": 22.2, "gate": 22.9, "s1": 23.6, "s2": 24.3}

    # Tail block (bottom left): tail XMT 32u/2u ng=4 and enable switch XMEN 10u/0.45u on a
    # tie row; the pair's bottom tie row above them closes the block (LU.b: < 7 um).
    tie_row(top, "ptap1", 0.5, 0.0, 13.4)
    pcell(top, "nmosHV", 1.0, 2.0, w="32u", l="2u", ng="4")             # XMT
    pcell(top, "nmosHV", 12.0, 2.0, w="10u", l="0.45u", ng="1")         # XMEN
    xs = [1.15 + 2.38 * k for k in range(5)]                # XMT strips: ts, tail, ts, ...
    for k, x in enumerate(xs):
        via(top, x, 4.0 if k % 2 == 0 else 7.0, 1, 2)
    via(top, 12.98, 4.0, 1, 2)                              # XMEN drain on ts
    hwire(top, 2, 1.0, 13.13, 4.0)                          # ts
    hwire(top, 2, 3.38, 11.55, 7.0)                         # tail
    rect(top, "Metal1", 12.07, 0.5, 12.23, 2.0)             # XMEN source to the tie
    # XMT gates: one strap over the four fingers, a cut on each, the nb line on Metal1
    rect(top, "GatPoly", 1.34, 10.15, 10.48, 10.53)
    for k in range(4):
        gate_contact(top, 1.34 + 2.38 * k, 3.34 + 2.38 * k, 10.0, 1, 2.34 + 2.38 * k)
    rect(top, "Metal1", 1.3, 10.25, 10.5, 10.57)
    label(top, 1, 5.0, 10.41, "nb")
    # XMEN gate: en, up to the en trunk
    ex, ey = gate_contact(top, 12.34, 12.79, 12.0, 1, 12.565)
    via(top, ex, ey, 1, 2)
    hwire(top, 2, ex - 0.15, T["en"] + 0.15, ey)
    via(top, T["en"], ey, 2, 3)
    # tail: down on Metal3, along the bottom on Metal2, up the right side to the resistors
    via(top, 11.4, 7.0, 2, 3)
    vwire(top, 3, 11.4, -0.95, 7.15)
    via(top, 11.4, -0.8, 2, 3)
    hwire(top, 2, 11.25, 39.35, -0.8)
    vwire(top, 2, 39.2, -0.95, 42.03)

    # Input pair: 4 + 4 units of 10u/2u, two rows crossed (row 0 BAAB, row 1 ABBA) with a
    # dummy at each row end; A = XM1 (fb, d1, s1), B = XM2 (ref, gate, s2). Units left of
    # the centre have the source on the left, those right of it are mirrored. Gate cuts in
    # the channel between the rows, onto fb and ref tracks on Metal2; S/D tracks over rows.
    PX, PP, PY = 1.0, 3.4, (15.0, 27.0)
    rows = ("DBAABD", "DABBAD")
    nets = {"A": ("s1", "d1", "fb"), "B": ("s2", "gate", "ref")}
    track = {"d1": 2.0, "gate": 4.0, "s1": 6.0, "s2": 8.0}
    yfb, yref = PY[0] + 10.41, PY[1] - 0.41
    tie_row(top, "ptap1", 0.5, 13.0, 20.7)
    tie_row(top, "ptap1", 0.5, 38.0, 20.7)
    rect(top, "Metal1", 0.3, 0.2, 0.75, 38.8)               # vss strap joining the tie rows
    label(top, 1, 6.0, 0.5, "vss")
    span = {}

    def pair_unit(r, c, t, x0, edge, s, xl, xr):
        if t == "D":                         # dummy: gate pad only (strapped after the rows)
            gate_contact(top, x0 + 0.34, x0 + 2.34, edge, s, x0 + (0.84 if c == 0 else 1.84))
            return
        src, drn, g = nets[t]
        xs_, xd = (xl, xr) if c <= 2 else (xr, xl)
        for x, n in ((xs_, src), (xd, drn)):
            via(top, x, PY[r] + track[n], 1, 2)
            a, b = span.get((r, n), (x, x))
            span[(r, n)] = (min(a, x), max(b, x))
        # cuts on the left of the gate in row 0, on the right in row 1, so that a
        # stub across the channel passes the other row's cut
        px, py = gate_contact(top, x0 + 0.34, x0 + 2.34, edge, s,
                              x0 + (0.84 if r == 0 else 1.84))
        ty = yfb if g == "fb" else yref
        if abs(ty - py) > 0.01:               # stub across the channel to the other track
            vwire(top, 1, px, min(py, ty) - 0.16, max(py, ty) + 0.16)
        via(top, px, ty, 1, 2)
        a, b = span.get(g, (px, px))
        span[g] = (min(a, px), max(b, px))

    crossed_rows(top, "nmosHV", PX, PP, PY, rows, 10, 2, ((13.5, 15.0), (37.0, 38.5)),
                 pair_unit)
    for c in (0, 5):                         # dummies' gates: strap to the outer strip
        x0 = PX + PP * c
        if c == 0:
            rect(top, "Metal1", x0 + 0.07, PY[0] + 10.0, x0 + 1.09, PY[1])
        else:
            rect(top, "Metal1", x0 + 1.59, PY[0] + 10.0, x0 + 2.61, PY[1])
    for r in (0, 1):
        for n in ("d1", "gate", "s1", "s2"):
            a, b = span[(r, n)]
            y = PY[r] + track[n]
            hwire(top, 2, a - 0.15, T[n] + 0.15, y)
            via(top, T[n], y, 2, 3)
    for n, y in (("fb", yfb), ("ref", yref)):
        hwire(top, 2, 0.2, span[n][1] + 0.15, y)
        label(top, 2, 0.5, y, n)
    rect(top, "ThickGateOx", 0.2, -0.4, 21.6, 39.4)

    # Degeneration: 8 rppd 2u x 19u, two rows crossed (row 0 BAAB, row 1 ABBA), in series
    # chains s1 -> A -> tail and s2 -> B -> tail. A crosses the gap between the rows on
    # Metal1, B on Metal2. 1 um between bars: SalBlock 0.6 um apart (Sal.b 0.42).
    RX, RP, RY = 27.0, 3.0, (0.7, 22.6)
    for r in (0, 1):
        for c in range(4):
            pcell(top, "rppd", RX + RP * c, RY[r], w="2u", l="19u", b="0")
    cx = [RX + RP * c for c in range(4)]
    hb = [RY[r] - 0.28 for r in (0, 1)]                     # bottom heads' centres
    ht = [RY[r] + 19.28 for r in (0, 1)]                    # top heads' centres
    # A: (1,0).bot -> (0,1).top and (0,2).top -> (1,3).bot across the gap, on Metal1
    for ca, cb, up in ((cx[0], cx[1], True), (cx[3], cx[2], True)):
        left = ca < cb
        xa = ca + (1.6 if left else 0.4)                    # row 1 side
        xb = cb + (0.4 if left else 1.6)                    # row 0 side
        vwire(top, 1, xa, 21.0, 22.3)
        hwire(top, 1, min(xa, xb) - 0.15, max(xa, xb) + 0.15, 21.15)
        vwire(top, 1, xb, 20.0, 21.3)
    rect(top, "Metal1", cx[1] + 0.02, hb[0] - 0.15, cx[2] + 1.98, hb[0] + 0.15)  # A (0,1)-(0,2)
    rect(top, "Metal1", cx[1] + 0.02, ht[1] - 0.15, cx[2] + 1.98, ht[1] + 0.15)  # B (1,1)-(1,2)
    # B: (0,0).top -> (1,1).bot and (1,2).bot -> (0,3).top across the gap, on Metal2
    for c0, c1 in ((cx[0], cx[1]), (cx[3], cx[2])):
        left = c0 < c1
        xa = c0 + (0.5 if left else 1.5)                    # row 0 side
        xb = c1 + (1.5 if left else 0.5)                    # row 1 side
        via(top, xa, ht[0], 1, 2)
        via(top, xb, hb[1], 1, 2)
        vwire(top, 2, xa, ht[0] - 0.15, 21.75)
        hwire(top, 2, min(xa, xb) - 0.15, max(xa, xb) + 0.15, 21.6)
        vwire(top, 2, xb, 21.45, hb[1] + 0.15)
    # chain ends: s1 at (1,0).top, s2 at (0,0).bot, tail at (1,3).top and (0,3).bot
    for n, y in (("s1", ht[1]), ("s2", hb[0])):
        via(top, cx[0] + 1.0, y, 1, 2)
        hwire(top, 2, T[n] - 0.15, cx[0] + 1.15, y)
        via(top, T[n], y, 2, 3)
    for y in (ht[1], hb[0]):
        via(top, cx[3] + 1.0, y, 1, 2)
        hwire(top, 2, cx[3] + 0.85, 39.35, y)
    vwire(top, 3, T["s1"], PY[0] + track["s1"] - 0.15, ht[1] + 0.15)
    vwire(top, 3, T["s2"], hb[0] - 0.15, PY[1] + track["s2"] + 0.15)

    # PMOS mirror loads: 4 + 4 units of 2u/4u, two rows crossed (row 0 BAAB, row 1 ABBA),
    # dummies at the row ends; A = XMP1 (drain d1), B = XMP2 (drain gate); every gate is
    # d1, cut in the channel under one Metal1 bar. Above them the head switch XMHD (turned
    # on its side) and XMOFF; n-well ties top and bottom, all in one well at vin.
    MX, MP, MY = 1.0, 5.4, (45.5, 49.0)
    rows = ("DBAABD", "DABBAD")
    mtrack = ({"hd": 0.45, "gate": 1.35}, {"gate": 0.65, "hd": 1.55})
    tie_row(top, "ntap1", 1.0, 43.5, 31.68)
    tie_row(top, "ntap1", 1.0, 55.0, 31.68)
    label(top, 1, 3.0, 44.0, "vin")
    bar = (47.75, 48.75)
    mspan = {}

    def load_unit(r, c, t, x0, edge, s, xl, xr):
        gate_contact(top, x0 + 0.34, x0 + 4.34, edge, s, x0 + 2.34)
        if t == "D":                         # dummy: gate pad only (strapped after the rows)
            return
        xs_, xd = (xl, xr) if c <= 2 else (xr, xl)
        via(top, xs_, MY[r] + mtrack[r]["hd"], 1, 2)
        mspan.setdefault((r, "hd"), []).append(xs_)
        if t == "A":                         # drain into the d1 bar
            vwire(top, 1, xd, edge if r == 0 else bar[1] - 0.1,
                  bar[0] + 0.1 if r == 0 else edge, 0.16)
        else:
            via(top, xd, MY[r] + mtrack[r]["gate"], 1, 2)
            mspan.setdefault((r, "gate"), []).append(xd)

    crossed_rows(top, "pmosHV", MX, MP, MY, rows, 2, 4, ((44.2, 45.5), (51.0, 55.3)), load_unit)
    rect(top, "Metal1", MX + MP, bar[0], MX + MP * 4 + 4.68, bar[1])          # d1 bar
    rect(top, "Metal1", MX + 0.07, MY[0] + 2.0, MX + 2.6, MY[1])               # dummy, col 0
    rect(top, "Metal1", MX + MP * 5 + 2.08, MY[0] + 2.0, MX + MP * 5 + 4.61, MY[1])
    for r in (0, 1):
        y = MY[r] + mtrack[r]["hd"]
        hwire(top, 2, 0.0, max(mspan[(r, "hd")]) + 0.15, y)
        y = MY[r] + mtrack[r]["gate"]
        hwire(top, 2, min(mspan[(r, "gate")]) - 0.15, T["gate"] + 0.15, y)
        via(top, T["gate"], y, 2, 3)
    vwire(top, 3, T["gate"], PY[0] + track["gate"] - 0.15, MY[1] + mtrack[1]["gate"] + 0.15)
    label(top, 3, T["gate"], 41.0, "gate")
    via(top, T["d1"], sum(bar) / 2, 1, 3)
    # XMHD 10u/0.45u on its side: drain (lower strip) hd, source (upper strip) vin
    pcell(top, "pmosHV", 17.0, 52.5, rot=1, w="10u", l="0.45u", ng="1")
    via(top, 7.3, 52.65, 1, 2)
    hwire(top, 2, 0.0, 7.45, 52.65)
    vwire(top, 2, 0.15, MY[0] + 0.3, 52.8)                  # hd strap
    for x in (8.0, 12.0, 16.0):
        vwire(top, 1, x, 53.4, 55.1)
    gx, gy = gate_contact(top, 52.84, 53.29, 17.0, 1, 53.065, pad=0.32, vertical=False)
    label(top, 1, gx, gy, "enb")
    # XMOFF 0.5u/0.45u: source vin up to the tie, drain d1 on its trunk, gate en
    pcell(top, "pmosHV", 21.22, 52.5, w="0.5u", l="0.45u", ng="1")
    vwire(top, 1, 21.37, 53.0, 55.1, 0.16)
    via(top, T["d1"], 52.75, 1, 3)
    ex, ey = gate_contact(top, 21.56, 22.01, 53.0, 1, 21.805, pad=0.3)
    via(top, ex, ey, 1, 2)
    hwire(top, 2, T["en"] - 0.15, ex + 0.15, ey)
    via(top, T["en"], ey, 2, 3)
    vwire(top, 3, T["en"], 12.25, ey + 0.15)
    label(top, 3, T["en"], 30.0, "en")
    vwire(top, 3, T["d1"], PY[0] + track["d1"] - 0.15, 52.9)
    rect(top, "NWell", 0.3, 42.8, 33.4, 56.7)
    rect(top, "ThickGateOx", 0.3, 42.8, 33.4, 56.7)
    return top


# --- comp: Rz (16 rsil bars in series) and Cc (cap_cmim 48u x 48u) -------------------------

def draw_comp(ly):
    top = ly.create_cell("comp")
    # Cc: MIM 0..48, its Metal5 bottom plate (MINUS, out) -0.6..48.6, TopMetal1 (PLUS, mid).
    pcell(top, "cmim", 0, 0, w="48u", l="48u")
    # Rz: 16 bars 0.5u x 70u, 1.2 um apart (EXTBlock 0.34 apart: EXT.b 0.31), y 0..70.
    x0, pitch, nbar = 51.0, 1.2, 16
    bars = [x0 + i * pitch for i in range(nbar)]
    for x in bars:
        pcell(top, "rsil", x, 0, w="0.5u", l="70u")
    # Series links on Metal1: bar i to i+1 at the top when i is even, at the bottom when odd.
    # The bars' contact pads are Metal1 x+0.02..x+0.48, y -0.33..-0.07 and 70.07..70.33.
    for i in range(nbar - 1):
        xa, xb = bars[i] + 0.02, bars[i + 1] + 0.48
        if i % 2 == 0:
            rect(top, "Metal1", xa, 70.07, xb, 70.33)
        else:
            rect(top, "Metal1", xa, -0.33, xb, -0.07)
    # gate: the free end of bar 0 (bottom); a Metal1 tab below it carries the label.
    rect(top, "Metal1", bars[0] + 0.02, -1.2, bars[0] + 0.48, -0.07)
    label(top, 1, bars[0] + 0.25, -0.9, "gate")
    # mid: the free end of bar 15 (bottom) down to a stack to TopMetal1, and on TopMetal1 into
    # Cc's top plate. The strip runs 1.78 um below the MIM (MIM.e 0.6; TM1.b 1.64 to the plate
    # beside it) and enters the plate at x 34..42, away from the MIM's corner.
    xm = bars[-1] + 0.25
    rect(top, "Metal1", bars[-1] + 0.02, -2.8, bars[-1] + 0.48, -0.07)
    via_stack(top, xm, -2.6, 0, 5)
    rect(top, "TopMetal1", 34.0, -3.42, xm + 0.82, -1.78)
    rect(top, "TopMetal1", 34.0, -3.42, 42.0, 1.0)
    # out: Cc's bottom plate, labelled on Metal5.
    label(top, 5, 26.0, 10.0, "out")
    # Substrate ties (vss, the bars' substrate terminal) in columns on both sides of the
    # bars, their pSD 0.32 from the bars' EXTBlock (EXT.c 0.31), and a row above the bars.
    xl = bars[0] - 0.18 - 0.32 - 0.03 - 0.78
    xr = bars[-1] + 0.68 + 0.32 + 0.03
    tie_row(top, "ptap1", xl, 0.0, 0.78, 70.0)
    tie_row(top, "ptap1", xr, 0.0, 0.78, 70.0)
    tie_row(top, "ptap1", xl, 71.4, xr + 0.78 - xl, 0.78)
    for x in (xl, xr):
        rect(top, "Metal1", x, 0.0, x + 0.78, 72.18)
    rect(top, "Metal1", xl, 71.4, xr + 0.78, 72.18)
    label(top, 1, xr + 0.39, 35.0, "vss")
    return top


# --- bias --------------------------------------------------------------------------------

def mos(top, kind, x, y, w, l, ng=1, strap="top"):
    """An nmosHV or pmosHV PCell with Activ from (x, y) and a GatPoly strap over its gate ends
    on one side (top or bottom), one Cont on it above gate 0 and a Metal1 pad (0.12 um^2, M1.d).
    Returns the x of each source/drain strip, the gate contact's centre and the Activ's y."""
    pcell(top, kind, x, y, w="%gu" % w, l="%gu" % l, ng=str(ng))
    wf, p = w / ng, l + 0.38                          # finger width, finger pitch of the PCell
    strips = [x + 0.15 + i * p for i in range(ng + 1)]
    gx = x + 0.34 + l / 2
    if strap == "top":
        y1, y2, gy = y + wf + 0.18, y + wf + 0.68, y + wf + 0.43
    else:
        y1, y2, gy = y - 0.68, y - 0.18, y - 0.43
    rect(top, "GatPoly", x + 0.34, y1, x + 0.34 + (ng - 1) * p + l, y2)
    rect(top, "Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)   # 0.35 from Activ (Cnt.e 0.14)
    rect(top, "Metal1", gx - 0.15, gy - 0.2, gx + 0.15, gy + 0.2)
    return {"s": strips, "g": (gx, gy), "y0": y, "y1": y + wf, "x1": x + ng * p + 0.30}


# Channel between the NMOS and PMOS rows: one Metal2 track a net, 0.26 wide at 0.5 pitch.
TRACKS = ["enb", "en", "xs", "nr", "nd", "nc", "pb", "nb", "x", "xu"]
TRACK_Y0 = 3.5


def track_y(net):
    return TRACK_Y0 + 0.5 * TRACKS.index(net)


def draw_bias(ly):
    top = ly.create_cell("bias")
    on_track = {n: [] for n in TRACKS}
    VSS_Y = (-1.6, -0.82)                   # vss rail (Metal1 on the ptap row)
    YP = 9.3                                # PMOS Activ bottom
    VIN_Y = (11.3, 12.3)                    # vin rail (Metal1 on the ntap row): nBuLay 0.76 from P+
    gap = 0.6                               # Activ to Activ between devices

    def n_up(xc, y0, net):                  # NMOS terminal up to its track on Metal1, Via1
        yt = track_y(net)
        rect(top, "Metal1", xc - 0.08, y0, xc + 0.08, yt)
        rect(top, "Metal1", xc - 0.105, yt - 0.145, xc + 0.105, yt + 0.145)
        rect(top, "Via1", xc - 0.095, yt - 0.095, xc + 0.095, yt + 0.095)
        on_track[net].append(xc)

    def n_vss(xc, y0):                      # NMOS terminal down to the vss rail on Metal1
        rect(top, "Metal1", xc - 0.08, VSS_Y[1], xc + 0.08, y0)

    def p_down(xc, yc, net):                # PMOS terminal: Via1+Via2 in place, Metal3 down, Via2
        yt = track_y(net)
        via_stack(top, xc, yc, 0, 2)
        rect(top, "Metal1", xc - 0.105, yc - 0.225, xc + 0.105, yc + 0.225)  # M1.d on 0.3u strips
        rect(top, "Metal3", xc - 0.10, yt - 0.145, xc + 0.10, yc)
        rect(top, "Via2", xc - 0.095, yt - 0.095, xc + 0.095, yt + 0.095)
        on_track[net].append(xc)

    def p_vin(xc, y1):                      # PMOS terminal up to the vin rail on Metal1
        rect(top, "Metal1", xc - 0.08, y1, xc + 0.08, VIN_Y[0])

    # --- NMOS row, Activ from y = 0. Q2 (8 fingers of Q1's 1u/2u) in two halves of four
    # around Q1 and Md (Md copies Q1), dummies of the same finger at both ends, drawn shorted
    # to vss. Q2's sources (ns) are joined under the row on Metal2 and taken to R1.
    x = 0.0
    n = {}
    for name, w, l, ng, strap in [
            ("dumL", 1, 2, 1, "bottom"), ("Q2a", 4, 2, 4, "top"), ("Q1", 1, 2, 1, "top"),
            ("Md", 1, 2, 1, "top"), ("Q2b", 4, 2, 4, "top"), ("dumR", 1, 2, 1, "bottom"),
            ("Q1c", 1, 2, 1, "top"), ("Q2c", 1, 2, 1, "top"), ("M1", 2, 2, 1, "top"),
            ("Mnoff", 1, 0.5, 1, "top"), ("Mnofr", 1, 0.5, 1, "top"),
            ("Mnofc", 1, 0.5, 1, "top"), ("Ms", 0.3, 4, 1, "top"), ("Mse", 1, 0.5, 1, "top")]:
        n[name] = mos(top, "nmosHV", x, 0.0, w, l, ng, strap)
        x = n[name]["x1"] + gap
    nmos_x1 = x - gap
    # source/drain strips left to right, and the gate: a net, "vss" or "ns"
    conn = {
        "dumL": (["vss", "vss"], "vss"), "dumR": (["vss", "vss"], "vss"),
        "Q2a": (["ns", "nd", "ns", "nd", "ns"], "nr"), "Q2b": (["ns", "nd", "ns", "nd", "ns"], "nr"),
        "Q1": (["vss", "nr"], "nr"), "Md": (["vss", "x"], "nr"),
        "Q1c": (["nr", "nc"], "nc"), "Q2c": (["nd", "pb"], "nc"), "M1": (["vss", "nb"], "nb"),
        "Mnoff": (["vss", "nb"], "enb"), "Mnofr": (["vss", "nr"], "enb"),
        "Mnofc": (["vss", "nc"], "enb"), "Ms": (["pb", "xs"], "x"), "Mse": (["xs", "vss"], "en"),
    }
    ns_x = []
    for name, (sd, g) in conn.items():
        d = n[name]
        for xc, net in zip(d["s"], sd):
            if net == "vss":
                n_vss(xc, d["y0"])
            elif net == "ns":
                rect(top, "Metal1", xc - 0.08, -0.545, xc + 0.08, d["y0"])
                rect(top, "Metal1", xc - 0.105, -0.545, xc + 0.105, -0.255)
                rect(top, "Via1", xc - 0.095, -0.495, xc + 0.095, -0.305)
                ns_x.append(xc)
            else:
                n_up(xc, d["y1"], net)
        gx, gy = d["g"]
        if g == "vss":
            n_vss(gx, gy)
        else:
            n_up(gx, gy, g)
    rect(top, "Metal2", min(ns_x) - 0.2, -0.53, max(ns_x) + 0.2, -0.27)      # ns under Q2

    # Substrate ties: a ptap row under the whole NMOS row (every N+ within 2.5 um of it),
    # its pSD 0.79 below the gates (pSD.j1 0.4), carrying the vss rail.
    tie_row(top, "ptap1", -0.6, VSS_Y[0], nmos_x1 + 1.2, VSS_Y[1] - VSS_Y[0])
    rect(top, "Metal1", -0.6, VSS_Y[0], nmos_x1 + 0.6, VSS_Y[1])
    label(top, 1, 1.0, (VSS_Y[0] + VSS_Y[1]) / 2, "vss")

    # R1: rppd w=1u l=48u b=9, turned so that its body runs along x under the tie row and
    # both ends face up at its left end, under Q2's first source strip. Upper end to vss,
    # lower end (ns) on Metal2 up to Q2's sources.
    xs0 = n["Q2a"]["s"][0]
    rx, ry = xs0 + 0.33, -2.3                # EXTBlock 0.47 from the ties' pSD (EXT.c 0.31)
    pcell(top, "rppd", rx, ry, rot=3, w="1u", l="48u", b="9")
    rect(top, "Metal1", rx - 0.43, ry - 0.02, rx - 0.13, VSS_Y[0])          # upper end: vss
    yb = ry - 11.12                                                           # lower end centre
    rect(top, "Via1", xs0 - 0.095, yb - 0.095, xs0 + 0.095, yb + 0.095)
    rect(top, "Metal2", xs0 - 0.13, yb - 0.145, xs0 + 0.13, -0.27)

    # --- PMOS row, Activ from YP, all in one n-well on vin. The mirror M3 : M4 : M5 as four
    # 1u/2u units, M5's two around M3 and M4, dummies at both ends (shorted to vin).
    x = 0.0
    pm = {}
    for name, w, l, strap in [
            ("dpL", 1, 2, "top"), ("M5a", 1, 2, "bottom"), ("M3", 1, 2, "bottom"),
            ("M4", 1, 2, "bottom"), ("M5b", 1, 2, "bottom"), ("dpR", 1, 2, "top"),
            ("Mpoff", 1, 0.5, "bottom"), ("Mpu1", 0.3, 10, "bottom"), ("Mpu2", 0.3, 10, "bottom")]:
        pm[name] = mos(top, "pmosHV", x, YP, w, l, 1, strap)
        x = pm[name]["x1"] + gap
    pmos_x1 = x - gap
    pconn = {
        "dpL": (["vin", "vin"], "vin"), "dpR": (["vin", "vin"], "vin"),
        "M5a": (["nb", "vin"], "pb"), "M3": (["vin", "pb"], "pb"), "M4": (["nc", "vin"], "pb"),
        "M5b": (["vin", "nb"], "pb"), "Mpoff": (["vin", "pb"], "en"),
        "Mpu1": (["pb", "xu"], "nc"), "Mpu2": (["xu", "x"], "nc"),
    }
    for name, (sd, g) in pconn.items():
        d = pm[name]
        for xc, net in zip(d["s"], sd):
            if net == "vin":
                p_vin(xc, d["y1"])
            else:
                p_down(xc, (d["y0"] + d["y1"]) / 2, net)
        gx, gy = d["g"]
        if g == "vin":
            p_vin(gx, gy)
        else:
            p_down(gx, gy, g)
    # one pSD over the row (pSD.b), one n-well over the row and its tie, ntap row on vin
    rect(top, "pSD", -0.18, YP - 0.4, pmos_x1 + 0.18, YP + 1.4)
    tie_row(top, "ntap1", -0.6, VIN_Y[0], pmos_x1 + 1.2, VIN_Y[1] - VIN_Y[0])
    rect(top, "Metal1", -0.6, VIN_Y[0], pmos_x1 + 0.6, VIN_Y[1])
    rect(top, "NWell", -1.22, YP - 0.62, pmos_x1 + 1.22, VIN_Y[1] + 0.62)    # NW.e1 0.62
    label(top, 1, 1.0, (VIN_Y[0] + VIN_Y[1]) / 2, "vin")

    # thick gate oxide over both rows and their ties (TGO.a 0.27 beyond every Activ)
    rect(top, "ThickGateOx", -1.3, VSS_Y[0] - 0.3, max(nmos_x1, pmos_x1 + 0.4) + 0.9,
         VIN_Y[1] + 0.7)

    # the channel's tracks, each 0.2 beyond its outer vias
    for net, xsv in on_track.items():
        yt = track_y(net)
        rect(top, "Metal2", min(xsv) - 0.2, yt - 0.13, max(xsv) + 0.2, yt + 0.13)
        if net in ("en", "enb", "nb"):
            label(top, 2, min(xsv), yt, net)
    return top


# --- main -------------------------------------------------------------------------------


CELLS = {"ea": draw_ea, "bias": draw_bias, "comp": draw_comp}


def write_png(path_gds, path, box):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(path_gds, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    wpx = 800
    hpx = max(200, int(wpx * box.height() / box.width()))
    view.save_image_with_options(path, wpx, hpx, 1, 1, 0, pya.DBox(), False)


def main():
    names = [n for n in globals().get("cells", "ea bias comp").replace(",", " ").split() if n]
    out = globals().get("out", "build/layout")
    png = globals().get("png", "")
    os.makedirs(out, exist_ok=True)
    for name in names:
        ly = pya.Layout()
        ly.dbu = 0.001
        ly.technology_name = "sg13g2"
        top = CELLS[name](ly)
        path = os.path.join(out, name + ".gds")
        ly.write(path)
        box = top.dbbox()
        print("%s: %s, %.2f x %.2f um" % (name, path, box.width(), box.height()))
        if png:
            os.makedirs(png, exist_ok=True)
            write_png(path, os.path.join(png, "layout_%s.png" % name), box)


main()
