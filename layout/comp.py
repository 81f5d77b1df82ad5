# rutile-wake comp: Rz (16 rsil bars in series) and Cc (cap_cmim 48u x 48u) (ip/comp.sp,
# `comp gate out vss`), drawn from the IHP SG13_dev PCells with straight wires typed here,
# ports labelled on metal in the top cell; the kit's facts are in layout/kit.py.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comp.py \
#       -rd out=build/layout [-rd png=docs]
#
# Coordinates are in um.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))   # layout/kit.py

import kit  # noqa: E402
from kit import label, pcell, rect, tie_row, via_stack  # noqa: E402


def draw(top):
    """Draw the cell into the empty top cell."""
    # Cc: MIM 0..48, its Metal5 bottom plate (MINUS, out) -0.6..48.6, TopMetal1 (PLUS, mid).
    pcell(top, "cmim", 0, 0, w="48u", l="48u")
    # Rz: 16 bars 0.5u x 70u, 1.2 um apart (EXTBlock 0.34 apart: EXT.b 0.31), y 0..70.
    x0, pitch, nbar = 51.0, 1.2, 16
    bars = [x0 + i * pitch for i in range(nbar)]
    for x in bars:
        pcell(top, "rsil", x, 0, w="0.5u", l="70u")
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
    label(top, 1, bars[0] + 0.25, -0.9, "gate")
    # mid: the free end of bar 15 (bottom) down to a stack to TopMetal1, and on TopMetal1 into
    # Cc's top plate. The strip runs 1.78 um below the MIM (MIM.e 0.6; TM1.b 1.64 to the plate
    # beside it) and enters the plate at x 34..42, away from the MIM's corner.
    xm = bars[-1] + 0.25
    rect(top, "Metal1", bars[-1] + 0.02, -2.8, bars[-1] + 0.48, -0.07)
    via_stack(top, xm, -2.6, 0, 5)
    rect(top, "TopMetal1", 34.0, -3.42, xm + 0.82, -1.78)
    rect(top, "TopMetal1", 34.0, -3.42, 42.0, 1.0)
    # out: Cc's bottom plate, labelled on Metal5.
    label(top, 5, 26.0, 10.0, "out")
    # Substrate ties (vss, the bars' substrate terminal) in columns on both sides of the
    # bars, their pSD 0.32 from the bars' EXTBlock (EXT.c 0.31), and a row above the bars.
    xl = bars[0] - 0.18 - 0.32 - 0.03 - 0.78
    xr = bars[-1] + 0.68 + 0.32 + 0.03
    tie_row(top, "ptap1", xl, 0.0, 0.78, 70.0)
    tie_row(top, "ptap1", xr, 0.0, 0.78, 70.0)
    tie_row(top, "ptap1", xl, 71.4, xr + 0.78 - xl, 0.78)
    for x in (xl, xr):
        rect(top, "Metal1", x, 0.0, x + 0.78, 72.18)
    rect(top, "Metal1", xl, 71.4, xr + 0.78, 72.18)
    label(top, 1, xr + 0.39, 35.0, "vss")


ly = kit.new_layout()
top = ly.create_cell("comp")
draw(top)
kit.write(top, globals().get("out", "build/layout"), globals().get("png", ""))
