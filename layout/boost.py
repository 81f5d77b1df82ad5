# rutile-wake boost: the wake-up pre-charge of the pass gate (ip/boost.sp, `boost vin vss gate
# nb boost boostb`, 10 sg13_hv devices), drawn from the IHP SG13_dev PCells one at a time with
# straight wires typed here, ports labelled on metal at the cell's edges; the kit's facts are in
# layout/kit.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/boost.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um. Bottom to top: the vss rail (substrate tie row), the nb mirror in two
# rows of 2u/2u units facing each other across the nb line (row 0: the switch XNSR, a dummy,
# six units of XNMS, XNMR, six units of XNMS, a dummy; row 1: the switch XNSS, a dummy, 13
# units of XNMS, a dummy; XNMR and every XNMS finger a copy of the bias's 2u/2u unit diode, all
# in the PCell's orientation), a second substrate tie row, a channel of Metal2 tracks (one a
# net), the PMOS row in one n-well on vin, its n-well tie row. PMOS, left to right: the
# switches XSWR and XSWG, then MB:MC and MA:MG, each pair interleaved as one-finger units of
# the schematic's finger (D B C B C D, D A G A G D), source on the left in every unit, a
# shorted dummy at each end. Every PMOS finger is vertical (gates along y), the PCell's default
# orientation, as the pass device's 10u fingers. The right edge faces the pass device: MG's
# last finger is the last active one of the row there, and the gate port leaves on that edge.
# S/D strips reach their tracks on Metal3 (PMOS) or Metal2/Metal3 (NMOS); gate pads on Metal1.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import kit  # noqa: E402
from kit import hwire, label, mos, rect, tie_row, via, vwire  # noqa: E402

TRACKS = ["ns", "rb", "gate", "sg", "sr", "ra", "boostb"]   # channel, bottom to top
TRACK_Y0 = 8.0
VSS0 = (-1.6, -0.82)     # bottom substrate tie row and vss rail, 0.82 under row 0's Activ
Y1 = 3.7                 # row 1 Activ bottom: its gate straps 0.34 above row 0's
VSS1 = (Y1 + 2.82, Y1 + 3.6)          # top substrate tie row, 0.82 above row 1
YP = TRACK_Y0 + 0.5 * (len(TRACKS) - 1) + 1.2   # PMOS Activ bottom: pads 0.42 above the top track
VIN_Y = (YP + 12.0, YP + 13.0)        # n-well tie row: nBuLay 1.36 from the 10u units' pSD
GAP = 0.6                # Activ to Activ between PCells
L_SW = 0.45


def track_y(net):
    return TRACK_Y0 + 0.5 * TRACKS.index(net)


def draw(top):
    """Draw the cell into the empty top cell."""
    ch = kit.Channel(top, TRACKS, TRACK_Y0)
    on_track, line, tap, m3_to_track = ch.xs, ch.line, ch.tap, ch.m3_to_track

    # --- NMOS row 0 (Activ from y = 0, straps on top) and row 1 (from Y1, straps below)
    n = {}
    x = 0.0
    for name, w, l, ng, cut in [("XNSR", 2, L_SW, 1, 0), ("D0L", 2, 2, 1, 0),
                                ("S6a", 12, 2, 6, 2), ("XNMR", 2, 2, 1, 0),
                                ("S6b", 12, 2, 6, 3), ("D0R", 2, 2, 1, 0)]:
        n[name] = mos(top, "nmosHV", x, 0.0, w, l, ng, "top", cut)
        x = n[name]["x1"] + GAP
    x = 0.0
    for name, w, l, ng, cut in [("XNSS", 10, L_SW, 5, 0), ("D1L", 2, 2, 1, 0),
                                ("S13", 26, 2, 13, 6), ("D1R", 2, 2, 1, 0)]:
        n[name] = mos(top, "nmosHV", x, Y1, w, l, ng, "bottom", cut)
        x = n[name]["x1"] + GAP
    xr = max(d["x1"] for d in n.values())    # right end of the NMOS rows

    def s(d, i):
        return n[d]["s"][i]

    # vss: row 0 sources and dummies down to the bottom rail, row 1's up to the top tie row
    for d in ("S6a", "S6b"):
        for i in range(0, 7, 2):
            line(s(d, i), VSS0[1], 0.0)
    for d in ("D0L", "D0R", "XNMR"):
        line(s(d, 0), VSS0[1], 0.0)
    for d in ("D0L", "D0R"):
        line(s(d, 1), VSS0[1], 0.0)
    for i in range(0, 14, 2):
        line(s("S13", i), Y1 + 2.0, VSS1[0])
    for d in ("D1L", "D1R"):
        for i in (0, 1):
            line(s(d, i), Y1 + 2.0, VSS1[0])
    # dummies' gates to their left strip (vss), in the channel between the rows
    for d in ("D0L", "D0R"):
        x0 = n[d]["s"][0] - 0.15
        rect(top, "Metal1", x0 + 0.07, 2.0, x0 + 1.49, 2.63)
    for d in ("D1L", "D1R"):
        x0 = n[d]["s"][0] - 0.15
        rect(top, "Metal1", x0 + 0.07, Y1 - 0.63, x0 + 1.49, Y1)

    # ns2 (XNMS drains, XNSS source): a Metal2 track over each row, joined on Metal3
    ns2_0 = [s(d, i) for d in ("S6a", "S6b") for i in (1, 3, 5)]
    for xs in ns2_0:
        via(top, xs, 0.5, 1, 2)
    hwire(top, 2, min(ns2_0) - 0.15, max(ns2_0) + 0.15, 0.5)
    ns2_1 = [s("XNSS", i) for i in (0, 2, 4)] + [s("S13", i) for i in range(1, 14, 2)]
    for xs in ns2_1:
        via(top, xs, Y1 + 0.5, 1, 2)
    hwire(top, 2, min(ns2_1) - 0.15, max(ns2_1) + 0.15, Y1 + 0.5)
    xj = s("S6a", 1)
    via(top, xj, 0.5, 2, 3)
    vwire(top, 3, xj, 0.355, Y1 + 0.645, 0.2)
    via(top, xj, Y1 + 0.5, 2, 3)
    # nr: XNMR's drain to XNSR's source, Metal2 over row 0
    via(top, s("XNMR", 1), 1.5, 1, 2)
    via(top, s("XNSR", 1), 1.5, 1, 2)
    hwire(top, 2, s("XNSR", 1) - 0.15, s("XNMR", 1) + 0.15, 1.5)
    # rb: XNSR's drain up on Metal3 to its track
    via(top, s("XNSR", 0), 0.5, 1, 3)
    m3_to_track(s("XNSR", 0), 0.5, "rb")
    # ns: XNSS's drains on Metal2 over row 1, up on Metal3 to the ns track
    ns_x = [s("XNSS", i) for i in (1, 3, 5)]
    for xs in ns_x:
        via(top, xs, Y1 + 1.5, 1, 2)
    hwire(top, 2, min(ns_x) - 0.15, max(ns_x) + 0.15, Y1 + 1.5)
    via(top, ns_x[-1], Y1 + 1.5, 2, 3)
    m3_to_track(ns_x[-1], Y1 + 1.5, "ns")

    # nb: one Metal1 band over the mirror's gate pads in the channel, out to the left edge on
    # Metal2; boost: the two switches' pads joined on Metal1, out to the left edge
    pads = [n[d]["g"] for d in ("S6a", "XNMR", "S6b", "S13")]
    bx0, bx1 = min(p[0] for p in pads) - 0.15, max(p[0] for p in pads) + 0.15
    rect(top, "Metal1", bx0, 2.23, bx1, Y1 - 0.23)
    ynb = (2.23 + Y1 - 0.23) / 2
    via(top, bx0 + 0.15, ynb, 1, 2)
    hwire(top, 2, -0.6, bx0 + 0.3, ynb)
    label(top, 2, -0.45, ynb, "nb")
    gx = n["XNSR"]["g"][0]
    rect(top, "Metal1", gx - 0.15, 2.23, gx + 0.15, Y1 - 0.23)
    hwire(top, 1, -0.6, gx + 0.15, 2.43)
    label(top, 1, -0.45, 2.43, "boost")

    # substrate tie rows under and over the mirror, joined at the right end on Metal1
    xe = xr + 0.9
    for y0, y1 in (VSS0, VSS1):
        tie_row(top, "ptap1", -0.6, y0, xe + 0.6, y1 - y0)
        rect(top, "Metal1", -0.6, y0, xe, y1)
    rect(top, "Metal1", xr + 0.3, VSS0[0], xe, VSS1[1])
    label(top, 1, 0.5, sum(VSS0) / 2, "vss")

    # --- PMOS row, Activ from YP, straps below (the channel side), right end at xr. Each
    # unit: (name, w, source net, drain net, gate net); "vin" everywhere marks a dummy.
    units = [("XSWR", 4, "vin", "sr", "boostb"), ("XSWG", 4, "vin", "sg", "boostb")]
    units += [("D", 8, "vin", "vin", "vin")]
    units += [("MB", 8, "ra", "rb", "rb"), ("MC", 8, "gate", "ns", "rb")] * 2
    units += [("D", 8, "vin", "vin", "vin"), ("D", 10, "vin", "vin", "vin")]
    units += [("MA", 10, "sr", "ra", "ra"), ("MG", 10, "sg", "gate", "gate")] * 2
    units += [("D", 10, "vin", "vin", "vin")]
    pitch = 1.13 + GAP
    x = xr - (len(units) * pitch - GAP)
    p0 = x
    for name, w, src, drn, g in units:
        d = mos(top, "pmosHV", x, YP, w, 0.45, 1, "bottom", 0, 0.3)
        for xs, net in zip(d["s"], (src, drn)):
            ch.pmos_strip(xs, net, YP, w, VIN_Y[0])
        gx, gy = d["g"]
        if g == "vin":                       # dummy: gate pad to its left strip (vin)
            rect(top, "Metal1", x + 0.07, YP - 0.63, gx + 0.15, YP)
        else:
            line(gx, gy, track_y(g))
            tap(gx, g)
        x = d["x1"] + GAP
    p1 = x - GAP

    # channel tracks, 0.26 wide, each 0.2 beyond its outer vias; boostb to the left edge,
    # gate to the right edge (the one facing the pass device)
    xe_cell = max(xe, p1 + 0.62)
    for net, xs in on_track.items():
        yt = track_y(net)
        a, b = min(xs) - 0.2, max(xs) + 0.2
        if net == "boostb":
            a = -0.6
        if net == "gate":
            b = xe_cell
        rect(top, "Metal2", a, yt - 0.13, b, yt + 0.13)
    label(top, 2, -0.45, track_y("boostb"), "boostb")
    label(top, 2, xe_cell - 0.15, track_y("gate"), "gate")

    # n-well: the PMOS row and its tie row on vin; one pSD over the row (pSD.b)
    tie_row(top, "ntap1", p0, VIN_Y[0], p1 - p0, VIN_Y[1] - VIN_Y[0])
    rect(top, "Metal1", p0, VIN_Y[0], p1, VIN_Y[1])
    rect(top, "pSD", p0 - 0.18, YP - 0.4, p1 + 0.18, YP + 10.4)
    rect(top, "NWell", p0 - 0.62, YP - 0.62, p1 + 0.62, VIN_Y[1] + 0.62)
    label(top, 1, p0 + 1.0, sum(VIN_Y) / 2, "vin")

    # thick gate oxide over every device and tie
    rect(top, "ThickGateOx", -1.3, VSS0[0] - 0.3, xe_cell + 0.7, VIN_Y[1] + 0.7)


ly = kit.new_layout()
top = ly.create_cell("boost")
draw(top)
kit.write(top, globals().get("out", "build/layout"), globals().get("png", ""))
