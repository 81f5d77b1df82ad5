# rutile-wake ldo: the regulator as one macro (ip/ldo.sp, `ldo vin vss vdig vref fb out en_bias
# en_amp boost vin_ok`): the drawn leaves read from their GDS, placed in the floorplan typed here
# and joined by straight typed wires; every port a pin on metal at the macro's edge; the kit's
# facts are in layout/kit.py. Writes build/layout/ldo.gds and its LEF abstract ldo.lef.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ldo.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um, origin at the macro's lower left corner. Each leaf is placed by the
# lower left corner of its bounding box. Floorplan, bottom to top:
#   linefwd at the left, from the bottom up; the pass device right of it, with the boost,
#     mirrored, against its right edge (MG's replica fingers level with the pass device's);
#   ea over the pass device, comp (mirrored: Rz's column faces ea) right of ea;
#   bias over linefwd, the three shifters at the top left (ls_amp, ls_boost, ls_bias), the
#     guard at the top right, its pins facing the shifters across a channel.
# The gate node: the pass device's Metal1 gate bus is its spine; linefwd joins its left end on
# Metal2, the boost its right end on Metal2; one Metal4 riser there takes it to ea's gate trunk
# and to comp's Rz end. nb: one Metal5 trunk over ea from bias down to the boost's level, with
# a Metal4 branch to each leaf. Wires: Metal4 mostly along x, Metal3 and Metal5 along y; each
# leaf is crossed only on metals it does not use there.
#
# Current (5 mA design, as layout/pass.py, the SG13G2 process specification section 2.15):
# JMAXM3 2 mA/um, so the vin strap (Metal3, 3 um) carries 6 mA and the out strap (Metal3, 4 um)
# 8 mA, each straight from the pass device's own strap to its pin. The other leaves draw uA
# from vin through 0.3 um wires (IMAXM4/M5 0.6 mA).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import pya  # noqa: E402

import kit  # noqa: E402
from kit import rect, tie_row  # noqa: E402

SRC = globals().get("src", "build/layout")     # the leaves' GDS, built by their scripts
RING = 2.0               # vss ring: Metal1 band over a ptap1 row at the edge
GAP = 4.0                # ring to leaf and leaf to leaf (TGO.e, NBL.c 3.2 between wells)
W_WIRE = 0.3             # signal wires, Metal2..Metal5

ly = kit.new_layout()
top = ly.create_cell("ldo")


LEAVES = {n: kit.read_leaf(ly, SRC, n) for n in
          ("ls", "guard", "bias", "ea", "linefwd", "comp", "pass", "boost")}


class Leaf:
    """One placed leaf: its bounding box's lower left corner at (x, y), optionally mirrored
    about the y axis."""

    def __init__(self, name, x, y, mirror=False):
        self.cell, self.pins = LEAVES[name]
        b = self.cell.dbbox()
        if mirror:
            self.t = pya.DTrans(pya.DTrans.M90, pya.DVector(x + b.right, y - b.bottom))
        else:
            self.t = pya.DTrans(pya.DVector(x - b.left, y - b.bottom))
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.t))
        self.box = self.t * b

    def at(self, x, y):
        """A point given in the leaf's own coordinates."""
        p = self.t * pya.DPoint(x, y)
        return p.x, p.y

    def pin(self, net):
        return self.at(*self.pins[net][1:])


# --- floorplan --------------------------------------------------------------------------
x0 = RING + GAP
BOOST_YP = 12.2          # the boost's PMOS Activ above its origin (layout/boost.py: YP)
lff = Leaf("linefwd", x0, x0)
_b, _p = LEAVES["boost"][0].dbbox(), LEAVES["pass"][0].dbbox()
# the pass device's Activ (its y = 0) level with the boost's PMOS row: MG's replica fingers
# beside the pass device's fingers
pas = Leaf("pass", lff.box.right + 9.1, x0 - _b.bottom + BOOST_YP + _p.bottom)
bst = Leaf("boost", pas.box.right, x0, mirror=True)      # TGO abuts; wells 0.98 um apart
ea = Leaf("ea", lff.box.right + 8.0, max(pas.box.top, bst.box.top) + GAP)
cmp = Leaf("comp", ea.box.right + GAP, ea.box.bottom, mirror=True)
W = cmp.box.right + GAP + RING
grd = Leaf("guard", W - RING - GAP - LEAVES["guard"][0].dbbox().width(), cmp.box.top + GAP)
H = grd.box.top + GAP + RING
_l = LEAVES["ls"][0].dbbox()
ls_amp, ls_bst, ls_bia = [Leaf("ls", x0 + i * (_l.width() + GAP), grd.box.top - _l.height())
                          for i in range(3)]
bia = Leaf("bias", x0, ls_amp.box.bottom - 5.0 - LEAVES["bias"][0].dbbox().height())
# channels: beside linefwd (its left edge pins), between linefwd and ea, above ea and
# linefwd (under bias and guard), between ea and comp, between bias and guard
X_EB = ea.box.left - 0.4                  # eb's Metal3 riser
X_FB, X_REF = ea.box.left - 3.4, ea.box.left - 4.9
Y_MID = max(lff.box.top, ea.box.top)      # the free band's floor
X_G = grd.box.left                        # the guard's left edge


# --- drawing helpers ------------------------------------------------------------------
def wire(m, *pts, w=W_WIRE):
    """Straight Metal m segments through the points (each along x or y)."""
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        rect(top, "Metal%d" % m, min(xa, xb) - w / 2, min(ya, yb) - w / 2,
             max(xa, xb) + w / 2, max(ya, yb) + w / 2)


def track(m, p, x_end, w=0.26):
    """A leaf's edge track (Metal m, width w) continued along x from its label to x_end, with
    0.2 um beyond a via there (Vn.c1)."""
    x, y = p
    x2 = x_end - 0.2 if x_end < x else x_end + 0.2
    rect(top, "Metal%d" % m, min(x, x2), y - w / 2, max(x, x2), y + w / 2)


PINS = []                # (net, metal, box), each at the macro's edge


def pin(net, m, x1, y1, x2, y2):
    rect(top, "Metal%d" % m, x1, y1, x2, y2)
    PINS.append((net, m, pya.DBox(x1, y1, x2, y2)))
    kit.label(top, m, (x1 + x2) / 2, (y1 + y2) / 2, net)


# --- vss: the ring, its substrate ties, and every leaf's vss joined to it ---------------
for b in ((0, 0, W, RING), (0, H - RING, W, H), (0, 0, RING, H), (W - RING, 0, W, H)):
    pin("vss", 1, *b)                              # the ring is the vss pin, on every edge
tie_row(top, "ptap1", 0.5, 0.5, W - 1.0, 1.0)
tie_row(top, "ptap1", 0.5, H - 1.5, W - 1.0, 1.0)
tie_row(top, "ptap1", 0.5, 2.5, 1.0, H - 5.0)
tie_row(top, "ptap1", W - 1.5, 2.5, 1.0, H - 5.0)
for leaf, xs in ((lff, (2.0, 20.0, 40.0)), (bst, (5.0, 20.0, 40.0))):
    for x in xs:                                   # bottom rails straight down to the ring
        px, py = leaf.at(x, -1.6)
        rect(top, "Metal1", px - 0.5, RING - 0.1, px + 0.5, py + 0.3)
px, py = bia.at(-0.6, -1.21)                       # bias rail to the left side
rect(top, "Metal1", RING - 0.1, py - 0.39, px + 0.3, py + 0.39)
for a, b in ((ls_amp, ls_bst), (ls_bst, ls_bia)):  # the shifters' rails in a row, to the left
    (xa, ya), (xb, _) = a.at(8.3, -1.6), b.at(-6.9, -0.82)
    rect(top, "Metal1", xa, ya, xb, ya + 0.78)
px, py = ls_amp.at(-6.9, -1.21)
rect(top, "Metal1", RING - 0.1, py - 0.39, px, py + 0.39)
px, py = grd.at(100.7, -1.21)                      # guard rail to the right side
rect(top, "Metal1", px, py - 0.39, W - RING + 0.1, py + 0.39)
for x in (52.0, 60.0, 68.0):                       # comp's tie row up to the guard's rail
    (px, py), (_, gy) = cmp.at(x, 72.0), grd.at(0, -1.4)
    rect(top, "Metal1", px - 0.5, py, px + 0.5, gy)
p = ea.at(2.0, 1.0)                                # ea: Metal5 down to the ring
kit.pad_stack(top, p, 1, 5)
wire(5, p, (p[0], 1.0))
kit.pad_stack(top, (p[0], 1.0), 1, 5)

# --- vin: the pass device's strap out to the right edge, a Metal5 trunk to the rest -------
_, v1 = pas.at(0, 9.62)
_, v2 = pas.at(0, 12.62)
vy = (v1 + v2) / 2
lv = lff.pin("vin")                                # linefwd's tie row stub, under the strap
rect(top, "Metal3", lv[0] - 0.5, v1, W - RING, v2)
kit.pad_stack(top, lv, 1, 3, bare=(3,))
for x in (22.0, 30.0, 38.0):                       # the boost's tie row, under the strap
    kit.pad_stack(top, bst.at(x, 24.45), 1, 3, bare=(3,))
pin("vin", 3, W - RING, v1, W, v2)
xv = ea.at(30.0, 0)[0]
yt = ls_amp.at(0, 11.9)[1]                         # the shifters' and guard's top tie rows
kit.pad_stack(top, (xv, vy), 3, 5, bare=(3,))
wire(5, (xv, vy), (xv, yt))
kit.pad_stack(top, ea.at(30.0, 55.5), 1, 5)
kit.pad_stack(top, (xv, yt), 1, 5)                              # guard's top tie row
wire(5, (xv, yt), ls_amp.at(-2.0, 11.9))
for s in (ls_amp, ls_bst, ls_bia):
    kit.pad_stack(top, s.at(-2.0, 11.9), 1, 5)
bv = bia.at(43.0, 11.8)
wire(5, (xv, bv[1]), bv)
kit.pad_stack(top, bv, 1, 5)

# --- gate: linefwd -> bus (left end), boost -> bus (right end), riser to ea and comp ------
gl = pas.at(-0.62, -0.52)                          # the pass device's gate bus, left end
gr = pas.at(18.19, -0.52)                          # and right end
g_lff = lff.pin("gate")
xg1 = gl[0] - 1.5
track(2, g_lff, xg1, 0.3)
wire(2, (xg1, g_lff[1]), (xg1, gl[1]))
kit.pad_stack(top, (xg1, gl[1]), 1, 2)
rect(top, "Metal1", xg1, gl[1] - 0.28, gl[0] + 0.1, gl[1] + 0.28)
xg2 = pas.box.right + 0.65
rect(top, "Metal1", gr[0] - 0.1, gr[1] - 0.28, xg2 + 0.19, gr[1] + 0.28)
kit.pad_stack(top, (xg2, gr[1]), 1, 4)
g_bst = bst.pin("gate")
wire(2, (xg2, gr[1]), (xg2, g_bst[1]), g_bst)
g_ea = ea.pin("gate")
ye = ea.at(0, 19.25)[1]                            # ea's gate trunk, near its lower end
wire(4, (xg2, gr[1]), (xg2, ye), (g_ea[0], ye))
kit.pad_stack(top, (g_ea[0], ye), 3, 4, bare=(3,))
g_cmp = cmp.pin("gate")
kit.pad_stack(top, g_cmp, 1, 4, bare=(1,))
wire(4, g_cmp, (xg2, g_cmp[1]))

# --- out: the pass device's strap down to the bottom edge; comp's plate on Metal5 --------
ox1, oy = pas.at(7.4, -0.9)
ox2, _ = pas.at(11.4, 0)
rect(top, "Metal3", ox1, RING, ox2, oy + 1.0)
pin("out", 3, ox1, 0, ox2, RING)
co = cmp.at(26.0, -0.6)                            # the plate's lower edge, clear of TopMetal1
po = pas.at(14.0, 0.6)                             # on the pass device's out strap
wire(5, (co[0], co[1] + 1.0), (co[0], po[1]), po, w=1.0)
kit.pad_stack(top, po, 3, 5, bare=(3,))

# --- fb and vref: ea's left edge down the gap beside linefwd to the bottom edge ----------
for net, x in (("fb", X_FB), ("ref", X_REF)):
    p = ea.pin(net)
    track(2, p, x, 0.3)
    kit.pad_stack(top, (x, p[1]), 2, 5, bare=(2,))
    wire(5, (x, p[1]), (x, RING))
    pin("vref" if net == "ref" else "fb", 5, x - 0.25, 0, x + 0.25, RING)
lr = lff.pin("ref")
xlr = lff.box.left - 0.5
track(2, lr, xlr)
kit.pad_stack(top, (xlr, lr[1]), 2, 4, bare=(2,))
wire(4, (xlr, lr[1]), (X_REF, lr[1]))
kit.pad_stack(top, (X_REF, lr[1]), 4, 5)

# --- nb: Metal5 trunk from bias down over ea; Metal4 branches. linefwd's nb track and the
# boost's nb band (Metal1 over its mirror's gate pads, layout/boost.py) are tapped at their
# ends nearest the trunk, not at the leaves' far edges --------------------------------------
n_ea = ea.pin("nb")
xn = n_ea[0]
n_bia = bia.at(44.6, 7.0)
n_lff = lff.at(24.8, 7.7)
n_bst = bst.at(31.5, 2.85)
wire(5, (xn, n_bia[1]), (xn, n_bst[1]))
kit.pad_stack(top, n_ea, 1, 5)
kit.pad_stack(top, n_bia, 2, 4, bare=(2,))
wire(4, n_bia, (xn, n_bia[1]))
kit.pad_stack(top, (xn, n_bia[1]), 4, 5)
kit.pad_stack(top, n_lff, 2, 4, bare=(2,))
wire(4, n_lff, (xn, n_lff[1]))
kit.pad_stack(top, (xn, n_lff[1]), 4, 5)
kit.pad_stack(top, n_bst, 1, 4)
wire(4, (xn, n_bst[1]), n_bst)
kit.pad_stack(top, (xn, n_bst[1]), 4, 5)

# --- the guard's edge tracks (Metal3) out into the channel, one via column each ----------
gx = {"vin_ok": X_G - 0.8, "vdig": X_G - 2.8, "hold": X_G - 4.8, "nb": xn, "en": X_EB}
for net, x in gx.items():
    track(3, grd.pin(net), x)
    if net != "en":
        kit.pad_stack(top, (x, grd.pin(net)[1]), 3, 5 if net == "nb" else 4, bare=(3,))
for net in ("vin_ok", "vdig"):                     # straight up to their pins
    x, y = gx[net], grd.pin(net)[1]
    wire(4, (x, y), (x, H - RING))
    pin(net, 4, x - 0.15, H - RING, x + 0.15, H)

# --- eb: ls_bias.y -> bias.en -> Metal3 riser (guard.en joins it) -> pass.en, linefwd.en ----
e_b = bia.at(51.2, 4.0)
e_ls = (e_b[0], ls_bia.pin("y")[1])
kit.pad_stack(top, e_ls, 2, 3, bare=(2,))
wire(3, e_ls, e_b)
kit.pad_stack(top, e_b, 2, 4, bare=(2,))
wire(4, e_b, (X_EB, e_b[1]))
kit.pad_stack(top, (X_EB, e_b[1]), 3, 4)
ye3 = v2 + 2.3                                      # over the vin strap
wire(3, (X_EB, e_b[1]), (X_EB, ye3))
kit.pad_stack(top, (X_EB, ye3), 3, 4)
ye4 = v1 - 2.0                                      # under it
wire(4, (X_EB, ye3), (X_EB, ye4))
kit.pad_stack(top, (X_EB, ye4), 2, 4)
p_en = pas.pin("en")
wire(2, (X_EB, ye4), (X_EB, p_en[1]), p_en)
# linefwd.en: its left edge, a Metal3 riser beside it, Metal4 east in the band over linefwd
# and ea to the riser above
x_le, y_le = lff.box.left - 1.5, Y_MID + 6.5
r = lff.pin("en")
track(2, r, x_le)
kit.pad_stack(top, (x_le, r[1]), 2, 3, bare=(2,))
wire(3, (x_le, r[1]), (x_le, y_le))
kit.pad_stack(top, (x_le, y_le), 3, 4)
wire(4, (x_le, y_le), (X_EB, y_le))
kit.pad_stack(top, (X_EB, y_le), 3, 4)

# --- ebb: ls_bias.yb straight down to bias.enb; on to linefwd.enb: Metal4 west across the
# bias at its y 1.5 (clear of its Metal4 via stacks at y -0.85 and 3.64), then the Metal3
# riser beside linefwd's left edge ------------------------------------------------------------
b_b = bia.at(46.5, 3.5)
b_ls = (b_b[0], ls_bia.pin("yb")[1])
kit.pad_stack(top, b_ls, 2, 3, bare=(2,))
wire(3, b_ls, b_b)
kit.pad_stack(top, b_b, 2, 3, bare=(2,))
b_lo = bia.at(46.5, 1.5)
wire(3, b_b, b_lo)
kit.pad_stack(top, b_lo, 3, 4)
x_lb = lff.box.left - 2.5                           # linefwd's enb riser
wire(4, b_lo, (x_lb, b_lo[1]))
kit.pad_stack(top, (x_lb, b_lo[1]), 3, 4)
r = lff.pin("enb")
track(2, r, x_lb)
kit.pad_stack(top, (x_lb, r[1]), 2, 3, bare=(2,))
wire(3, (x_lb, r[1]), (x_lb, b_lo[1]))

# --- hold: guard -> Metal4 under the shifters -> each shifter's hold track -----------------
yh = (bia.box.top + ls_amp.box.bottom) / 2
hy = grd.pin("hold")[1]
wire(4, (gx["hold"], hy), (gx["hold"], yh), (ls_amp.at(-5.5, 0)[0], yh))
for s in (ls_amp, ls_bst, ls_bia):
    p = s.at(-5.5, 5.2)
    kit.pad_stack(top, (p[0], yh), 3, 4)
    wire(3, (p[0], yh), p)
    kit.pad_stack(top, p, 2, 3, bare=(2,))

# --- vdig: each shifter's vdig tie row and the guard, on Metal4 ---------------------------
yd = ls_amp.at(0, 10.4)[1]
for s in (ls_amp, ls_bst, ls_bia):
    p = s.at(7.44, 11.9)
    kit.pad_stack(top, p, 1, 4)
    wire(4, p, (p[0], yd))
wire(4, (ls_amp.at(7.44, 0)[0], yd), (gx["vdig"], yd))

# --- en_amp, boost, en_bias: each shifter's input track up to the top edge -----------------
for s, net in ((ls_amp, "en_amp"), (ls_bst, "boost"), (ls_bia, "en_bias")):
    p = s.at(6.5, 6.7)
    kit.pad_stack(top, p, 2, 3, bare=(2,))
    wire(3, p, (p[0], H - RING))
    pin(net, 3, p[0] - 0.15, H - RING, p[0] + 0.15, H)

# --- ea_en, ea_enb: ls_amp -> Metal5 down over bias -> Metal4 to ea ------------------------
for net, lsn, y in (("en", "y", Y_MID + 9.5), ("enb", "yb", Y_MID + 8.5)):
    p = ls_amp.at(3.5 if lsn == "y" else -3.5, ls_amp.pins[lsn][2])
    kit.pad_stack(top, p, 2, 5, bare=(2,))
    wire(5, p, (p[0], y))
    kit.pad_stack(top, (p[0], y), 4, 5)
    q = ea.pin(net)
    if net == "en":                                 # ea's en trunk (Metal3)
        q = ea.at(20.5, 52.25)
        kit.pad_stack(top, q, 3, 4, bare=(3,))
    else:                                           # ea's enb pad (Metal1)
        kit.pad_stack(top, q, 1, 4, bare=(1,))
    wire(4, (p[0], y), (q[0], y), q)

# --- bo, boostb: ls_boost -> Metal5 down over bias -> Metal4 -> Metal3 in the ea-comp gap ->
# Metal4 to the boost's far edge ------------------------------------------------------------
X_C = ea.box.right                       # the ea-comp gap
for lsn, pn, y, xc, yl, dx, m in (("y", "boost", Y_MID + 14.5, X_C + 2.25, v2 + 3.3, 3.5, 1),
                                  ("yb", "boostb", Y_MID + 13.5, X_C + 1.25, v2 + 2.3, 2.5, 2)):
    p = ls_bst.at(3.5 if lsn == "y" else -3.5, ls_bst.pins[lsn][2])
    kit.pad_stack(top, p, 2, 5, bare=(2,))
    wire(5, p, (p[0], y))
    kit.pad_stack(top, (p[0], y), 4, 5)
    wire(4, (p[0], y), (xc, y))
    kit.pad_stack(top, (xc, y), 3, 4)
    wire(3, (xc, y), (xc, yl))
    kit.pad_stack(top, (xc, yl), 3, 4)
    q = bst.pin(pn)                                 # boost: Metal1, boostb: Metal2
    xr = q[0] + dx
    wire(4, (xc, yl), (xr, yl), (xr, q[1]))
    kit.pad_stack(top, (xr, q[1]), m, 4)
    wire(m, q, (xr, q[1]))


# --- the LEF abstract: size, each pin on its metal, the rest of every metal obstructed ----
USE = {"vin": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "vdig": ("INOUT", "POWER"),
       "out": ("OUTPUT", "POWER"), "vref": ("INPUT", "ANALOG"), "fb": ("INPUT", "ANALOG"),
       "vin_ok": ("OUTPUT", "SIGNAL")}
LEF_METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5",
             6: "TopMetal1"}


def write_lef(path):
    dbu = ly.dbu
    with open(path, "w") as f:
        f.write("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
        f.write("MACRO ldo\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN ldo 0 0 ;\n")
        f.write("  SIZE %.3f BY %.3f ;\n" % (W, H))
        for net in dict.fromkeys(n for n, _, _ in PINS):
            d, u = USE.get(net, ("INPUT", "SIGNAL"))
            f.write("  PIN %s\n    DIRECTION %s ;\n    USE %s ;\n    PORT\n" % (net, d, u))
            for n, m, b in PINS:
                if n == net:
                    f.write("      LAYER %s ;\n        RECT %.3f %.3f %.3f %.3f ;\n"
                            % (LEF_METAL[m], b.left, b.bottom, b.right, b.top))
            f.write("    END\n  END %s\n" % net)
        f.write("  OBS\n")
        for m, name in LEF_METAL.items():
            rest = pya.Region(pya.DBox(0, 0, W, H).to_itype(dbu))
            rest -= pya.Region([b.to_itype(dbu) for n, mm, b in PINS if mm == m])
            f.write("    LAYER %s ;\n" % name)
            for poly in rest.each_merged():
                for t in poly.decompose_trapezoids():
                    b = t.bbox().to_dtype(dbu)
                    f.write("      RECT %.3f %.3f %.3f %.3f ;\n"
                            % (b.left, b.bottom, b.right, b.top))
        f.write("  END\nEND ldo\n\nEND LIBRARY\n")


out = globals().get("out", "build/layout")
kit.write(top, out, globals().get("png", ""))
write_lef(os.path.join(out, "ldo.lef"))
