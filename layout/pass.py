# rutile-wake pass: the hv PMOS pass device and its gate pull-up (ip/pass.sp, `pass vin gate
# out en`), drawn from the IHP SG13_dev PCells with straps typed here, ports labelled on metal in
# the top cell; the kit's facts are in layout/kit.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pass.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um. XMPASS is one pmosHV PCell, 200u/0.45u in 20 fingers of 10 um along y
# (Activ y 0..10), its 21 source/drain strips interleaved: even strips (both ends among them)
# vin, odd strips out. Each strip has a Metal2 strip over it, Via1 all along; vin strips run up
# to the vin strap (Metal3) on the top edge, out strips down to the out strap (Metal3) on the
# bottom edge, each strap over its own strips' ends with Via2 there. A GatPoly strap joins all
# 20 gates under the fingers, a Cont on every finger, and a Metal1 gate bus over it runs out to
# the left edge. XMPU (10u/0.45u) stands left of XMPASS, same orientation: drain (left strip)
# down onto the gate bus, source (right strip) up to the n-well tie row, its gate contact on
# top and en on Metal2 to the left edge. One n-well on vin holds both, tied by an ntap1 row
# (1 um: NBL.a) across the top. The right edge is free (for the boost's replica, fingers along
# y as here); gate and en leave on the left edge.
#
# Current (XMPASS drawn for 5 mA at 85 C). The kit gives one rule set, the SG13G2 process
# specification (Rev. 1.2), section 2.15 "Maximum Current Densities (11 years @105 C)", which
# holds a fortiori at 85 C: JMAXM2 = JMAXM3 = 2 mA/um (w > 0.3 um),
# IMAXM2 0.6 mA (w 0.2..0.3 um), JMAXM1 1 mA/um (w > 0.36 um), IMAXM1 0.36 mA (w 0.16..0.36 um),
# JMAXVIA1 = JMAXVIA2 = 0.4 mA/via, JMAXCNT 0.3 mA/Cont.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import kit  # noqa: E402
from kit import hwire, label, mos, pcell, rect, tie_row, vwire  # noqa: E402

I_MA = 5.0               # strap design current, mA (the 3 mA load with margin)
NG, WF, L = 20, 10.0, 0.45
P = L + 0.38             # finger pitch of the PCell
# Strap widths: each inner strip serves two fingers, 2 x 5 / 20 = 0.5 mA at most; the straps
# carry the whole 5 mA past their last strip.
STRIP_M1 = 0.26          # Metal1 over each strip (the PCell's 0.16 widened for Via1: V1.c1);
                         # it carries only 0.5 um of strip between two Via1: << IMAXM1 0.36 mA
STRIP_M2 = 0.40          # Metal2 strip: JMAXM2 2 mA/um x 0.40 um = 0.8 mA >= 0.5 mA
STRAP_M3 = 3.0           # vin and out straps: JMAXM3 2 mA/um x 3.0 um = 6 mA >= 5 mA (2.5 um)
V1_PITCH = 0.5           # Via1 along each strip: 20 a strip, 20 x 0.4 = 8 mA >= 0.5 mA
V2_PITCH = 0.5           # Via2 under a strap: 6 a strip, 6 x 0.4 = 2.4 mA >= 0.5 mA; 11 vin
                         # strips x 6 = 66 (26 mA), 10 out strips x 6 = 60 (24 mA) >= 5 mA
                         # (13 needed); Cont: the PCell's 29 a strip, 0.5 / 29 = 0.02 mA each
XU = 0.0                 # XMPU Activ left edge
XP = XU + 1.13 + 0.50    # XMPASS Activ left edge: 0.50 um of field between the two Activs
TIE_Y = (11.0, 12.0)     # ntap1 row: nBuLay 0.76 from the PMOS P+ (NBL.f 0.5)
NW_Y = (-0.62, TIE_Y[1] + 0.62)                     # NW.c1 / NW.e1 0.62
GBUS_Y = (-0.80, -0.24)  # Metal1 gate bus over the poly strap (0.24 from the strips: M1.e)
OUT_Y = (-0.90, -0.90 + STRAP_M3)                   # out strap, bottom edge
VIN_Y = (NW_Y[1] - STRAP_M3, NW_Y[1])               # vin strap, top edge


def draw(top):
    """Draw the cell into the empty top cell."""
    x_end = XP + NG * P + 0.30          # XMPASS Activ right end
    x0, x1 = XU - 0.62, x_end + 0.62    # cell edges (n-well)

    # --- XMPASS: PCell, strips, straps
    pcell(top, "pmosHV", XP, 0.0, w="%gu" % (NG * WF), l="%gu" % L, ng=str(NG))
    for i in range(NG + 1):
        xs = XP + 0.15 + i * P
        vin = i % 2 == 0
        # Metal1 widened over the strip; vin strips go on up to the tie row's Metal1
        vwire(top, 1, xs, 0.0, TIE_Y[0] + 0.5 if vin else WF, STRIP_M1)
        y1, y2 = (0.0, VIN_Y[1]) if vin else (OUT_Y[0], WF)
        vwire(top, 2, xs, y1, y2, STRIP_M2)
        n1 = int((WF - 0.5) / V1_PITCH) + 1
        for k in range(n1):
            yv = 0.25 + k * V1_PITCH
            rect(top, "Via1", xs - 0.095, yv - 0.095, xs + 0.095, yv + 0.095)
        lo, hi = VIN_Y if vin else OUT_Y
        yv = lo + 0.25
        while yv + 0.25 <= hi + 1e-9:
            rect(top, "Via2", xs - 0.095, yv - 0.095, xs + 0.095, yv + 0.095)
            yv += V2_PITCH
    hwire(top, 3, x0, x1, sum(VIN_Y) / 2, STRAP_M3)
    hwire(top, 3, x0, x1, sum(OUT_Y) / 2, STRAP_M3)
    label(top, 3, x1 - 1.0, sum(VIN_Y) / 2, "vin")
    label(top, 3, x1 - 1.0, sum(OUT_Y) / 2, "out")

    # gate: GatPoly strap under all 20 fingers (0.18 from the Activ), a Cont on every finger
    # (0.35 from the Activ: Cnt.e 0.14), the Metal1 gate bus over them out to the left edge
    rect(top, "GatPoly", XP + 0.34, -0.68, XP + 0.34 + (NG - 1) * P + L, -0.18)
    for j in range(NG):
        gx = XP + 0.34 + j * P + L / 2
        rect(top, "Cont", gx - 0.08, -0.51, gx + 0.08, -0.35)
    rect(top, "Metal1", x0, GBUS_Y[0], XP + 0.34 + (NG - 1) * P + L, GBUS_Y[1])
    label(top, 1, x0 + 0.3, sum(GBUS_Y) / 2, "gate")

    # --- XMPU: gate contact on top (en), drain strip down to the gate bus, source strip up to
    # the tie row (0.16 wide past the 0.26 pad: 0.205 um, M1.b)
    u = mos(top, "pmosHV", XU, 0.0, 10, L, 1, "top", 0, 0.26)
    xd, xs = u["s"]
    vwire(top, 1, xd, GBUS_Y[1] - 0.01, 0.0, 0.16)
    vwire(top, 1, xs, WF, TIE_Y[0] + 0.5, 0.16)
    gx, gy = u["g"]
    rect(top, "Via1", gx - 0.095, gy - 0.095, gx + 0.095, gy + 0.095)
    rect(top, "Metal2", x0, gy - 0.15, gx + 0.15, gy + 0.15)
    label(top, 2, x0 + 0.3, gy, "en")

    # --- n-well on vin: the tie row across the top, joined by the vin strips' Metal1
    tie_row(top, "ntap1", XU, TIE_Y[0], x_end - XU, TIE_Y[1] - TIE_Y[0])
    rect(top, "Metal1", XU, TIE_Y[0], x_end, TIE_Y[1])
    rect(top, "pSD", XU - 0.18, -0.40, x_end + 0.18, WF + 0.40)     # one pSD over both PMOS
    rect(top, "NWell", x0, NW_Y[0], x1, NW_Y[1])
    rect(top, "ThickGateOx", x0, NW_Y[0], x1, NW_Y[1])


ly = kit.new_layout()
top = ly.create_cell("pass")
draw(top)
kit.write(top, globals().get("out", "build/layout"), globals().get("png", ""))
