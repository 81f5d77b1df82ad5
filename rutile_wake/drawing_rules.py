"""Two of the kit's drawing rules, measured on the project's own layouts (IHP SG13G2 layers).

    python -m rutile_wake.drawing_rules LAYOUT.gds [LAYOUT.gds ...]

Each file's single top cell is read flat. For each layout, named by its top cell, it prints
'note: ...' lines, then these figures as 'name = number':

    CELL_nplus_um2        the N+ area outside an N-well that LU.b applies to, in um^2
    CELL_tie_um           LU.b: the greatest distance from any part of that N+ area to the
                          nearest substrate tie, in um (rule: at most 20); not printed where
                          the layout has no such N+ area (a resistor and capacitor cell), so a
                          row on it fails there as unmeasured
    CELL_space_cases      wide-metal cases: places where a line wider than a rule's width faces
                          metal of its own layer over a parallel run above the rule's, closer
                          than the rule's space plus 1 um (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
    CELL_space_margin_um  the least (space found - space required) over those cases, in um
                          (rule: at least 0); printed only when CELL_space_cases > 0

Exits 1 with the reason on stderr, and prints no figure, on a missing or unreadable file, a file
without exactly one top cell, N+ with no substrate tie, or any internal error; 2 on a wrong
command line.

Layers and derivations follow the kit's KLayout DRC deck (its common derivations, and sections
5.16, 5.17, 5.25 and 7.2). The deck's own LU.b keeps only N+ areas that do not touch the tie grown
by 20 um, and its two-layer wide-space check misses two wide lines side by side (each line's wide
copy shields it); here LU.b is measured on every part of the N+ area, and spaces are taken with
KLayout's single-layer space check (space or notch) and kept where one side is a wide line's.
"""

import math
import os
import re
import sys

import klayout.db as db

from rutile_wake import MeasurementError

LAYERS = {  # name: (GDS layer, datatype), as the kit's deck reads them
    "Activ": (1, 0), "Cont": (6, 0), "nSD_block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell_block": (46, 21), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
METALN = ("Metal2", "Metal3", "Metal4", "Metal5")
WIDE_RULES = (  # rule, layers, line wider than (um), parallel run above (um), space (um)
    ("M1.e", ("Metal1",), 0.30, 1.0, 0.22),
    ("M1.f", ("Metal1",), 10.0, 10.0, 0.60),
    ("Mn.e", METALN, 0.39, 1.0, 0.24),
    ("Mn.f", METALN, 10.0, 10.0, 0.60),
    ("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),  # the kit leaves inductors (IND) out
)
LU_B_UM = 20.0
SEARCH_UM = 1.0        # a case is a space below the rule's plus this
CIRCLE_POINTS = 256    # the tie is grown by an inscribed polygon: 1.5 nm short at 20 um
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def read_flat(path):
    """(top cell name, dbu, region(layer name)) of the file's single top cell, read flat."""
    if not os.path.isfile(path):
        raise MeasurementError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise MeasurementError(f"not a readable layout ({str(err).strip()})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(c.name for c in tops) or "none"
        raise MeasurementError(f"{len(tops)} top cells ({names}), one expected")
    top = tops[0]
    if not NAME.match(top.name):
        raise MeasurementError(f"top cell {top.name!r} cannot name a figure")

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    return top.name, layout.dbu, region


def grown(region, d):
    """region grown by d (dbu) in every direction: itself and its outline swept by a disc
    (the Minkowski sum with the disc, taken edge by edge: 100 times faster than the region's)."""
    if d <= 0:
        return region
    step = 2 * math.pi / CIRCLE_POINTS
    disc = db.Polygon([db.Point(round(d * math.cos(k * step)), round(d * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])
    return db.Region([disc.minkowski_sum(e, False) for e in region.edges().each()]) + region


def tie_distance(region):
    """(N+ area outside an N-well, greatest distance in dbu from it to a substrate tie, that N+
    point); the last two are None where there is no such N+ area."""
    wells = region("NWell") + region("PWell_block")         # outside these: the deck's pwell
    activ = region("Activ")
    nplus = activ - region("pSD") - region("nSD_block") - wells   # ThickGateOx changes nothing
    ties = ((activ & region("pSD")) - wells).interacting(region("Cont"))   # contacted P+ ties
    if nplus.is_empty():
        return 0, None, None
    if ties.is_empty():
        raise MeasurementError("N+ area but no contacted substrate tie: LU.b cannot be measured")
    box = nplus.bbox() + ties.bbox()
    lo, hi = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    if not (nplus - grown(ties, hi)).is_empty():
        raise MeasurementError("internal: N+ left uncovered by the tie grown over the whole layout")
    while hi - lo > 1:                      # lo: some N+ lies farther; hi: all N+ lies within
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if (nplus - grown(ties, mid)).is_empty() else (mid, hi)
    farthest = next((nplus - grown(ties, lo)).each())     # one of the farthest places
    return nplus.area(), hi, farthest.bbox().center()


def run_length(a, b):
    """Length over which edge b runs beside edge a: b projected onto a, within a's ends."""
    length = a.length()
    t = sorted(((p.x - a.p1.x) * a.dx() + (p.y - a.p1.y) * a.dy()) / length for p in (b.p1, b.p2))
    return min(t[1], length) - max(t[0], 0.0)


def wide_spaces(metal, exclude, width, run, reach):
    """Spaces where a line wider than width faces metal of its layer over a run above run,
    closer than reach (all in dbu)."""
    half = width // 2
    wide = (metal - exclude).sized(-half).sized(half)   # the parts wider than width, as the kit
    sides = wide.edges() & metal.edges()                # their outline where it is the metal's own
    found = []
    pairs = metal.space_check(reach, metrics=db.Metrics.Projection, min_projection=run + 1)
    for pair in pairs.each():
        for a, b in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(run_length(w, b) > run for w in (db.Edges([a]) & sides).each()):
                found.append(pair.distance())
                break
    return found


def measure(path):
    """(name, lines) for one layout: its notes and figures as text."""
    name, dbu, region = read_flat(path)

    def um(value):
        return round(value / dbu)

    area, tie, far = tie_distance(region)
    if tie is None:
        lines = [f"note: {name}: no N+ area outside an N-well, so LU.b has nothing to measure"]
    else:
        lines = [f"note: {name}: farthest N+ from a substrate tie near ({far.x * dbu:.2f}, "
                 f"{far.y * dbu:.2f}) um; LU.b allows {LU_B_UM:g} um"]
    cases, margins = 0, []
    for rule, layers, width, run, space in WIDE_RULES:
        exclude = region("IND") if rule == "TM2.bR" else db.Region()
        for layer in layers:
            found = wide_spaces(region(layer), exclude, um(width), um(run),
                                um(space + SEARCH_UM))
            if found:
                cases += len(found)
                margins.append(min(found) - um(space))
                lines.append(f"note: {name}: {rule} on {layer} (wider than {width:g} um, run above "
                             f"{run:g} um, space {space:g} um): {len(found)} cases, least space "
                             f"{min(found) * dbu:.3f} um")
    rules = ", ".join(r[0] for r in WIDE_RULES)
    lines.append(f"note: {name}: {cases} wide-metal cases ({rules}) within {SEARCH_UM:g} um "
                 "of the space required")
    lines.append(f"{name}_nplus_um2 = {area * dbu * dbu:.3f}")
    if tie is not None:
        lines.append(f"{name}_tie_um = {tie * dbu:.3f}")
    lines.append(f"{name}_space_cases = {cases}")
    if margins:
        lines.append(f"{name}_space_margin_um = {min(margins) * dbu:.3f}")
    return name, lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or any(a.startswith("-") for a in argv):
        print("usage: python -m rutile_wake.drawing_rules LAYOUT.gds [LAYOUT.gds ...]",
              file=sys.stderr)
        return 2
    out, names = [], set()
    path = None
    try:
        for path in argv:
            name, lines = measure(path)
            if name in names:
                raise MeasurementError(f"top cell {name} is named by an earlier file too")
            names.add(name)
            out += lines
    except MeasurementError as err:
        print(f"rutile_wake.drawing_rules: {path}: {err}", file=sys.stderr)
        return 1
    except Exception as err:  # a check that did not run is a failure, never a pass
        print(f"rutile_wake.drawing_rules: internal error on {path}: {err!r}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
