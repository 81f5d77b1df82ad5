# rutile-wake bias: the beta-multiplier reference with its start-up (ip/bias.sp,
# `bias vin vss en enb nb`), drawn from the IHP SG13_dev PCells one at a time with straight
# wires typed here, ports labelled on metal in the top cell; the kit's facts are in
# layout/kit.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bias.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import kit  # noqa: E402
from kit import label, mos, pcell, rect, tie_row, via_stack  # noqa: E402


# Channel between the NMOS and PMOS rows: one Metal2 track a net, 0.26 wide at 0.5 pitch.
TRACKS = ["enb", "en", "xs", "nr", "nd", "nc", "pb", "nb", "x", "xu"]
TRACK_Y0 = 3.5


def track_y(net):
    return TRACK_Y0 + 0.5 * TRACKS.index(net)


def draw(top):
    """Draw the cell into the empty top cell."""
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

    # XCen (10u x 10u cmim, en to vss): in the free corner right of R1 and under the NMOS row's
    # rail, over nothing but substrate, inside the cell's outline. MIM x 34..44, y -13..-3; its
    # Metal5 bottom plate (MINUS, vss) 0.6 beyond, up on Metal5 to a stack on the vss rail; its
    # TopMetal1 top plate (PLUS, en) by a TopMetal1 strip from a stack on the en track (the
    # stack clear of the channel's Metal3 risers and, in the macro, of the Metal3/Metal4 wires
    # that tap en and enb right of x 44, and of the Metal5 wires left of x 32)
    pcell(top, "cmim", 34.0, -13.0, w="10u", l="10u")
    xs_c, ye_c = 39.0, track_y("en")
    via_stack(top, xs_c, sum(VSS_Y) / 2, 0, 4)
    rect(top, "Metal5", xs_c - 0.31, -2.4, xs_c + 0.31, sum(VSS_Y) / 2 + 0.36)
    xe_c = 41.0
    via_stack(top, xe_c, ye_c, 1, 5)
    rect(top, "TopMetal1", xe_c - 0.82, -4.0, xe_c + 0.82, ye_c + 0.82)

    # the channel's tracks, each 0.2 beyond its outer vias
    for net, xsv in on_track.items():
        yt = track_y(net)
        rect(top, "Metal2", min(xsv) - 0.2, yt - 0.13, max(xsv) + 0.2, yt + 0.13)
        if net in ("en", "enb", "nb"):
            label(top, 2, min(xsv), yt, net)


ly = kit.new_layout()
top = ly.create_cell("bias")
draw(top)
kit.write(top, globals().get("out", "build/layout"), globals().get("png", ""))
