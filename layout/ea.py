# rutile-wake ea: the error amplifier (ip/ea.sp, `ea vin vss fb ref gate nb en enb`), drawn
# from the IHP SG13_dev PCells one at a time with straight wires typed here, ports labelled on
# metal in the top cell; the kit's facts are in layout/kit.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ea.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um. Wires: Metal1 in the devices, Metal2 horizontal tracks, Metal3
# vertical trunks, 0.3 um wide (device strips 0.16 um). The wider Metal1 (tie rows, the d1
# bar, the dummies' straps, the nb line) keeps 0.3 um or more to any line beside it over
# more than 1 um, above the specification's wide-metal spacing (0.22 um).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import kit  # noqa: E402
from kit import gate_contact, hwire, label, pcell, rect, tie_row, via, vwire  # noqa: E402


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


def draw(top):
    """Draw the cell into the empty top cell."""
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

    # PMOS mirror loads: 4 + 4 units of 8u/2u, each two 4u fingers (source, drain, source),
    # in two rows crossed (row 0 BAAB, row 1 ABBA) with a one-finger dummy (4u/2u) at each
    # row end; A = XMP1 (drain d1), B = XMP2 (drain gate); every gate is d1, cut in the
    # channel between the rows under one Metal1 bar. At the right end of the rows, in the same
    # n-well at vin: the head switch XMHD (three 4u fingers, row 0's height) and XMOFF (row 1).
    # n-well ties top and bottom; the top one holds the macro's vin stack (layout/ldo.py,
    # (30, 55.5)), and the en trunk reaches (20.5, 52.25), where the macro meets it.
    W_F, L_F = 4.0, 2.0                                     # finger of every load unit
    P_F = L_F + 0.38                                        # the PCell's finger pitch
    XC = 0.34 + L_F / 2                                     # gate contact: first finger's middle
    A_D, A_U = L_F + 0.68, 2 * P_F + 0.30                  # Activ widths: dummy, unit
    GAP_X = 0.72                                            # Activ to Activ along a row
    MY = (44.9, 50.4)                                       # rows' Activ bottoms
    rows = ("DBAABD", "DABBAD")
    xs_col, x = [], 1.0
    for t in rows[0]:
        xs_col.append(x)
        x += (A_D if t == "D" else A_U) + GAP_X
    x_end = xs_col[-1] + A_D                                # right end of the rows' Activ
    mtrack = ({"hd": 0.45, "gate": 1.35}, {"gate": 0.65, "hd": 1.55})
    tie_top, tie_bot = 55.0, 43.3
    bar = (MY[0] + W_F + 0.25, MY[1] - 0.25)                # d1 bar over the gate pads
    XH = x_end + 0.8                                        # XMHD and XMOFF's column
    x_well = XH + 3.6                                       # right end of the n-well's ties
    tie_row(top, "ntap1", 1.0, tie_bot, x_well - 1.0)
    tie_row(top, "ntap1", 1.0, tie_top, x_well - 1.0)
    label(top, 1, 3.0, tie_bot + 0.5, "vin")
    mspan = {}
    for r, pattern in enumerate(rows):
        y0 = MY[r]
        edge, s = (y0 + W_F, 1) if r == 0 else (y0, -1)
        for c, t in enumerate(pattern):
            x0 = xs_col[c]
            if t == "D":                     # shorted dummy: S and D to the tie row
                pcell(top, "pmosHV", x0, y0, w="%gu" % W_F, l="%gu" % L_F, ng="1")
                gate_contact(top, x0 + 0.34, x0 + 0.34 + L_F, edge, s, x0 + XC)
                for xd in (x0 + 0.15, x0 + L_F + 0.53):
                    if r == 0:
                        vwire(top, 1, xd, tie_bot + 0.7, y0, 0.16)
                    else:
                        vwire(top, 1, xd, y0 + W_F, tie_top + 0.3, 0.16)
                continue
            pcell(top, "pmosHV", x0, y0, w="%gu" % (2 * W_F), l="%gu" % L_F, ng="2")
            gate_contact(top, x0 + 0.34, x0 + 0.34 + P_F + L_F, edge, s, x0 + XC)
            xsrc = (x0 + 0.15, x0 + 0.15 + 2 * P_F)
            xd = x0 + 0.15 + P_F
            for xs_ in xsrc:                 # sources: hd track
                via(top, xs_, y0 + mtrack[r]["hd"], 1, 2)
                mspan.setdefault((r, "hd"), []).append(xs_)
            if t == "A":                     # drain into the d1 bar
                vwire(top, 1, xd, edge if r == 0 else bar[1] - 0.1,
                      bar[0] + 0.1 if r == 0 else edge, 0.16)
            else:
                via(top, xd, y0 + mtrack[r]["gate"], 1, 2)
                mspan.setdefault((r, "gate"), []).append(xd)
    rect(top, "Metal1", xs_col[1], bar[0], xs_col[4] + A_U, bar[1])           # d1 bar
    # dummies' gates: strap across the channel to the outer strip (vin)
    x0 = xs_col[0]
    rect(top, "Metal1", x0 + 0.07, MY[0] + W_F, x0 + XC + 0.26, MY[1])
    x0 = xs_col[5]
    rect(top, "Metal1", x0 + XC - 0.26, MY[0] + W_F, x0 + L_F + 0.61, MY[1])
    for r in (0, 1):
        y = MY[r] + mtrack[r]["gate"]
        xg = mspan[(r, "gate")] + [T["gate"]]
        hwire(top, 2, min(xg) - 0.15, max(xg) + 0.15, y)
        via(top, T["gate"], y, 2, 3)
    vwire(top, 3, T["gate"], PY[0] + track["gate"] - 0.15, MY[1] + mtrack[1]["gate"] + 0.15)
    label(top, 3, T["gate"], 41.0, "gate")
    via(top, T["d1"], sum(bar) / 2, 1, 3)
    vwire(top, 3, T["d1"], PY[0] + track["d1"] - 0.15, sum(bar) / 2 + 0.15)

    # XMHD 12u/0.45u, three 4u fingers in row 0's band: strips vin, hd, vin, hd; its gate
    # cut in the channel on the third finger (clear of XMOFF's drain line), labelled enb
    pcell(top, "pmosHV", XH, MY[0], w="12u", l="0.45u", ng="3")
    ph = 0.45 + 0.38
    for k in range(4):
        xk = XH + 0.15 + k * ph
        if k % 2 == 0:                       # source: down to the tie row
            vwire(top, 1, xk, tie_bot + 0.7, MY[0], 0.16)
        else:                                # drain: hd track of row 0
            via(top, xk, MY[0] + mtrack[0]["hd"], 1, 2)
            mspan[(0, "hd")].append(xk)
    gx, gy = gate_contact(top, XH + 0.34, XH + 0.34 + 2 * ph + 0.45, MY[0] + W_F, 1,
                          XH + 0.34 + 2 * ph + 0.225)
    # enb's pin stays left of the en trunk, where the macro's enb wire comes down (its en wire
    # comes down on the trunk): Metal3 up from the gate pad, Metal2 across row 1 above en's
    # track, a Metal1 pad at the pin
    yb, xb = tie_top - 1.3, 17.4
    via(top, gx, gy, 1, 3)
    vwire(top, 3, gx, gy - 0.15, yb + 0.15)
    via(top, gx, yb, 2, 3)
    hwire(top, 2, xb - 0.15, gx + 0.15, yb)
    via(top, xb, yb, 1, 2)
    rect(top, "Metal1", xb - 0.16, yb - 0.25, xb + 0.16, yb + 0.25)   # M1.d 0.09 um^2
    label(top, 1, xb, yb, "enb")
    # hd: both rows' tracks out to a Metal2 riser right of the devices
    xr = XH + 0.15 + 3 * ph + 0.6
    for r in (0, 1):
        y = MY[r] + mtrack[r]["hd"]
        hwire(top, 2, min(mspan[(r, "hd")]) - 0.15, xr + 0.15, y)
    vwire(top, 2, xr, MY[0] + mtrack[0]["hd"] - 0.15, MY[1] + mtrack[1]["hd"] + 0.15)

    # XMOFF 0.5u/0.45u near the top tie: source vin up to the tie, drain d1 down its own
    # Metal1 line into the channel and along Metal2 to the bar's right end, gate en from the
    # en trunk on Metal2 across row 1 (over its tracks)
    yo = tie_top - 1.6
    pcell(top, "pmosHV", XH, yo, w="0.5u", l="0.45u", ng="1")
    vwire(top, 1, XH + 0.15, yo + 0.5, tie_top + 0.3, 0.16)
    xdo = XH + 0.98
    ymid = sum(bar) / 2
    vwire(top, 1, xdo, ymid - 0.15, yo, 0.16)
    via(top, xdo, ymid, 1, 2)
    hwire(top, 2, xs_col[4] + A_U - 0.4, xdo + 0.15, ymid)
    via(top, xs_col[4] + A_U - 0.4, ymid, 1, 2)
    ex, ey = gate_contact(top, XH + 0.34, XH + 0.79, yo, -1, XH + 0.52, pad=0.3)
    via(top, ex, ey, 1, 2)
    hwire(top, 2, T["en"] - 0.15, ex + 0.15, ey)
    via(top, T["en"], ey, 2, 3)
    vwire(top, 3, T["en"], 12.25, ey + 0.15)
    label(top, 3, T["en"], 30.0, "en")
    rect(top, "NWell", 0.3, 42.6, x_well + 0.7, 56.7)
    rect(top, "ThickGateOx", 0.3, 42.6, x_well + 0.7, 56.7)


ly = kit.new_layout()
top = ly.create_cell("ea")
draw(top)
kit.write(top, globals().get("out", "build/layout"), globals().get("png", ""))
