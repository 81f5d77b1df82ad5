# rutile-wake: layout of the cells `bias` and `comp` (KLayout Python, IHP SG13_dev PCells).
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draft_bias_comp.py \
#       -rd cells=bias,comp -rd out=build/layout [-rd png=docs]
#
# Writes OUT/<cell>.gds for each cell (and PNG/layout_<cell>.png). Each device is one kit
# PCell placed by hand; the script adds what the PCells leave out (gate contacts, wires, vias,
# ties, wells, labels). Wires are straight rectangles typed below. Units: um.
import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal5.text": (67, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# --- drawing primitives ----------------------------------------------------------------------

def layer(layout, name):
    l, d = LAYERS[name]
    return layout.layer(l, d)


def pcell(layout, top, name, x, y, rot=0, **params):
    """One SG13_dev PCell, parameters as strings ('2u'), placed at (x, y), rotated by rot deg."""
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise RuntimeError("SG13_dev PCell %s not found: set KLAYOUT_PATH" % name)
    top.insert(pya.DCellInstArray(cell.cell_index(),
                                  pya.DTrans(rot // 90, False, pya.DVector(x, y))))
    return cell


def rect(top, name, x1, y1, x2, y2):
    top.shapes(layer(top.layout(), name)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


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


def label(top, metal, x, y, text):
    top.shapes(layer(top.layout(), metal + ".text")).insert(pya.DText(text, x, y))


def tie_row(layout, top, kind, x, y, w, l):
    """A ptap1 (substrate, vss) or ntap1 (n-well) tie, Activ from (x, y), w along x, l along y."""
    return pcell(layout, top, kind, x, y, w="%gu" % w, l="%gu" % l)


# --- comp: Rz (16 rsil bars in series) and Cc (cap_cmim 48u x 48u) -------------------------

def draw_comp(layout):
    top = layout.create_cell("comp")
    # Cc: MIM 0..48, its Metal5 bottom plate (MINUS, out) -0.6..48.6, TopMetal1 (PLUS, mid).
    pcell(layout, top, "cmim", 0, 0, w="48u", l="48u")
    # Rz: 16 bars 0.5u x 70u, 1.2 um apart (EXTBlock 0.34 apart: EXT.b 0.31), y 0..70.
    x0, pitch, nbar = 51.0, 1.2, 16
    bars = [x0 + i * pitch for i in range(nbar)]
    for x in bars:
        pcell(layout, top, "rsil", x, 0, w="0.5u", l="70u")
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
    label(top, "Metal1", bars[0] + 0.25, -0.9, "gate")
    # mid: the free end of bar 15 (bottom) down to a stack to TopMetal1, and on TopMetal1 into
    # Cc's top plate. The strip runs 1.78 um below the MIM (MIM.e 0.6; TM1.b 1.64 to the plate
    # beside it) and enters the plate at x 34..42, away from the MIM's corner.
    xm = bars[-1] + 0.25
    rect(top, "Metal1", bars[-1] + 0.02, -2.8, bars[-1] + 0.48, -0.07)
    via_stack(top, xm, -2.6, 0, 5)
    rect(top, "TopMetal1", 34.0, -3.42, xm + 0.82, -1.78)
    rect(top, "TopMetal1", 34.0, -3.42, 42.0, 1.0)
    # out: Cc's bottom plate, labelled on Metal5.
    label(top, "Metal5", 26.0, 10.0, "out")
    # Substrate ties (vss, the bars' substrate terminal) in columns on both sides of the
    # bars, their pSD 0.32 from the bars' EXTBlock (EXT.c 0.31), and a row above the bars.
    xl = bars[0] - 0.18 - 0.32 - 0.03 - 0.78
    xr = bars[-1] + 0.68 + 0.32 + 0.03
    tie_row(layout, top, "ptap1", xl, 0.0, 0.78, 70.0)
    tie_row(layout, top, "ptap1", xr, 0.0, 0.78, 70.0)
    tie_row(layout, top, "ptap1", xl, 71.4, xr + 0.78 - xl, 0.78)
    for x in (xl, xr):
        rect(top, "Metal1", x, 0.0, x + 0.78, 72.18)
    rect(top, "Metal1", xl, 71.4, xr + 0.78, 72.18)
    label(top, "Metal1", xr + 0.39, 35.0, "vss")
    return top


# --- bias --------------------------------------------------------------------------------

def mos(layout, top, kind, x, y, w, l, ng=1, strap="top"):
    """An nmosHV or pmosHV PCell with Activ from (x, y) and a GatPoly strap over its gate ends
    on one side (top or bottom), one Cont on it above gate 0 and a Metal1 pad (0.12 um^2, M1.d).
    Returns the x of each source/drain strip, the gate contact's centre and the Activ's y."""
    pcell(layout, top, kind, x, y, w="%gu" % w, l="%gu" % l, ng=str(ng))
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


def draw_bias(layout):
    top = layout.create_cell("bias")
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
        n[name] = mos(layout, top, "nmosHV", x, 0.0, w, l, ng, strap)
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
    tie_row(layout, top, "ptap1", -0.6, VSS_Y[0], nmos_x1 + 1.2, VSS_Y[1] - VSS_Y[0])
    rect(top, "Metal1", -0.6, VSS_Y[0], nmos_x1 + 0.6, VSS_Y[1])
    label(top, "Metal1", 1.0, (VSS_Y[0] + VSS_Y[1]) / 2, "vss")

    # R1: rppd w=1u l=48u b=9, turned so that its body runs along x under the tie row and
    # both ends face up at its left end, under Q2's first source strip. Upper end to vss,
    # lower end (ns) on Metal2 up to Q2's sources.
    xs0 = n["Q2a"]["s"][0]
    rx, ry = xs0 + 0.33, -2.3                # EXTBlock 0.47 from the ties' pSD (EXT.c 0.31)
    pcell(layout, top, "rppd", rx, ry, rot=270, w="1u", l="48u", b="9")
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
        pm[name] = mos(layout, top, "pmosHV", x, YP, w, l, 1, strap)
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
    tie_row(layout, top, "ntap1", -0.6, VIN_Y[0], pmos_x1 + 1.2, VIN_Y[1] - VIN_Y[0])
    rect(top, "Metal1", -0.6, VIN_Y[0], pmos_x1 + 0.6, VIN_Y[1])
    rect(top, "NWell", -1.22, YP - 0.62, pmos_x1 + 1.22, VIN_Y[1] + 0.62)    # NW.e1 0.62
    label(top, "Metal1", 1.0, (VIN_Y[0] + VIN_Y[1]) / 2, "vin")

    # thick gate oxide over both rows and their ties (TGO.a 0.27 beyond every Activ)
    rect(top, "ThickGateOx", -1.3, VSS_Y[0] - 0.3, max(nmos_x1, pmos_x1 + 0.4) + 0.9,
         VIN_Y[1] + 0.7)

    # the channel's tracks, each 0.2 beyond its outer vias
    for net, xsv in on_track.items():
        yt = track_y(net)
        rect(top, "Metal2", min(xsv) - 0.2, yt - 0.13, max(xsv) + 0.2, yt + 0.13)
        if net in ("en", "enb", "nb"):
            label(top, "Metal2", min(xsv), yt, net)
    return top


# --- main -------------------------------------------------------------------------------

DRAW = {"bias": draw_bias, "comp": draw_comp}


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
    cells = [c for c in cells_arg.replace(",", " ").split() if c]
    path_gds = {}
    os.makedirs(out_arg, exist_ok=True)
    for name in cells:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        top = DRAW[name](layout)
        path_gds[name] = os.path.join(out_arg, name + ".gds")
        layout.write(path_gds[name])
        b = top.dbbox()
        print("%s: %s, %.2f x %.2f um" % (name, path_gds[name], b.width(), b.height()))
        if png_arg:
            os.makedirs(png_arg, exist_ok=True)
            write_png(path_gds[name], os.path.join(png_arg, "layout_%s.png" % name), b)


cells_arg = globals().get("cells", "bias,comp")
out_arg = globals().get("out", "build/layout")
png_arg = globals().get("png", "")
main()
