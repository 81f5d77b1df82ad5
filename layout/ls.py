# rutile-wake ls: the enable level shifter (ip/ls.sp, `ls vin vdig vss a hold y yb`, 11 sg13_hv
# devices), drawn from the IHP SG13_dev PCells one at a time with straight wires typed here,
# ports labelled on metal in the top cell; the kit's facts are in layout/kit.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ls.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um; x = 0 is the axis of the matched devices. Bottom to top: the vss rail
# (a substrate tie row under every NMOS: LU.b), the NMOS row, a channel of Metal2 tracks (one a
# net, 0.26 wide at 0.5 pitch), the PMOS row, the n-well tie rows. The set and reset pull-downs
# (xmna, xmnb) and the latch pair (xmpy, xmpyb) are mirror images about the axis, their gate
# cuts on the inner fingers; each latch PMOS drain sits straight above the pull-down path that
# discharges it (xmpy's y over xmnb's drain, xmpyb's yb over the xmna/xmnh node), and the
# inverters (xmnhi/xmph for holdb, xmni/xmpi for ab) stand one device over the other, joined
# by straight Metal1. xmpi sits in an n-well of its own on vdig, 2.85 um from the VIN well
# (NW.b1 1.8; NBL.c 3.2 between the two ties' nBuLay).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import kit  # noqa: E402
from kit import label, mos, rect, tie_row  # noqa: E402

TRACKS = ["hold", "holdb", "ns", "a", "ab", "y", "yb"]   # bottom to top
TRACK_Y0 = 5.2           # 0.43 above the 4 um NMOS gate pads
VSS_Y = (-1.6, -0.82)    # substrate tie row and vss rail, 0.82 under the NMOS Activ
YP = 9.4                 # PMOS Activ bottom: gate pads 0.42 above the top track's via
VIN_Y = (YP + 2.0, YP + 3.0)   # n-well tie rows: nBuLay 0.76 from the PMOS P+ (NBL.f 0.5)


def track_y(net):
    return TRACK_Y0 + 0.5 * TRACKS.index(net)


def draw(top):
    """Draw the cell into the empty top cell."""
    ch = kit.Channel(top, TRACKS, TRACK_Y0)
    on_track, line, tap = ch.xs, ch.line, ch.tap

    def to_track(x, y, net):                 # a device terminal at (x, y) to its track
        line(x, y, track_y(net))
        tap(x, net)

    # --- NMOS row, Activ from y = 0, gate straps on top (the channel side)
    n = {}
    for name, x, w, ng, cut in [
            ("xmnhi", -6.55, 0.5, 1, 0),     # holdb = not hold, under xmph
            ("xmnh", -4.82, 8, 2, 0),        # hold gate in the set path, beside xmna
            ("xmna", -2.26, 8, 2, 1),        # set pull-down   } mirror images about x = 0,
            ("xmnb", 0.30, 8, 2, 0),         # reset pull-down } cuts on the inner fingers
            ("xmny", 2.86, 1, 1, 0),         # hold: y to vss
            ("xmni", 6.85, 0.5, 1, 0)]:      # ab = not a, under xmpi
        n[name] = mos(top, "nmosHV", x, 0.0, w, 0.45, ng, "top", cut)
    # --- PMOS row, Activ from YP, gate straps below (the channel side). xmph and xmpi (l 0.4)
    # take a 0.26 um gate pad: 0.18 um (M1.b) to the drain wire beside it.
    p = {}
    for name, x, w, l, pad in [
            ("xmph", -6.50, 0.5, 0.4, 0.26),  # holdb = not hold
            ("xmpyb", -2.81, 1, 1, 0.3),      # latch } mirror images about x = 0
            ("xmpy", 1.13, 1, 1, 0.3),        # latch }
            ("xmpi", 6.90, 1, 0.4, 0.26)]:    # ab = not a, in the vdig well
        p[name] = mos(top, "pmosHV", x, YP, w, l, 1, "bottom", 0, pad)

    def s(d, i):                             # source/drain strip i of device d
        return (n.get(d) or p[d])["s"][i]

    def g(d):
        return (n.get(d) or p[d])["g"]

    # substrate: NMOS sources down to the vss rail
    for d, i in (("xmnhi", 0), ("xmna", 0), ("xmna", 2), ("xmnb", 0), ("xmnb", 2),
                 ("xmny", 0), ("xmni", 0)):
        line(s(d, i), VSS_Y[1], 0.0)
    # inverters: NMOS over PMOS, drains and gates each one straight wire, tapped on the track
    for nd, pd, out, inp in (("xmnhi", "xmph", "holdb", "hold"), ("xmni", "xmpi", "ab", "a")):
        x = s(nd, 1)
        line(x, n[nd]["y1"], YP)             # the PMOS drain strip is right above (its s[1])
        tap(x, out)
        gx, gy = g(nd)
        line(gx, gy, g(pd)[1])               # to the PMOS gate pad, 0.025 um aside
        tap(gx, inp)
    # set path: xmna (a) to ns, xmnh (holdb) from ns to yb
    to_track(s("xmna", 1), 4.0, "ns")
    to_track(*g("xmna"), "a")
    to_track(s("xmnh", 0), 4.0, "ns")
    to_track(s("xmnh", 2), 4.0, "ns")
    to_track(s("xmnh", 1), 4.0, "yb")
    to_track(*g("xmnh"), "holdb")
    # reset path: xmnb (ab) pulls y; its drain wire runs on to xmpy's drain
    line(s("xmnb", 1), 4.0, YP)
    tap(s("xmnb", 1), "y")
    to_track(*g("xmnb"), "ab")
    # hold: xmny (hold) pulls y
    to_track(s("xmny", 1), 1.0, "y")
    to_track(*g("xmny"), "hold")
    # latch: xmpyb drain yb (above xmna's ns wire, 1.7 um clear of it), gate y; xmpy gate yb
    to_track(s("xmpyb", 1), YP, "yb")
    to_track(*g("xmpyb"), "y")
    to_track(*g("xmpy"), "yb")
    # PMOS sources up to their n-well tie rows
    for d, i, top_y in (("xmph", 0, YP + 0.5), ("xmpyb", 0, YP + 1), ("xmpy", 1, YP + 1),
                        ("xmpi", 0, YP + 1)):
        line(s(d, i), top_y, VIN_Y[0])

    # channel tracks, each 0.2 beyond its outer vias
    for net, xs in on_track.items():
        yt = track_y(net)
        rect(top, "Metal2", min(xs) - 0.2, yt - 0.13, max(xs) + 0.2, yt + 0.13)
        if net in ("a", "hold", "y", "yb"):
            label(top, 2, min(xs), yt, net)

    # substrate tie row and vss rail under the whole NMOS row
    x0, x1 = n["xmnhi"]["s"][0] - 0.15 - 0.6, n["xmni"]["x1"] + 0.6
    tie_row(top, "ptap1", x0, VSS_Y[0], x1 - x0, VSS_Y[1] - VSS_Y[0])
    rect(top, "Metal1", x0, VSS_Y[0], x1, VSS_Y[1])
    label(top, 1, x0 + 1.0, sum(VSS_Y) / 2, "vss")

    # VIN well: xmph, xmpyb, xmpy and their tie row; one pSD over the row (pSD.b)
    w0, w1 = -6.50, p["xmpy"]["x1"]
    tie_row(top, "ntap1", w0, VIN_Y[0], w1 - w0, VIN_Y[1] - VIN_Y[0])
    rect(top, "Metal1", w0, VIN_Y[0], w1, VIN_Y[1])
    rect(top, "pSD", w0 - 0.18, YP - 0.4, w1 + 0.18, YP + 1.4)
    rect(top, "NWell", w0 - 0.62, YP - 0.62, w1 + 0.62, VIN_Y[1] + 0.62)   # NW.c1, NW.e1 0.62
    label(top, 1, w0 + 1.0, sum(VIN_Y) / 2, "vin")
    # vdig well: xmpi and its tie
    v0, v1 = 6.90, p["xmpi"]["x1"]
    tie_row(top, "ntap1", v0, VIN_Y[0], v1 - v0, VIN_Y[1] - VIN_Y[0])
    rect(top, "Metal1", v0, VIN_Y[0], v1, VIN_Y[1])
    rect(top, "NWell", v0 - 0.62, YP - 0.62, v1 + 0.62, VIN_Y[1] + 0.62)
    label(top, 1, (v0 + v1) / 2, sum(VIN_Y) / 2, "vdig")

    # thick gate oxide over both rows and the ties (beyond the PCells' own, 0.62 at the PMOS)
    rect(top, "ThickGateOx", x0 - 0.7, VSS_Y[0] - 0.3, max(x1, v1 + 0.62) + 0.7, VIN_Y[1] + 0.7)


ly = kit.new_layout()
top = ly.create_cell("ls")
draw(top)
kit.write(top, globals().get("out", "build/layout"), globals().get("png", ""))
