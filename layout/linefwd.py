# rutile-wake linefwd: the line feed-forward into the pass gate (ip/linefwd.sp, `linefwd vin vss
# gate ref nb en enb`: a 49u x 49u cap_cmim and 17 sg13_hv devices), drawn from the IHP SG13_dev
# PCells one at a time with straight wires typed here, ports labelled on metal at the cell's
# edges; the kit's facts are in layout/kit.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/linefwd.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um. Bottom to top: the vss rail (a substrate tie row under the NMOS row),
# the NMOS row (straps on top), a channel of Metal2 tracks (one a net, 0.26 wide at 0.5 pitch;
# nr shares ref's line and pb enb's, each on its own stretch), the PMOS row (straps below) in
# one n-well on vin with its tie row, then XCF. NMOS, left to right: the enable switches
# XMFGD, XMNF, XMNDO and the bias sink XMSB; the diode and its copies as one-finger units of
# 5u/4u, XMAR XMSF XMSD XMSF D; the common-gate pair, units of 4u/1u, XMFR XMF XMCD XMF XMKG.
# PMOS: at the left, XMPBO and the bias pair XMPB XMPV; at the right XMPDO, then the return,
# units of 10u/2u, D XMPF XMPD XMPF D. Each copy's unit sits between the two fingers of its
# main device, the stack's replica (XMAR, XMFR) at the left of it and the kick capacitor XMKG
# at the right of XMF, every unit in the PCell's
# orientation with its source on the left; dummies are shorted to their rail. NMOS terminals
# reach their tracks on Metal1, PMOS terminals on Metal3. The PMOS at the left stay left of
# the nf riser, and no Metal3 comes down between x = 24 and 25.6, where the macro
# (layout/ldo.py) taps the nb track from above. XCF: PLUS (TopMetal1, the top plate)
# on vin through a stack on the n-well tie row, MINUS (the Metal5 plate) on nf through a Metal5
# tab and a Metal3 riser from the nf track.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import kit  # noqa: E402
from kit import label, mos, pcell, rect, tie_row, via_stack  # noqa: E402

TRACKS = ["ref", "en", "enb", "nb", "vg", "nd", "nf", "pd", "gate"]   # bottom to top
SHARED = ["nr", "", "pb"]   # on ref's and enb's lines, right of their stretches
TRACK_Y0 = 6.2           # 0.42 above the 5u units' gate pads
VSS_Y = (-1.6, -0.82)    # substrate tie row and vss rail, 0.82 under the NMOS Activ
YP = TRACK_Y0 + 0.5 * (len(TRACKS) - 1) + 1.2   # PMOS Activ bottom
VIN_Y = (YP + 12.0, YP + 13.0)        # n-well tie row: nBuLay 1.36 from the 10u units' pSD
CAP_Y = VIN_Y[1] + 2.0   # XCF's MIM bottom; its Metal5 plate 0.6 lower
CAP_W = 49.0
GAP = 0.6                # Activ to Activ between PCells
X_NF = 20.0              # the nf riser and XCF's Metal5 tab, between the PMOS groups
XP_LEFT = 10.0           # the left PMOS group's Activ


def track_y(net):
    return TRACK_Y0 + 0.5 * (SHARED.index(net) if net in SHARED else TRACKS.index(net))


def draw(top):
    """Draw the cell into the empty top cell."""
    ch = kit.Channel(top, TRACKS, TRACK_Y0)
    sh = kit.Channel(top, SHARED, TRACK_Y0)
    line = ch.line

    def tap(x, net):
        (sh if net in SHARED else ch).tap(x, net)

    def m3_to_track(x, y, net):
        (sh if net in SHARED else ch).m3_to_track(x, y, net)

    # --- NMOS row, Activ from y = 0, straps on top: (name, w, l, source, drain, gate);
    # "vss" as the gate marks a shorted dummy
    nunits = [("XMFGD", 1, 0.45, "vss", "vg", "enb"), ("XMNF", 1, 0.45, "vss", "nf", "enb"),
              ("XMNDO", 1, 0.45, "vss", "nd", "enb"), ("XMSB", 1.25, 2, "vss", "pb", "nb")]
    nunits += [("XMAR", 5, 4, "vss", "nr", "nr"), ("XMSF", 5, 4, "vss", "nf", "nf"),
               ("XMSD", 5, 4, "vss", "nd", "nf"), ("XMSF", 5, 4, "vss", "nf", "nf"),
               ("D", 5, 4, "vss", "vss", "vss")]
    nunits += [("XMFR", 4, 1, "nr", "vg", "vg"), ("XMF", 4, 1, "nf", "gate", "vg"),
               ("XMCD", 4, 1, "nd", "pd", "vg"), ("XMF", 4, 1, "nf", "gate", "vg"),
               ("XMKG", 4, 1, "vg", "vg", "en")]
    x = 0.0
    for name, w, l, src, drn, g in nunits:
        d = mos(top, "nmosHV", x, 0.0, w, l, 1, "top", 0)
        for xs, net in zip(d["s"], (src, drn)):
            if net == "vss":
                line(xs, VSS_Y[1], 0.0)
            else:
                line(xs, w, track_y(net))
                tap(xs, net)
        gx, gy = d["g"]
        if g == "vss":                       # dummy: gate pad to its left strip (vss)
            rect(top, "Metal1", x + 0.07, w, gx + 0.15, gy + 0.2)
        else:
            line(gx, gy, track_y(g))
            tap(gx, g)
        x = d["x1"] + GAP
    xr = x - GAP                             # right end of the NMOS row

    # substrate tie row and vss rail under the whole NMOS row
    tie_row(top, "ptap1", -0.6, VSS_Y[0], xr + 1.2, VSS_Y[1] - VSS_Y[0])
    rect(top, "Metal1", -0.6, VSS_Y[0], xr + 0.6, VSS_Y[1])
    label(top, 1, 0.5, sum(VSS_Y) / 2, "vss")

    # --- PMOS row, Activ from YP, straps below: (name, w, l, source, drain, gate); "vin" as
    # the gate marks a shorted dummy. The bias pair from XP_LEFT; the return's group with its
    # right end at the NMOS row's
    pleft = [("XMPBO", 0.5, 0.45, "vin", "pb", "en"), ("XMPB", 2, 2, "vin", "pb", "pb"),
             ("XMPV", 2, 2, "vin", "vg", "pb")]
    punits = [("XMPDO", 0.5, 0.45, "vin", "pd", "en"), ("D", 10, 2, "vin", "vin", "vin"),
              ("XMPF", 10, 2, "vin", "gate", "pd"), ("XMPD", 10, 2, "vin", "pd", "pd"),
              ("XMPF", 10, 2, "vin", "gate", "pd"), ("D", 10, 2, "vin", "vin", "vin")]
    width = sum(l + 0.68 for _, _, l, _, _, _ in punits) + GAP * (len(punits) - 1)
    risers = []                              # x of each Metal3 coming down to the channel
    for units, x in ((pleft, XP_LEFT), (punits, xr - width)):
        for name, w, l, src, drn, g in units:
            d = mos(top, "pmosHV", x, YP, w, l, 1, "bottom", 0, 0.3)
            for xs, net in zip(d["s"], (src, drn)):
                ch.pmos_strip(xs, net, YP, w, VIN_Y[0]) if net not in SHARED else \
                    sh.pmos_strip(xs, net, YP, w, VIN_Y[0])
                if net != "vin":
                    risers.append(xs)
            gx, gy = d["g"]
            if g == "vin":                   # dummy: gate pad to its left strip (vin)
                rect(top, "Metal1", x + 0.07, YP - 0.63, gx + 0.15, YP)
            else:
                via_stack(top, gx, gy, 0, 2)
                m3_to_track(gx, gy, g)
                risers.append(gx)
            x = d["x1"] + GAP
    p0, p1 = XP_LEFT, x - GAP
    assert all(abs(xm - X_NF) > 0.6 and not 24.0 < xm < 25.6 for xm in risers), risers

    # --- XCF: 49u x 49u cmim above the rows, from x = 0
    pcell(top, "cmim", 0.0, CAP_Y, w="49u", l="49u")
    x_cell = CAP_W + 0.6                     # right edge: XCF's Metal5 plate
    # MINUS (Metal5 plate) on nf: a Metal5 tab below the plate, Via4 and Via3 onto a Metal3
    # riser from the nf track
    y_nf = CAP_Y - 1.5
    rect(top, "Metal5", X_NF - 0.31, y_nf - 0.5, X_NF + 0.31, CAP_Y - 0.6)
    via_stack(top, X_NF, y_nf, 2, 4)
    m3_to_track(X_NF, y_nf, "nf")
    # PLUS (TopMetal1, the top plate) on vin: a stack from the tie row's Metal1 to TopMetal1,
    # and a TopMetal1 strip up into the plate (1.6 um below the MIM: MIM.e; TM1.b)
    xv = 40.0
    yv = sum(VIN_Y) / 2
    via_stack(top, xv, yv, 0, 5)
    rect(top, "TopMetal1", xv - 4.0, yv - 0.82, xv + 4.0, CAP_Y + 1.0)

    # channel tracks, 0.26 wide, each 0.2 beyond its outer vias; the ports' to the edges. ref
    # is used by no device (ip/linefwd.sp): a stub at the left edge keeps its pin
    for net, xs in list(ch.xs.items()) + [(n, v) for n, v in sh.xs.items() if n]:
        yt = track_y(net)
        if net == "ref":
            xs = [0.2]
        if net == "nb":                      # the macro taps nb from above at x = 24.8
            xs = xs + [24.8]
        a, b = min(xs) - 0.2, max(xs) + 0.2
        if net in ("ref", "en", "enb", "nb"):
            a = -0.6
            label(top, 2, -0.45, yt, net)
        if net == "gate":
            b = x_cell
            label(top, 2, x_cell - 0.15, yt, net)
        rect(top, "Metal2", a, yt - 0.13, b, yt + 0.13)

    # n-well: the PMOS row and its tie row on vin, the tie's Metal1 out to the right edge;
    # one pSD over the row (pSD.b)
    tie_row(top, "ntap1", p0, VIN_Y[0], p1 - p0, VIN_Y[1] - VIN_Y[0])
    rect(top, "Metal1", p0, VIN_Y[0], x_cell, VIN_Y[1])
    rect(top, "pSD", p0 - 0.18, YP - 0.4, p1 + 0.18, YP + 10.4)
    rect(top, "NWell", p0 - 0.62, YP - 0.62, p1 + 0.62, VIN_Y[1] + 0.62)
    label(top, 1, x_cell - 0.3, sum(VIN_Y) / 2, "vin")

    # thick gate oxide over both rows and their ties
    rect(top, "ThickGateOx", -1.3, VSS_Y[0] - 0.3, max(xr + 1.3, p1 + 1.3), VIN_Y[1] + 0.7)


ly = kit.new_layout()
top = ly.create_cell("linefwd")
draw(top)
kit.write(top, globals().get("out", "build/layout"), globals().get("png", ""))
