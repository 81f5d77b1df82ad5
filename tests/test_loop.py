"""Loop margins against loop gains whose margins are known in closed form."""

import numpy as np
import pytest

from rutile_wake import MeasurementError
from rutile_wake.loop import margins

F = np.logspace(1, 9, 8 * 20 + 1)  # 10 Hz to 1 GHz, 20 points a decade, as a loop bench sweeps


def poles(f, a0, fp):
    """T = A0 / prod(1 + s/p_k), s = j f (poles in Hz)."""
    return a0 / np.prod([1 + 1j * f / p for p in fp], axis=0)


def three_pole_answer(a0, fp):
    """Closed form for T = A0 / prod(1 + j f/p_k), three poles.

    |T| = 1:      prod(1 + u/p_k^2) = A0^2 with u = f^2, a cubic in u
    phase -180:   sum atan(f/p_k) = 180 deg  <=>  f^2 = p1 p2 + p1 p3 + p2 p3
    """
    fp = np.asarray(fp, dtype=float)
    cubic = np.poly1d([1.0])
    for p in fp:
        cubic = cubic * np.poly1d([1 / p**2, 1.0])
    u = [r.real for r in (cubic - a0**2).roots if abs(r.imag) < 1e-9 * abs(r) and r.real > 0]
    f_unity = np.sqrt(u[0])
    pm = 180 - np.degrees(np.arctan(f_unity / fp).sum())
    f_180 = np.sqrt(fp[0] * fp[1] + fp[0] * fp[2] + fp[1] * fp[2])
    gm = 10 * np.log10(np.prod(1 + (f_180 / fp) ** 2)) - 20 * np.log10(a0)
    return pm, gm, f_unity


CASES = [(1000, (1e3, 2e6, 20e6)), (3000, (300.0, 1e6, 5e6)), (100, (1e4, 5e5, 2e6))]


@pytest.mark.parametrize("a0, fp", CASES)
def test_three_poles_closed_form(a0, fp):
    pm, gm, f_unity = three_pole_answer(a0, fp)
    figures, notes = margins(F, poles(F, a0, fp))
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["gm_db"] == pytest.approx(gm, abs=0.2)
    assert figures["f_unity_hz"] == pytest.approx(f_unity, rel=0.01)
    assert notes == []


def test_tolerance_sees_a_pole_off_by_two():
    a0, fp = CASES[0]
    pm, gm, _ = three_pole_answer(a0, fp)
    pm2, gm2, _ = three_pole_answer(a0, (fp[0], 2 * fp[1], fp[2]))
    assert abs(pm2 - pm) > 2 and abs(gm2 - gm) > 0.5
    figures, _ = margins(F, poles(F, a0, fp))
    assert abs(figures["pm_deg"] - pm2) > 0.5 and abs(figures["gm_db"] - gm2) > 0.2


def test_conjugated_phase_is_refused():
    # A flipped sign of the phase puts it near 0 but rising; it never reaches -180 and the margin
    # is 180 + (positive), so a sign error shows as a wrong pm, not a quiet pass.
    a0, fp = CASES[0]
    pm, _, _ = three_pole_answer(a0, fp)
    figures, _ = margins(F, np.conj(poles(F, a0, fp)))
    assert figures["pm_deg"] > 180 and abs(figures["pm_deg"] - pm) > 100


def test_pole_and_delay():
    # T = A0 e^{-s tau} / (1 + s/p): |T| = 1 at f = p sqrt(A0^2 - 1);
    # pm = 180 - atan(f/p) - 360 f tau (deg)
    a0, p, tau = 1000.0, 1e3, 20e-9
    t = a0 * np.exp(-2j * np.pi * F * tau) / (1 + 1j * F / p)
    f_unity = p * np.sqrt(a0**2 - 1)
    pm = 180 - np.degrees(np.arctan(f_unity / p)) - 360 * f_unity * tau
    figures, _ = margins(F, t)
    assert figures["f_unity_hz"] == pytest.approx(f_unity, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_two_poles_never_reach_minus_180():
    a0, fp = 1000.0, (1e3, 3e6)
    t = poles(F, a0, fp)
    figures, notes = margins(F, t)
    f_unity = figures["f_unity_hz"]
    # |T| = 1 closed form for two poles: quadratic in u = f^2
    u = np.roots([1 / (fp[0] * fp[1]) ** 2, 1 / fp[0] ** 2 + 1 / fp[1] ** 2, 1 - a0**2])
    assert f_unity == pytest.approx(np.sqrt(u[u > 0][0]), rel=0.01)
    assert figures["pm_deg"] == pytest.approx(
        180 - np.degrees(np.arctan(f_unity / np.array(fp)).sum()), abs=0.5)
    assert notes == ["note: phase never reaches -180 deg up to 1e+09 Hz; gm_db is a lower bound"]
    bound = -20 * np.log10(np.abs(t[F > f_unity]).max())
    assert figures["gm_db"] == pytest.approx(bound, abs=1e-9)
    assert 0 < figures["gm_db"] < 1  # just past unity the bound is small, and stated as such


@pytest.mark.parametrize("scale", [1e-3, 1e7], ids=["below_1", "above_1"])
def test_no_unity_crossing_raises(scale):
    t = poles(F, 1.0, (1e3,)) * scale  # |T| stays below 1, or above 1 over the sweep
    with pytest.raises(MeasurementError, match="no margin can be stated"):
        margins(F, t)


def test_positive_feedback_raises():
    with pytest.raises(MeasurementError, match="expected near 0"):
        margins(F, -poles(F, *CASES[0]))


def piecewise(f, points):
    """Interpolate (f, value) corner points linearly in log f."""
    fx, y = zip(*points)
    return np.interp(np.log10(f), np.log10(fx), y)


@pytest.mark.parametrize("worse", ["first", "second"])
def test_several_unity_crossings_report_the_least_margin(worse):
    # |T| falls through 1 at 1 MHz, rises through 1 at 3 MHz, falls again at 10 MHz.
    db = piecewise(F, [(10, 60), (1e6, 0), (2e6, -6), (3e6, 0), (5e6, 6), (10e6, 0), (1e9, -80)])
    low, high = (-140, -120) if worse == "first" else (-120, -140)
    deg = piecewise(F, [(10, 0), (1e5, -90), (1e6, low), (3e6, -130), (1e7, high), (1e9, -170)])
    figures, notes = margins(F, 10 ** (db / 20) * np.exp(1j * np.radians(deg)))
    assert figures["pm_deg"] == pytest.approx(40, abs=0.5)
    assert figures["f_unity_hz"] == pytest.approx(1e6 if worse == "first" else 1e7, rel=0.01)
    assert len(notes) == 2 and notes[0].startswith("note: |T| crosses 1 at 3 frequencies")
