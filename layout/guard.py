# rutile-wake guard: the always-on supply guard (ip/guard.sp, `guard vin vdig vss hold vin_ok
# en nb`, 62 sg13_hv devices of 81 fingers and 8 cap_cmim), drawn from the IHP SG13_dev PCells
# one finger at a time (85 MOS PCells with 4 dummies) with straight wires typed here, ports
# labelled on metal at the cell's edges; the kit's facts are in layout/kit.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/guard.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um. Every MOS lies with its channel along x; the long devices are unit
# fingers stacked one above the other in columns ("stacks"), so that a ratio is a column of
# equal units. Bottom to top: the vss tie row, the NMOS band (stacks; the logic row under a
# second tie row, over the shorter stacks B and C; the capacitors over both, just under the
# channel), a channel of Metal3 tracks (one a net; a, okb and nb each between two VIN tracks),
# the PMOS band (VIN n-well: stacks and logic; the vdig n-well for XDp1, XDp2), a VIN tie
# row, the two 100 um PMOS, the top VIN tie row. The two long-channel PMOS set the width.
#   Stack A (NMOS, 0.6u/20u units, all gates on h): D B C B K A C B C B D: the pair M3 (A, 1
#     unit) : M4 (B, 4 units) and the sinks Mk1 (K, 1) : Mk2 (C, 3) with the reference diode A
#     in one column; A, B and K + C (the rising threshold's 4 units) have their centroid on A;
#     D are dummies on vss.
#   Stack B (NMOS, 0.3u/10u): the self-cascode, M1d..M1a then M2d..M2a in series, one unit
#     above the other, each link a straight Metal1 strip.
#   Stack C (NMOS, 0.3u/10u): the clamp on xs, Mxc2 then Mxc1 over it, each gate joined to
#     its drain on Metal1 (xm local).
#   Stack P1 (PMOS, 0.6u/20u, gates on pb): D C B A C B A B C D: the mirror M5 (A, 2) : M6 (B, 3)
#     : M7 (C, 3) interleaved, A's centroid on the middle, B and C a third of a pitch either side.
#   Stacks P2 (PMOS, gates on pb): Mpa's 5 units of 0.3u/5u in one column, then Mn (4) and
#     Mpo (3), 0.3u/10u, in the next.
#   XMc and XMpu (0.6u/100u, 0.3u/100u) each one PCell, across the top of the cell.
#   The logic rows hold the other devices one finger each, among them the start-up's Md
#     (4u/2u, hanging from the NMOS row's top edge), the followers Msi and Msg, and XMqp
#     (10u/1u, the supply of XMc's source cs) at the PMOS row's right end.
# Wires: Metal1 within a device and along x from a strip to its column's side track; Metal2
# side tracks and risers in the NMOS band, Metal4 in the PMOS band and from the capacitors;
# Metal3 channel tracks; the capacitors' plates on Metal5 (MINUS) and TopMetal1 (PLUS, the
# node listed first). The channel's height follows from a first pass that packs its tracks.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import kit  # noqa: E402
from kit import label, pcell, rect, tie_row, via_stack  # noqa: E402

GAP = 1.2                      # between logic devices: their gates rise in the middle
P20, P10 = 1.7, 1.4            # stack pitch for 0.6 and 0.3 um fingers (poly 0.18 apart)
Y_NB = (-1.6, -0.82)           # bottom tie row (vss), 0.82 under the NMOS Activ at y = 0
Y_NT = (18.42, 19.2)           # upper NMOS tie row: 0.82 over stack A's top Activ (17.6)
Y_LOGIC_N = 17.6               # top of the NMOS logic row's Activ
TRACK_Y0, TRACK_PITCH = 19.75, 0.5
PORTS_LEFT = ["hold", "vin_ok", "en", "nb", "vdig"]   # on Metal3 at the left edge
# a and okb follow VIN through Ca and Co on a fast VIN edge (vdig absent): their tracks run
# at the top of the channel, each between two VIN tracks, so that their wiring capacitance
# is to VIN as theirs is (on 0.5 um pitch to other nets, 32 fF on a held it at half VIN)
# nb (the fast comparison's bias, a gate node of the bias cell's mirror) had its port track
# beside en's and vin_ok's: 10.6 fF to each in this cell's extraction; en's rise at the bias's
# enable kicked nb about 100 mV over its start-up peak and doubled its settling (DESIGN.md,
# "Couplings in the macro"). It runs between two VIN tracks as well. pb (the reference mirror's
# gate, a node that sits a Vsg under VIN) had its track beside e's, the slow comparison's
# sensing node: 10.4 fF, which lifted e to 0.2 VIN on a fast VIN rise before the reference ran
# and released vin_ok at ff_hot (VIN 2.5 V, h at 0.12 V); it runs between VIN tracks too,
# where its coupling is to the rail it is referred to. Bottom to top:
SHIELDED = ["pb", "nb", "okb", "a"]
BOTTOM = "ab"            # on the channel's lowest track: its NMOS riser beside a's is short
LOCAL = {"m1a", "m1b", "m1c", "m2a", "m2b", "m2c", "nn", "g1p", "okep", "xm"}

# NMOS logic row, left to right: (name, w, l, drain, gate, source); source on the left strip
N_LOGIC = [
    ("XMvd", 1, 1, "a", "vdig", "vss"), ("XIn2", 1, 0.45, "ab", "a", "vss"),
    ("XNn2", 1, 0.45, "nn", "oke", "vss"), ("XNn1", 1, 0.45, "hold", "ab", "nn"),
    ("XDn3", 0.3, 0.45, "vin_ok", "a", "vss"), ("XMno", 1, 1, "okb", "e", "vss"),
    ("XIn1", 0.3, 0.45, "ok", "okb", "vss"),
    ("XMnl", 1, 0.45, "n", "vss", "vss"), ("XMd", 4, 2, "xs", "h", "vss"),
    ("XMsi", 0.3, 1, "pb", "xs", "h"), ("XMsg", 0.3, 1, "vin", "xs", "g"),
    ("XMsw", 0.3, 1, "e", "okx", "e2"), ("XMsd", 0.3, 1, "vin", "ok", "e2"),
    ("XMte", 1, 0.45, "e", "efb", "vss"),
    ("XMkf", 1, 2, "ef", "nb", "vss"), ("XFn", 0.3, 0.45, "efb", "ef", "vss"),
    ("XF2n", 0.3, 0.45, "ef2", "efb", "vss"), ("XIn3", 0.3, 0.45, "okx", "ok", "vss"),
    ("XGn1", 0.3, 0.45, "g1", "ok", "vss"), ("XGn2", 0.3, 0.45, "g1", "en", "vss"),
    ("XHn1", 0.3, 0.45, "oke", "g1", "vss"), ("XHn2", 0.3, 0.45, "oke", "efb", "vss"),
    ("XDn1", 0.3, 0.45, "okd", "oke", "vss"), ("XDn2", 1, 0.45, "vin_ok", "okd", "vss")]
# PMOS logic row in the VIN well, then the vdig well
P_LOGIC = [
    ("XIp2", 0.5, 0.45, "ab", "a", "vin"), ("XNp1", 3, 0.45, "hold", "ab", "vin"),
    ("XNp2", 3, 0.45, "hold", "oke", "vin"), ("XMto", 1, 0.45, "okb", "ef2", "vin"),
    ("XIp1", 0.5, 0.45, "ok", "okb", "vin"), ("XMcf", 5, 1, "ef", "vdig", "vin"),
    ("XFp", 0.5, 0.45, "efb", "ef", "vin"), ("XF2p", 0.5, 0.45, "ef2", "efb", "vin"),
    ("XIp3", 0.5, 0.45, "okx", "ok", "vin"), ("XGp1", 1, 0.45, "g1p", "ok", "vin"),
    ("XGp2", 1, 0.45, "g1", "en", "g1p"), ("XHp1", 1, 0.45, "okep", "g1", "vin"),
    ("XHp2", 1, 0.45, "oke", "efb", "okep"), ("XMqp", 10, 1, "cs", "pb", "vin")]
P_VDIG = [("XDp1", 0.5, 0.45, "okd", "oke", "vdig"), ("XDp2", 2, 0.45, "vin_ok", "okd", "vdig")]
# capacitors: (name, side, PLUS, MINUS), in one row over the NMOS band (Metal4 up), each
# under the devices of its signal net (PLUS, or MINUS where PLUS is vin)
CAPS = [("XCh", 8, "h", "vss"), ("XCn", 12, "n", "vss"), ("XCa", 3.7, "vin", "a"),
        ("XCe", 6, "e", "vss"), ("XCo", 3.7, "vin", "okb"), ("XCe2", 2.6, "e2", "vss"),
        ("XCok", 2.6, "ok", "vss"), ("XCk", 2.6, "oke", "vss")]


class Cell:
    """The top cell, the channel's pins and the Metal4 risers' columns."""

    def __init__(self, top):
        self.top = top
        self.pins = []          # (net, x, y, metal): a riser from (x, y) to the net's track
        self.m4 = []            # (x, y1, y2) of Metal4 risers, for free columns

    def r(self, layer, x1, y1, x2, y2):
        rect(self.top, layer, x1, y1, x2, y2)

    def m1v(self, x, y1, y2, w=0.16):
        self.r("Metal1", x - w / 2, min(y1, y2), x + w / 2, max(y1, y2))

    def v1(self, x, y):
        """Via1 with its Metal1 (0.21 x 0.45: 0.09 um^2 with a 0.3 um strip, M1.d) and
        Metal2 (0.2 x 0.29) pads."""
        self.r("Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
        self.r("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.r("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def pin(self, net, x, y, metal):
        self.pins.append((net, x, y, metal))
        if metal == 4:                                # from above, or a capacitor's from below
            self.m4.append((x, TRACK_Y0 - 0.5, y) if y > TRACK_Y0 else (x, y, TRACK_Y0 + 20))

    def free_x(self, pref, lo, hi, y1, y2, more=()):
        """The x nearest pref in [lo, hi] (or a further (lo, hi) in more) for a Metal4 riser
        over y1..y2, 0.5 from the others."""
        cands = sorted((a + 0.05 * i for a, b in [(lo, hi), *more]
                        for i in range(int(round((b - a) / 0.05)) + 1)),
                       key=lambda x: abs(x - pref))
        for x in cands:
            if all(abs(x - c) >= 0.5 for c, a, b in self.m4 if a < y2 + 0.5 and b > y1 - 0.5):
                return round(x, 3)
        raise RuntimeError("no free Metal4 column near %g" % pref)


def mos1(c, kind, x, y, w, l, strap="top", goff=None, pad=0.3):
    """One-finger nmosHV or pmosHV with Activ from (x, y), a GatPoly strap over the gate end on
    one side, one Cont at goff along the gate (default the middle) and a Metal1 pad."""
    pcell(c.top, kind, x, y, w="%gu" % w, l="%gu" % l, ng="1")
    g0 = x + 0.34
    gx = g0 + (l / 2 if goff is None else goff)
    if strap == "top":
        y1, y2, gy = y + w + 0.18, y + w + 0.68, y + w + 0.43
    else:
        y1, y2, gy = y - 0.68, y - 0.18, y - 0.43
    c.r("GatPoly", g0, y1, g0 + l, y2)
    c.r("Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    c.r("Metal1", gx - pad / 2, gy - 0.2, gx + pad / 2, gy + 0.2)
    return {"sl": x + 0.15, "sr": x + l + 0.53, "y0": y, "y1": y + w, "g": (gx, gy),
            "x1": x + l + 0.68}


def stack(c, kind, x, y, w, l, pitch, units, goff, rail, rail_dn, rail_up, rail_mid,
          diodes=()):
    """Units bottom to top, each (left strip, gate, right strip) net, one above the other.
    Equal neighbouring strips are joined by a Metal1 bar; a net on the rail goes to it (rail_dn:
    the bottom row's top edge, rail_up: the top row's bottom edge); a net at the channel's end
    of the column rises from its strip; any other leaves along x to a side track. Gates: one
    riser a gate net at its own place along the gate (goff); a gate on a net in diodes joins
    its own unit's strip of that net on Metal1 instead. Returns the right edge."""
    p = kind == "pmosHV"
    n = len(units)
    devs = []
    for i, (_, gn, _) in enumerate(units):
        strap = "bottom" if (i == 0 and gn == rail) else "top"
        devs.append(mos1(c, kind, x, y + i * pitch, w, l, strap, goff.get(gn)))
    x1 = devs[0]["x1"]
    ym = [d["y0"] + w / 2 for d in devs]

    def via(xv, yv):
        if p:
            via_stack(c.top, xv, yv, 0, 3)
        else:
            c.v1(xv, yv)

    # gates: dummies to their rail; one riser a net, through every pad of that net
    gates = {}
    for i, (_, gn, _) in enumerate(units):
        gx, gy = devs[i]["g"]
        if gn == rail:
            c.r("Metal1", gx - 0.15, rail_dn if i == 0 else gy, gx + 0.15,
                gy if i == 0 else rail_up)
        elif gn in diodes:                            # over the Activ's top edge to the strip
            sx = devs[i]["sl"] if units[i][0] == gn else devs[i]["sr"]
            c.r("Metal1", min(gx, sx) - 0.08, gy - 0.08, max(gx, sx) + 0.08, gy + 0.08)
            c.m1v(sx, devs[i]["y1"], gy)
        else:
            via(gx, gy)
            gates.setdefault(gn, []).append((gx, gy))
    for gn, pads in gates.items():
        gx = pads[0][0]
        c.pin(gn, gx, max(g[1] for g in pads) if p else min(g[1] for g in pads), 4 if p else 2)

    # strips
    tracks = {}
    for side in (0, 2):
        sx = devs[0]["sl"] if side == 0 else devs[0]["sr"]
        i = 0
        while i < n:
            net = units[i][side]
            j = i
            while j + 1 < n and units[j + 1][side] == net:
                j += 1
            if j > i:
                c.m1v(sx, devs[i]["y0"], devs[j]["y1"])
            if net == rail and (i == 0 or (j == n - 1 and rail_up is not None)):
                if i == 0:
                    c.m1v(sx, rail_dn, devs[0]["y0"])
                if j == n - 1 and rail_up is not None:
                    c.m1v(sx, devs[j]["y1"], rail_up)
            elif net in LOCAL:
                assert j > i, net
            elif (not p and j == n - 1) or (p and i == 0):
                yv = ym[j] if not p else ym[i]
                via(sx, yv)
                c.pin(net, sx, yv, 4 if p else 2)
            else:
                key = (side, net)
                if key not in tracks:
                    k = sum(1 for s, _ in tracks if s == side)
                    tx = x - 0.45 - 0.5 * k if side == 0 else x1 + 0.45 + 0.5 * k
                    tracks[key] = (tx, [])
                tx, ys = tracks[key]
                c.r("Metal1", min(tx, sx), ym[i] - 0.08, max(tx, sx), ym[i] + 0.08)
                via(tx, ym[i])
                ys.append(ym[i])
            i = j + 1
    right = x1
    for (side, net), (tx, ys) in tracks.items():
        right = max(right, tx + 0.145)
        if net == rail:
            assert not p
            c.v1(tx, rail_mid)
            c.r("Metal2", tx - 0.1, rail_mid, tx + 0.1, max(ys) + 0.145)
        else:
            c.pin(net, tx, max(ys) if p else min(ys), 4 if p else 2)
    return right


def logic_row(c, kind, x, devs, y_edge, rail_edge, rail, avoid=()):
    """Devices side by side along x, source strip on the left. NMOS: Activ tops at y_edge,
    gate straps below (above where the gate is on the rail), the vss rail above. PMOS: Activ
    bottoms at y_edge, straps above, the rail below. Strips on the rail reach it on Metal1,
    LOCAL nets join the neighbouring strip on Metal1, every other terminal rises to the
    channel (Metal2 from the NMOS row, Metal4 from the PMOS row). Devices 1.2 um apart; a
    gate rises from a Metal1 jog into the middle of that gap, 0.75 um from any other riser
    (its own drain's beside it at 0.415 um coupled each input to its output: ab to hold,
    a to ab, slowing hold on a fast VIN edge). A device steps right until its risers are 0.5
    um from every x in avoid (risers passing the row). Returns the right edge."""
    p = kind == "pmosHV"
    prev = None
    for name, w, l, d, g, s in devs:
        ups = ([0.15] if s not in (rail, *LOCAL) else []) + \
              ([l + 0.53] if d not in (rail, *LOCAL) else []) + ([-GAP / 2] if g != rail else [])
        while any(abs(x + u - a) < 0.5 for u in ups for a in avoid):
            x = round(x + 0.05, 2)
        y0 = y_edge if p else y_edge - w
        strap = "top" if (p or g == rail) else "bottom"
        m = mos1(c, kind, x, y0, w, l, strap)
        ymid = y0 + min(w, 1.0) / 2
        for sx, net in ((m["sl"], s), (m["sr"], d)):
            if net == rail:
                if p:
                    c.m1v(sx, rail_edge, y0)
                else:
                    c.m1v(sx, y0 + w, rail_edge)
            elif net in LOCAL:
                if sx == m["sl"]:
                    assert prev and prev[1] == net, (name, net)
                    c.r("Metal1", prev[0], ymid - 0.08, sx, ymid + 0.08)
            elif p:
                via_stack(c.top, sx, ymid, 0, 3)
                c.pin(net, sx, ymid, 4)
            else:
                c.v1(sx, ymid)
                c.pin(net, sx, ymid, 2)
        gx, gy = m["g"]
        if g == rail:
            c.r("Metal1", gx - 0.15, gy, gx + 0.15, rail_edge)
        else:
            xj = x - GAP / 2
            c.r("Metal1", xj, gy - 0.15, gx, gy + 0.15)
            if p:
                via_stack(c.top, xj, gy, 0, 3)
                c.pin(g, xj, gy, 4)
            else:
                c.v1(xj, gy)
                c.pin(g, xj, gy, 2)
        prev = (m["sr"], d)
        x = m["x1"] + GAP
    return x - GAP


def cap_columns(c, x, y, s):
    """Free Metal4 columns for a cap_cmim at (x, y): (PLUS island's, MINUS via's), or None."""
    try:
        xi = c.free_x(x + s / 2, x + 0.86, x + s - 0.86, y - 1.2, TRACK_Y0 + 20)
        c.m4.append((xi, y - 1.2, TRACK_Y0 + 20))
        try:
            xm = c.free_x(x - 0.3, x - 0.5, x - 0.1, y + s / 2, TRACK_Y0 + 20,
                          [(x + s + 0.1, x + s + 0.5)])   # the plate's left or right margin
        finally:
            c.m4.pop()
        return xi, xm
    except RuntimeError:
        return None


def cap(c, x, y, s, plus, minus, cols):
    """cap_cmim s x s with its MIM from (x, y): PLUS through a TopMetal1 tab to an island below
    the plate, Metal4 up from there; MINUS (the Metal5 plate) by a Via4 on its left or right
    margin and Metal4 up."""
    xi, xm = cols
    pcell(c.top, "cmim", x, y, w="%gu" % s, l="%gu" % s)
    yi = y - 1.2                                      # island's M5 0.24 under the plate's
    c.r("TopMetal1", xi - 0.82, yi - 0.82, xi + 0.82, y + 0.6)
    via_stack(c.top, xi, yi, 3, 5)
    c.pin(plus, xi, yi, 4)
    via_stack(c.top, xm, y + s / 2, 3, 4)
    c.pin(minus, xm, y + s / 2, 4)


def channel(pins, x_left):
    """Left-edge packing of the nets' spans into Metal3 tracks: {net: track index}; above
    them the SHIELDED nets, each between two VIN tracks (vin, a, vin, okb, ..., vin from the
    top), the VIN tracks spanning them all."""
    span = {}
    for net, x, _, _ in pins:
        a, b = span.get(net, (x, x))
        span[net] = (min(a, x), max(b, x))
    for net in PORTS_LEFT:
        span[net] = (x_left, span[net][1])
    ends, track = [], {}
    shield = (min(span[n][0] for n in SHIELDED + ["vin"]) - 0.3,
              max(span[n][1] for n in SHIELDED + ["vin"]) + 0.3)
    ends.append(span[BOTTOM][1])
    track[BOTTOM] = 0
    for net, (a, b) in sorted(span.items(), key=lambda kv: kv[1][0]):
        if net in SHIELDED or net in ("vin", BOTTOM):
            continue
        for k, e in enumerate(ends):
            if a - 0.25 > e + 0.25 + 0.3:
                ends[k] = b
                track[net] = k
                break
        else:
            ends.append(b)
            track[net] = len(ends) - 1
    k = len(ends)
    track.update({net: k + 1 + 2 * i for i, net in enumerate(SHIELDED)})
    track["vin"] = k + 2 * len(SHIELDED)
    span["vin"] = shield
    return track, span, k + 2 * len(SHIELDED) + 1, [k + 2 * i for i in range(len(SHIELDED) + 1)]


def draw(top, ntracks):
    """Draw the cell into the empty top cell with a channel of ntracks tracks; returns the
    number of tracks the channel needs."""
    c = Cell(top)
    rail_n_mid = sum(Y_NB) / 2

    # --- NMOS band: stacks on the bottom tie row, logic under the upper tie row
    h, pb, vss = "h", "pb", "vss"
    a_units = [(vss, vss, vss), ("x", h, pb), (vss, h, "e2"), ("x", h, pb), (vss, h, "e"),
               (vss, h, h), (vss, h, "e2"), ("x", h, pb), (vss, h, "e2"), ("x", h, pb),
               (vss, vss, vss)]
    xa = stack(c, "nmosHV", 1.2, 0.0, 0.6, 20, P20, a_units, {}, vss, Y_NB[1], Y_NT[0],
               rail_n_mid)
    b_units = [(vss, "g", "m1c"), ("m1b", "g", "m1c"), ("m1b", "g", "m1a"), ("x", "g", "m1a"),
               ("x", "g", "m2c"), ("m2b", "g", "m2c"), ("m2b", "g", "m2a"), ("g", "g", "m2a")]
    xb = stack(c, "nmosHV", xa + 1.0, 0.0, 0.3, 10, P10, b_units, {}, vss, Y_NB[1], None,
               rail_n_mid)
    c_units = [(vss, "xm", "xm"), ("xs", "xs", "xm")]     # the clamp: Mxc2, Mxc1 over it
    stack(c, "nmosHV", xb + 0.6, 0.0, 0.3, 10, P10, c_units, {"xm": 9.5, "xs": 0.5}, vss,
          Y_NB[1], None, rail_n_mid, diodes=("xm", "xs"))
    # the NMOS logic row over stacks B and C (their tops lie 5 um lower), clear of their risers
    xn0 = xa + 0.3 + GAP / 2
    xn = logic_row(c, "nmosHV", xn0, N_LOGIC, Y_LOGIC_N, Y_NT[0], vss,
                   [x for _, x, y, m in c.pins if m == 2])
    assert xn < 99.5, xn
    # tie rows (vss) under and over the whole band; the upper row carries a riser for the
    # capacitors' MINUS plates
    n_x0, n_x1 = 0.0, 101.0
    for y1, y2 in (Y_NB, Y_NT):
        tie_row(top, "ptap1", n_x0, y1, n_x1 - n_x0, y2 - y1)
        c.r("Metal1", n_x0, y1, n_x1, y2)
    c.r("Metal1", n_x1 - 0.8, Y_NB[0], n_x1, Y_NT[1])   # the two rows joined on metal
    label(top, 1, n_x0 + 0.5, rail_n_mid, "vss")
    c.v1(xn + 0.8, sum(Y_NT) / 2)
    c.pin(vss, xn + 0.8, sum(Y_NT) / 2, 2)

    # --- PMOS band, above the channel
    ch_top = TRACK_Y0 + TRACK_PITCH * (ntracks - 1) + 0.13
    Y_PB = (ch_top + 0.6, ch_top + 1.6)               # VIN tie row
    yp = Y_PB[1] + 1.0                                # PMOS Activ bottom: nBuLay 0.76 away
    p1_units = [("vin", "vin", "vin"), ("vin", pb, "g"), ("vin", pb, h), ("vin", pb, pb),
                ("vin", pb, "g"), ("vin", pb, h), ("vin", pb, pb), ("vin", pb, h),
                ("vin", pb, "g"), ("vin", "vin", "vin")]
    y_mid = (yp + 9 * P20 + 0.6 + 1.0, yp + 9 * P20 + 0.6 + 2.0)   # VIN tie row over P1
    xp1 = stack(c, "pmosHV", 0.5, yp, 0.6, 20, P20, p1_units, {}, "vin", Y_PB[1], y_mid[0],
                None)
    p2a_units = [("vin", pb, "a")] * 5                               # Mpa, 0.3u/5u
    p2b_units = [("vin", pb, "n")] * 4 + [("vin", pb, "okb")] * 3     # Mn, Mpo, 0.3u/10u
    # P2 right over the NMOS logic's start, so that a and okb (its outputs, their inverters,
    # Mvd, Mno and Ca, Co) lie within a few um
    x2 = max(xp1 + 0.8, xn0 - 11.0)
    xp2a = stack(c, "pmosHV", x2, yp, 0.3, 5, P10, p2a_units, {}, "vin", Y_PB[1], None, None)
    x2b = xp2a + 0.8
    xp2 = stack(c, "pmosHV", x2b, yp, 0.3, 10, P10, p2b_units, {}, "vin", Y_PB[1], None, None)
    xl0 = xp2 + 0.8 + GAP / 2
    xl1 = logic_row(c, "pmosHV", xl0, P_LOGIC, yp, Y_PB[1], "vin")
    # one pSD a group (pSD.b), the VIN tie row under them, the VIN n-well
    c.r("pSD", 0.5 - 0.18, yp - 0.4, 0.5 + 20.68 + 0.18, yp + 9 * P20 + 1.0)
    c.r("pSD", x2 - 0.18, yp - 0.4, x2b + 10.68 + 0.18, yp + (len(p2b_units) - 1) * P10 + 0.7)
    c.r("pSD", xl0 - 0.18, yp - 0.4, xl1 + 0.18, yp + 10.4)
    tie_row(top, "ntap1", 0.5, Y_PB[0], xl1 - 0.5, 1.0)
    c.r("Metal1", 0.5, Y_PB[0], xl1, Y_PB[1])
    c.r("NWell", 0.5 - 0.62, Y_PB[0] - 0.62, xl1 + 0.62, y_mid[1] + 0.62)
    xv = c.free_x(xl1 - 1.0, 0.8, xl1 - 0.3, TRACK_Y0, Y_PB[1])
    via_stack(top, xv, sum(Y_PB) / 2, 0, 3)
    c.pin("vin", xv, sum(Y_PB) / 2, 4)
    # vdig well: XDp1, XDp2 and their tie, 3.8 um right of the VIN well's tie row (NBL.c 3.2
    # between the ties' nBuLay, NW.b1 1.8 between the wells, NBL.d 2.2)
    xd0 = xl1 + 3.8
    xd1 = logic_row(c, "pmosHV", xd0, P_VDIG, yp, Y_PB[1], "vdig")
    tie_row(top, "ntap1", xd0, Y_PB[0], xd1 - xd0, 1.0)
    c.r("Metal1", xd0, Y_PB[0], xd1, Y_PB[1])
    c.r("pSD", xd0 - 0.18, yp - 0.4, xd1 + 0.18, yp + 0.9)
    c.r("NWell", xd0 - 0.62, Y_PB[0] - 0.62, xd1 + 0.62, yp + 0.5 + 0.68 + 0.62)
    xv = c.free_x((xd0 + xd1) / 2, xd0 + 0.3, xd1 - 0.3, TRACK_Y0, Y_PB[1])
    via_stack(top, xv, sum(Y_PB) / 2, 0, 3)
    c.pin("vdig", xv, sum(Y_PB) / 2, 4)

    # --- XMc and XMpu over the VIN tie row y_mid, one PCell each: drains on the left (e rises
    # from XMc's strip, xs from a track left of it), sources on the right, each gate rising in
    # a free Metal4 column
    y100, x100 = y_mid[1] + 1.0, 0.65
    top_row = (y100 + P20 + 0.3 + 1.0, y100 + P20 + 0.3 + 2.0)
    g0 = x100 + 0.34
    xg_c = c.free_x(39.0, g0 + 1.0, g0 + 99.0, TRACK_Y0, y100 + 3.0)
    mc = mos1(c, "pmosHV", x100, y100, 0.6, 100, "top", xg_c - g0)
    via_stack(top, xg_c, mc["g"][1], 0, 3)
    c.pin("vdig", xg_c, mc["g"][1], 4)
    xg_n = c.free_x(34.0, g0 + 1.0, g0 + 99.0, TRACK_Y0, y100 + 3.0)
    mpu = mos1(c, "pmosHV", x100, y100 + P20, 0.3, 100, "top", xg_n - g0)
    via_stack(top, xg_n, mpu["g"][1], 0, 3)
    c.pin("n", xg_n, mpu["g"][1], 4)
    via_stack(top, mc["sl"], y100 + 0.3, 0, 3)
    c.pin("e", mc["sl"], y100 + 0.3, 4)
    tx, yx = x100 - 0.45, y100 + P20 + 0.15
    c.r("Metal1", tx, yx - 0.08, mpu["sl"], yx + 0.08)
    via_stack(top, tx, yx, 0, 3)
    c.pin("xs", tx, yx, 4)
    via_stack(top, mc["sr"], y100 + 0.3, 0, 3)         # XMc's source: cs, to XMqp
    c.pin("cs", mc["sr"], y100 + 0.3, 4)
    c.m1v(mpu["sr"], y100 + P20, top_row[0])           # XMpu's source to the top tie row
    xj = mc["x1"] + 0.45                               # the two tie rows joined past XMc's end
    c.r("pSD", x100 - 0.18, y100 - 0.4, mc["x1"] + 0.18, y100 + P20 + 0.7)
    for y1, y2 in (y_mid, top_row):                   # from P1's left edge (its vin bar)
        tie_row(top, "ntap1", 0.5, y1, x100 + 100.68 - 0.5, 1.0)
        c.r("Metal1", 0.5, y1, xj + 0.15, y2)
    c.m1v(xj, y_mid[0], top_row[1], 0.3)
    c.r("NWell", 0.5 - 0.62, y_mid[0] - 0.62, x100 + 100.68 + 0.62, top_row[1] + 0.62)
    label(top, 1, x100 + 1.0, sum(top_row) / 2, "vin")

    # --- capacitors in one row over the NMOS band, their Metal5 plates 0.5 under the channel
    # (short risers), each centred under its signal net's devices where its neighbours leave
    # room; TopMetal1 plates (up to s + 0.04) 1.64 apart (TM1.b)
    def target(plus, minus):
        net = minus if plus == "vin" else plus
        xs = [x for n, x, _, _ in c.pins if n == net]
        return sum(xs) / len(xs)
    x = 1.0
    for name, s, plus, minus in sorted(CAPS, key=lambda k: target(k[2], k[3])):
        x = max(x, round((target(plus, minus) - s / 2) * 20) / 20)    # 0.05 um grid
        y = TRACK_Y0 - 0.5 - 0.6 - s
        while not (cols := cap_columns(c, x, y, s)):   # clear of the PMOS band's risers
            x = round(x + 0.05, 2)
        assert x + s < 101.0, name
        cap(c, x, y, s, plus, minus, cols)
        x += s + 1.8
    # thick gate oxide over the whole cell
    c.r("ThickGateOx", -1.0, Y_NB[0] - 0.7, 102.2, top_row[1] + 1.0)

    # --- channel: tracks, then each pin's riser and via
    x_left = 0.0
    track, span, need, shields = channel(c.pins, x_left)
    if need > ntracks:
        return need
    # the lower VIN tracks: joined to the VIN tie row over the channel at both ends
    lo, hi = max(span["vin"][0], 0.8) + 0.2, min(span["vin"][1], xl1) - 0.3   # on the tie row
    for xp in (lo, hi):
        xs = c.free_x(xp, lo, hi, TRACK_Y0, Y_PB[1])
        via_stack(top, xs, sum(Y_PB) / 2, 0, 3)
        y_lo = TRACK_Y0 + TRACK_PITCH * shields[0]
        c.r("Metal4", xs - 0.1, y_lo - 0.145, xs + 0.1, sum(Y_PB) / 2)
        c.m4.append((xs, TRACK_Y0 - 0.5, Y_PB[1]))
        for k in shields:
            y = TRACK_Y0 + TRACK_PITCH * k
            c.r("Via3", xs - 0.095, y - 0.095, xs + 0.095, y + 0.095)
    for k in shields[:-1]:                            # the top one is vin's own track
        y = TRACK_Y0 + TRACK_PITCH * k
        c.r("Metal3", span["vin"][0] - 0.25, y - 0.13, span["vin"][1] + 0.25, y + 0.13)
    for net, k in track.items():
        y = TRACK_Y0 + TRACK_PITCH * k
        a, b = span[net]
        c.r("Metal3", a - 0.25, y - 0.13, b + 0.25, y + 0.13)
        if net in PORTS_LEFT:
            label(top, 3, a - 0.1, y, net)
    for net, x, y, metal in c.pins:
        yt = TRACK_Y0 + TRACK_PITCH * track[net]
        if metal == 2:
            c.r("Metal2", x - 0.1, min(y, yt) - 0.145, x + 0.1, max(y, yt) + 0.145)
            c.r("Via2", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
        else:
            c.r("Metal4", x - 0.1, min(y, yt) - 0.145, x + 0.1, max(y, yt) + 0.145)
            c.r("Via3", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
    return need


# the channel's height follows from its packing: a first pass counts the tracks
scratch = kit.new_layout()
need = draw(scratch.create_cell("guard"), 99)
ly = kit.new_layout()
top = ly.create_cell("guard")
draw(top, need)
kit.write(top, globals().get("out", "build/layout"), globals().get("png", ""))
