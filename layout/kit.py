# The kit's facts shared by the drawn cells (layout/*.py: the leaves and the macro): IHP
# SG13G2 layers, the SG13_dev PCell call, a tie row, the via pads (and the macro's square-pad
# stack), the gate contact that the MOS PCells leave out, a channel of Metal2 tracks, the port
# label, the reading of a drawn cell's GDS with its port labels, and the writing of each cell's
# GDS and picture.
# Coordinates are in um. A cell script imports this module and ends with kit.write(...).
import os

import pya

LIB = "SG13_dev"
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
    "Metal1.text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4.text": (50, 25),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.text": (67, 25),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
VIA = {1: "Via1", 2: "Via2"}          # via n joins Metal n and Metal n+1
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def new_layout():
    """A new layout on the sg13g2 technology, 1 nm grid (keep it while its cells are used)."""
    ly = pya.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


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
    """Via stack at (x, y) from Metal lo to Metal hi (at most 3): 0.19 um cuts, 0.29 um end
    pads, 0.40 um pads in between (Mn.d, 0.144 um^2)."""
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


PAD = 0.38               # square via pad: 0.1444 um^2 (Mn.d 0.144), 0.095 around a 0.19 cut


def pad_stack(cell, p, lo, hi, bare=()):
    """Vias at the point p from Metal lo up to Metal hi, a square PAD on each metal but those
    in bare (a track that already encloses the cut)."""
    x, y = p
    for m in range(lo, hi + 1):
        if m not in bare:
            rect(cell, "Metal%d" % m, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for m in range(lo, hi):
        rect(cell, "Via%d" % m, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def read_leaf(ly, folder, name):
    """Read a drawn cell's GDS from folder into ly (its PCell sub-cells kept apart from other
    cells' by renaming), note its port labels {net: (metal, x, y)} on the Metal1..Metal5 text
    layers and remove them from the cell. Returns (cell, pins)."""
    opt = pya.LoadLayoutOptions()
    opt.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    ly.read(os.path.join(folder, name + ".gds"), opt)
    cell = ly.cell(name)
    pins = {}
    for m in range(1, 6):
        li = ly.find_layer(*LAYERS["Metal%d.text" % m])
        if li is None:
            continue
        for s in cell.shapes(li).each():
            p = s.dtext.trans.disp
            pins[s.dtext.string] = (m, p.x, p.y)
        cell.shapes(li).clear()
    return cell, pins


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


def mos(top, kind, x, y, w, l, ng=1, strap="top", cut=0, pad=0.3):
    """An nmosHV or pmosHV PCell with Activ from (x, y) and a GatPoly strap over its gate ends
    on one side (top or bottom), one Cont on it above gate `cut` and a Metal1 pad of pad x 0.4
    um (0.3: 0.12 um^2, M1.d; 0.26 keeps 0.18 um (M1.b) to a strip extended past it at
    l = 0.4 um). Returns the x of each source/drain strip, the gate contact's centre, the
    Activ's y and its right end."""
    pcell(top, kind, x, y, w="%gu" % w, l="%gu" % l, ng=str(ng))
    wf, p = w / ng, l + 0.38                          # finger width, finger pitch of the PCell
    strips = [x + 0.15 + i * p for i in range(ng + 1)]
    gx = x + 0.34 + cut * p + l / 2
    if strap == "top":
        y1, y2, gy = y + wf + 0.18, y + wf + 0.68, y + wf + 0.43
    else:
        y1, y2, gy = y - 0.68, y - 0.18, y - 0.43
    rect(top, "GatPoly", x + 0.34, y1, x + 0.34 + (ng - 1) * p + l, y2)
    rect(top, "Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)   # 0.35 from Activ (Cnt.e 0.14)
    rect(top, "Metal1", gx - pad / 2, gy - 0.2, gx + pad / 2, gy + 0.2)
    return {"s": strips, "g": (gx, gy), "y0": y, "y1": y + wf, "x1": x + ng * p + 0.30}


class Channel:
    """A channel of Metal2 tracks along x, one a net, `pitch` apart from y0 up. Device terminals
    reach their net's track by a 0.16 um Metal1 line and a Via1 (tap), or by Metal3 and a Via2
    (m3_to_track); `xs` keeps where each track is reached, so that the cell draws each track
    across its taps at the end."""

    def __init__(self, top, nets, y0, pitch=0.5):
        self.top, self.nets, self.y0, self.pitch = top, list(nets), y0, pitch
        self.xs = {n: [] for n in self.nets}

    def y(self, net):
        return self.y0 + self.pitch * self.nets.index(net)

    def line(self, x, y1, y2):
        vwire(self.top, 1, x, min(y1, y2), max(y1, y2), 0.16)

    def tap(self, x, net):
        yt = self.y(net)
        rect(self.top, "Metal1", x - 0.105, yt - 0.145, x + 0.105, yt + 0.145)
        rect(self.top, "Via1", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
        self.xs[net].append(x)

    def m3_to_track(self, x, y, net):
        yt = self.y(net)
        rect(self.top, "Metal3", x - 0.10, min(y, yt - 0.145), x + 0.10, max(y, yt + 0.145))
        rect(self.top, "Via2", x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
        self.xs[net].append(x)

    def pmos_strip(self, x, net, y0, w, vin_y):
        """A PMOS unit's source or drain strip at x (Activ y0 .. y0 + w): on vin, Metal1 up to
        the n-well tie row at vin_y; else Via1 and Via2 at its middle, Metal3 down to the track."""
        if net == "vin":
            self.line(x, y0 + w, vin_y)
            return
        yc = y0 + w / 2
        via_stack(self.top, x, yc, 0, 2)
        rect(self.top, "Metal1", x - 0.105, yc - 0.225, x + 0.105, yc + 0.225)
        self.m3_to_track(x, yc, net)


# --- output --------------------------------------------------------------------------------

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


def write(top, out="build/layout", png=""):
    """Write the cell as OUT/NAME.gds and, if png names a folder, PNG/layout_NAME.png."""
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, top.name + ".gds")
    top.layout().write(path)
    box = top.dbbox()
    print("%s: %s, %.2f x %.2f um" % (top.name, path, box.width(), box.height()))
    if png:
        os.makedirs(png, exist_ok=True)
        write_png(path, os.path.join(png, "layout_%s.png" % top.name), box)
