"""LU.b and wide-metal spacing on small drawn cases with a known answer, through the command."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
     "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "TopMetal2": (134, 0)}


def tie(x, y, w=0.5, h=2.0):
    """A contacted substrate tie: P+ Activ under pSD with one Cont, lower left corner at x, y."""
    return [("Activ", (x, y, x + w, y + h)), ("pSD", (x - 0.1, y - 0.1, x + w + 0.1, y + h + 0.1)),
            ("Cont", (x + 0.17, y + 0.17, x + 0.33, y + 0.33))]


def fet(x, y, w, h=2.0):
    """An N+ FET area w long with a gate across it, lower left corner at x, y."""
    return [("Activ", (x, y, x + w, y + h)), ("GatPoly", (x + w / 2 - 0.25, y - 0.2, x + w / 2 + 0.25,
                                                          y + h + 0.2))]


SMALL = fet(0, -10, 2) + tie(2.5, -10)       # LU.b satisfied: 2.5 um (the N+ end to the tie)


def draw(path, shapes, cell="cell", second_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, box in shapes:
        top.shapes(layout.layer(*L[name])).insert(db.DBox(*box))
    if second_top:
        layout.create_cell("other").shapes(layout.layer(*L["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def junk(path):
    path.write_bytes(b"\x00\x07junk\xff" * 40)
    return path


def rules(*paths):
    return subprocess.run([sys.executable, "-m", "rutile_wake.drawing_rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(tmp_path, shapes, cell="cell"):
    run = rules(draw(tmp_path / f"{cell}.gds", shapes, cell))
    assert run.returncode == 0, run.stderr
    return {m[1]: float(m[2]) for m in map(FIGURE.match, run.stdout.splitlines()) if m}


def lines(layer, width, space, run, x=0.0):
    """Two lines of one width side by side, space apart, over a run."""
    return [(layer, (x, 0, x + width, run)), (layer, (x + width + space, 0, x + 2 * width + space, run))]


# LU.b: the greatest distance from N+ (outside an N-well) to a contacted substrate tie

@pytest.mark.parametrize("length, expect", [(19.0, 19.5), (20.0, 20.5)])
def test_tie_within_and_beyond_20um(tmp_path, length, expect):
    f = figures(tmp_path, fet(0, 0, length) + tie(-1.0, 0))
    assert f["cell_tie_um"] == pytest.approx(expect, abs=0.005)
    assert (f["cell_tie_um"] <= 20.0) == (expect < 20.0)


def test_tie_at_one_end_of_a_60um_fet_fails(tmp_path):
    # passed the kit's deck, whose LU.b asks only that the FET touch the grown tie
    f = figures(tmp_path, fet(0, 0, 60) + tie(-1.0, 0))
    assert f["cell_tie_um"] == pytest.approx(60.5, abs=0.005)
    assert f["cell_tie_um"] > 20.0


def test_tie_distance_is_euclidean(tmp_path):
    # N+ 10 x 10 um, tie at its far corner: (0, 0) lies 12 * sqrt(2) = 16.971 um from (12, 12)
    f = figures(tmp_path, [("Activ", (0, 0, 10, 10))] + tie(12, 12, 1, 1))
    assert f["cell_tie_um"] == pytest.approx(12 * 2 ** 0.5, abs=0.02)


def test_tie_ring_measures_from_its_inner_edge(tmp_path):
    # N+ 3 x 17 um centred in a tie ring whose inner edge is 6 x 20 um: its centre is 3 um from it
    bars = [(-1, -1, 7, 0), (-1, 20, 7, 21), (-1, 0, 0, 20), (6, 0, 7, 20)]
    ring = [("Activ", bar) for bar in bars] + [("Cont", (-0.7, -0.7, -0.54, -0.54))]
    ring += [("pSD", (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)) for x0, y0, x1, y1 in bars]
    f = figures(tmp_path, ring + [("Activ", (1.5, 1.5, 4.5, 18.5))])
    assert f["cell_tie_um"] == pytest.approx(3.0, abs=0.005)


def test_only_contacted_p_plus_outside_an_nwell_is_a_tie(tmp_path):
    # N+ from x = 0 to 7, true tie at x = -1..-0.5: 7.5 um; each false tie would make it about 4
    ntap = [("Activ", (100, 0, 110, 2)), ("NWell", (99, -1, 111, 3))]      # N+ in an N-well
    bare = [("Activ", (7.5, 0, 8, 2)), ("pSD", (7.4, -0.1, 8.1, 2.1))]     # P+ with no Cont
    pmos = tie(8.5, 0) + [("NWell", (8.2, -1, 9.3, 3))]                   # contacted P+ in an N-well
    f = figures(tmp_path, fet(0, 0, 5) + [("Activ", (6, 0, 7, 2))] + tie(-1.0, 0) + ntap + bare + pmos)
    assert f["cell_tie_um"] == pytest.approx(7.5, abs=0.005)


# Wide-metal spacing: the least space found minus the space required

@pytest.mark.parametrize("case, margin", [
    (lines("Metal1", 1.0, 0.20, 5.0), -0.02),     # R-5, M1.e needs 0.22
    (lines("Metal1", 1.0, 0.21, 5.0), -0.01),
    (lines("Metal1", 1.0, 0.22, 5.0), 0.0),
    (lines("Metal1", 0.31, 0.20, 1.01), -0.02),   # just wide, just long
    (lines("Metal2", 1.0, 0.22, 5.0), -0.02),     # R-5, Mn.e needs 0.24
    (lines("Metal2", 1.0, 0.24, 5.0), 0.0),
    (lines("Metal5", 0.40, 0.23, 2.0), -0.01),
    (lines("Metal1", 12.0, 0.50, 12.0), -0.10),   # R-5, M1.f needs 0.6
    (lines("Metal1", 12.0, 0.59, 12.0), -0.01),
    (lines("Metal1", 12.0, 0.60, 12.0), 0.0),
    (lines("Metal1", 12.0, 0.50, 9.0), 0.28),     # run under 10 um: M1.e only
    (lines("Metal3", 11.0, 0.59, 11.0), -0.01),   # Mn.f
    (lines("Metal3", 11.0, 0.60, 11.0), 0.0),
    (lines("TopMetal2", 6.0, 4.99, 60.0), -0.01),  # TM2.bR needs 5
    (lines("TopMetal2", 6.0, 5.00, 60.0), 0.0),
    (lines("Metal1", 1.0, 0.20, 5.0) + [("Metal1", (1.2, -1, 2.2, 0))], -0.02),  # a notch
])
def test_wide_space_margin(tmp_path, case, margin):
    f = figures(tmp_path, SMALL + case)
    assert f["cell_space_cases"] >= 1
    assert f["cell_space_margin_um"] == pytest.approx(margin, abs=0.0005)


@pytest.mark.parametrize("case", [
    lines("Metal1", 0.30, 0.20, 5.0),             # not wider than 0.3 um
    lines("Metal2", 0.39, 0.22, 5.0),             # not wider than 0.39 um
    lines("Metal1", 1.0, 0.20, 1.0),              # run not above 1 um
    [("Metal1", (0, 0, 1, 5)), ("Metal1", (1.2, 4.0, 2.2, 9))],   # offset: 1 um side by side
    lines("TopMetal2", 4.99, 2.0, 60.0),          # not wider than 5 um
    lines("Metal1", 1.0, 1.3, 5.0),               # beyond the search (0.22 + 1 um)
])
def test_no_wide_case(tmp_path, case):
    f = figures(tmp_path, SMALL + case)
    assert f["cell_space_cases"] == 0
    assert "cell_space_margin_um" not in f


def test_narrow_line_beside_a_wide_one_is_a_case(tmp_path):
    f = figures(tmp_path, SMALL + [("Metal1", (0, 0, 1, 5)), ("Metal1", (1.21, 0, 1.41, 5))])
    assert f["cell_space_margin_um"] == pytest.approx(-0.01, abs=0.0005)


def test_several_layouts_named_by_their_top_cells(tmp_path):
    a = draw(tmp_path / "a.gds", SMALL + lines("Metal1", 1.0, 0.25, 5.0), "ea")
    b = draw(tmp_path / "b.gds", fet(0, 0, 30) + tie(-1.0, 0), "bias")
    run = rules(a, b)
    assert run.returncode == 0, run.stderr
    f = {m[1]: float(m[2]) for m in map(FIGURE.match, run.stdout.splitlines()) if m}
    assert f == pytest.approx({"ea_nplus_um2": 4.0, "ea_tie_um": 2.5, "ea_space_cases": 1,
                               "ea_space_margin_um": 0.03, "bias_nplus_um2": 60.0,
                               "bias_tie_um": 30.5, "bias_space_cases": 0}, abs=0.005)


# What cannot be measured fails, with its reason, and prints no figure

@pytest.mark.parametrize("make, reason", [
    (lambda p: p / "missing.gds", "no such file"),
    (lambda p: junk(p / "junk.gds"), "not a readable layout"),
    (lambda p: draw(p / "two.gds", SMALL, second_top=True), "2 top cells"),
    (lambda p: draw(p / "notie.gds", fet(0, 0, 5) + [("Activ", (6, 0, 7, 2))]), "no contacted"),
])
def test_unmeasurable_layout_fails(tmp_path, make, reason):
    good = draw(tmp_path / "good.gds", SMALL)
    run = rules(good, make(tmp_path))
    assert run.returncode == 1
    assert reason in run.stderr
    assert not any(map(FIGURE.match, run.stdout.splitlines()))


def test_layout_without_nplus_has_no_tie_figure(tmp_path):
    """A resistor and capacitor cell: LU.b has nothing to measure, so no tie figure is printed
    (a row on it then fails as unmeasured) while the spacing is still measured."""
    run = rules(draw(tmp_path / "caps.gds", lines("Metal1", 1.0, 0.2, 5.0), cell="caps"))
    assert run.returncode == 0, run.stderr
    f = {m[1]: float(m[2]) for m in map(FIGURE.match, run.stdout.splitlines()) if m}
    assert set(f) == {"caps_nplus_um2", "caps_space_cases", "caps_space_margin_um"}
    assert f["caps_nplus_um2"] == 0
    assert f["caps_space_margin_um"] == pytest.approx(-0.02, abs=0.005)


def test_no_argument_is_a_usage_error():
    assert rules().returncode == 2
