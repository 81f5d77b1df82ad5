"""Load-step and wake measurements against waveforms with known answers."""

import numpy as np
import pytest

from rutile_wake import MeasurementError
from rutile_wake.transient import undershoot, wake

US = 1e-6


def uneven_time(t_end, edges, fine=1e-9, coarse=20e-9):
    """A time grid like a transient's: coarse steps, fine ones for 200 ns after each edge."""
    t = np.arange(0, t_end, coarse)
    for e in edges:
        t = np.concatenate((t, np.arange(e, e + 200e-9, fine)))
    return np.unique(np.round(np.concatenate((t, [t_end])), 15))


def ramp(t, t0, t1, y0, y1):
    """y0 before t0, y1 after t1, linear in between (a PWL edge)."""
    return np.interp(t, [t0, t1], [y0, y1])


# --- load step ------------------------------------------------------------------------------

def dip(t, t0, depth, tau):
    """An exponential dip that starts at t0 and bottoms out at exactly depth at t0 + tau:
    depth (x/tau) e^(1 - x/tau), x = t - t0."""
    x = np.clip(t - t0, 0, None) / tau
    return depth * x * np.exp(1 - x)


def test_known_dip_of_123_mv():
    t0, tau = 2 * US, 0.3 * US
    te = t0 + 0.05 * US  # the edge starts where the 1 us ramp has moved 5% of its swing
    t = uneven_time(6 * US, [t0, te + tau])
    t = np.unique(np.concatenate((t, [te - US, te, te + tau])))
    i = ramp(t, t0, t0 + US, 0.0, 2.9e-3)
    # before the edge the output ramps 1.19 -> 1.21 V over [te - 1 us, te]: its time mean is
    # 1.2 V, which a plain mean of the uneven samples (dense near te) would miss
    v = np.where(t <= te, ramp(t, te - US, te, 1.19, 1.21), 1.2) - dip(t, te, 0.123, tau)
    figures, notes = undershoot(t, v, i)
    assert figures["undershoot_mv"] == pytest.approx(123.0, abs=1e-6)
    assert "overshoot_mv" not in figures and notes == []


def test_edge_start_is_five_percent_of_the_swing():
    # a 0.1 -> 3 mA ramp over 1 us from t0 starts its edge at t0 + 50 ns; a 30 mV drop in v(out)
    # at t0 + 20 ns lies inside the 1 us before it: mean over [t0 - 0.95 us, t0 + 0.05 us]
    # = (0.97 * 1.2015 + 0.03 * 1.1715) = 1.2006 V, minimum 1.1715 V
    t0 = 2 * US
    t = uneven_time(5 * US, [t0])
    i = ramp(t, t0, t0 + US, 1e-4, 3e-3)
    v = np.where(t < t0 + 0.02 * US, 1.2015, 1.1715)
    figures, _ = undershoot(t, v, i)
    assert figures["undershoot_mv"] == pytest.approx(1000 * (1.2006 - 1.1715), abs=0.05)


def up_and_down(t, t_up, t_down):
    """0 -> 2.9 mA at t_up and back at t_down, 1 us edges; each edge starts 50 ns after its t."""
    return ramp(t, t_up, t_up + US, 0, 2.9e-3) - ramp(t, t_down, t_down + US, 0, 2.9e-3)


def test_step_that_falls_again_gives_overshoot():
    t_up, t_down = 2 * US, 8 * US
    t = uneven_time(14 * US, [t_up, t_down])
    v = 1.2 - dip(t, t_up + 0.05 * US, 0.08, 0.3 * US) + dip(t, t_down, 0.057, 0.3 * US)
    figures, _ = undershoot(t, v, up_and_down(t, t_up, t_down))
    assert figures["undershoot_mv"] == pytest.approx(80, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(57, abs=0.05)
    assert figures["release_peak_v"] == pytest.approx(1.257, abs=5e-5)


def test_release_peak_is_the_highest_out_after_the_falling_edge_not_before():
    # a 90 mV bump before the falling edge (during the high load) is no release peak; the
    # 40 mV one after it is, on a 1.19 V level: 1.23 V and 40 mV
    t_up, t_down = 2 * US, 8 * US
    t = uneven_time(14 * US, [t_up, t_down])
    v = (1.19 - dip(t, t_up + 0.05 * US, 0.06, 0.3 * US) + dip(t, t_up + 2 * US, 0.09, 0.3 * US)
         + dip(t, t_down + 0.05 * US, 0.04, 0.3 * US))
    figures, _ = undershoot(t, v, up_and_down(t, t_up, t_down))
    assert figures["release_peak_v"] == pytest.approx(1.23, abs=5e-5)
    assert figures["overshoot_mv"] == pytest.approx(40, abs=0.05)


def test_dip_after_the_falling_edge_is_not_undershoot():
    t_up, t_down = 2 * US, 8 * US
    t = uneven_time(14 * US, [t_up, t_down])
    v = 1.2 - dip(t, t_up + 0.05 * US, 0.08, 0.3 * US) - dip(t, t_down + 2 * US, 0.2, 0.3 * US)
    assert undershoot(t, v, up_and_down(t, t_up, t_down))[0]["undershoot_mv"] == pytest.approx(80, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.15, 0.09), (0.09, 0.15)])
def test_two_dips_either_order_give_the_deeper(first, second):
    t0 = 2 * US
    t = uneven_time(10 * US, [t0, t0 + 3 * US])
    i = ramp(t, t0, t0 + US, 0, 2.9e-3)
    v = 1.2 - dip(t, t0 + 0.05 * US, first, 0.3 * US) - dip(t, t0 + 3 * US, second, 0.3 * US)
    assert undershoot(t, v, i)[0]["undershoot_mv"] == pytest.approx(150, abs=0.5)


def test_swapped_edges_raise():
    # the same pulse with its edges swapped: it starts high, falls first, rises again
    t_a, t_b = 2 * US, 8 * US
    t = uneven_time(14 * US, [t_a, t_b])
    i = 2.9e-3 - ramp(t, t_a, t_a + US, 0, 2.9e-3) + ramp(t, t_b, t_b + US, 0, 2.9e-3)
    v = 1.2 + dip(t, t_a, 0.05, 0.3 * US) - dip(t, t_b, 0.1, 0.3 * US)
    with pytest.raises(MeasurementError, match="never rises|falls before it rises"):
        undershoot(t, v, i)


def test_step_that_falls_then_rises_higher_raises():
    t = uneven_time(14 * US, [2 * US, 8 * US])
    i = 1e-3 - ramp(t, 2 * US, 3 * US, 0, 1e-3) + ramp(t, 8 * US, 9 * US, 0, 2.9e-3)
    with pytest.raises(MeasurementError, match="falls before it rises"):
        undershoot(t, np.full_like(t, 1.2), i)


def test_flat_step_raises():
    t = uneven_time(5 * US, [])
    with pytest.raises(MeasurementError, match="never rises"):
        undershoot(t, np.full_like(t, 1.2), np.zeros_like(t))


def test_less_than_1_us_before_the_step_raises():
    t = uneven_time(5 * US, [0.9 * US])
    i = ramp(t, 0.9 * US, 1.9 * US, 0, 2.9e-3)
    with pytest.raises(MeasurementError, match="1 us needed"):
        undershoot(t, np.full_like(t, 1.2), i)


# --- wake -----------------------------------------------------------------------------------

T_EN, TAU, VREG = 1 * US, 0.4 * US, 1.2


def enable(t, high=1.2):
    """en rises through 50% of its high level at exactly T_EN (a 1 ns edge centred on it)."""
    return ramp(t, T_EN - 0.5e-9, T_EN + 0.5e-9, 0, high)


def ready_at(t, t_ready, high=1.2):
    return ramp(t, t_ready - 0.5e-9, t_ready + 0.5e-9, 0, high)


def wake_time(t_end=20 * US):
    return uneven_time(t_end, [T_EN], fine=1e-9, coarse=5e-9)


def test_first_order_settle_is_tau_ln50():
    t = wake_time()
    x = np.clip(t - T_EN, 0, None)
    vout = VREG * (1 - np.exp(-x / TAU))
    figures, notes = wake(t, enable(t), vout, ready_at(t, T_EN + 2.5 * US))
    settle = TAU * np.log(50) / US  # 1.5648 us
    assert figures["t_settle_us"] == pytest.approx(settle, abs=2e-3)
    assert figures["vout_max_v"] == pytest.approx(VREG, abs=1e-6)
    assert figures["t_ready_us"] == pytest.approx(2.5, abs=1e-6)
    assert figures["ready_late_us"] == pytest.approx(2.5 - settle, abs=2e-3)
    assert notes == []


def test_overshoot_settles_from_above():
    # v(out) jumps to 1.2 (1 + a) at the edge and decays to 1.2: it last leaves the band on the
    # high side, at tau ln(a / 0.02) after the edge
    a = 0.1
    t = wake_time()
    x = np.clip(t - T_EN, 0, None)
    vout = np.where(t < T_EN + 1e-9, 0.0, VREG * (1 + a * np.exp(-x / TAU)))
    figures, _ = wake(t, enable(t), vout, ready_at(t, T_EN + 0.3 * US))
    assert figures["t_settle_us"] == pytest.approx(TAU * np.log(a / 0.02) / US, abs=2e-3)
    assert figures["vout_max_v"] == pytest.approx(VREG * (1 + a), rel=1e-3)
    assert figures["ready_late_us"] < 0  # ready before regulation reads negative


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)], ids=["big_first", "big_second"])
def test_last_excursion_sets_settling_whatever_its_size(first, second):
    # settled at 1 us after the edge, then two load bumps out of the band at 4 us and 8 us after
    # it; the later one, big or small, decides: 8 us + tau ln(depth / 0.02)
    t = uneven_time(30 * US, [T_EN, T_EN + 4 * US, T_EN + 8 * US], fine=1e-9, coarse=5e-9)
    x = np.clip(t - T_EN, 0, None)
    vout = VREG * (1 - np.exp(-x / (0.1 * US)))
    for at, depth in ((4 * US, first), (8 * US, second)):
        y = x - at
        vout = vout - np.where(y >= 0, VREG * depth * np.exp(-np.clip(y, 0, None) / TAU), 0)
    figures, _ = wake(t, enable(t), vout, ready_at(t, T_EN + 0.5 * US))
    expect = 8 + TAU * np.log(second / 0.02) / US
    assert figures["t_settle_us"] == pytest.approx(expect, abs=2e-3)
    assert figures["vout_max_v"] == pytest.approx(VREG, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.30, 1.25), (1.25, 1.30)])
def test_highest_peak_in_either_order(first, second):
    t = wake_time()
    peaks = np.interp(t, [0, T_EN + 0.5 * US, T_EN + 1 * US, T_EN + 1.5 * US, T_EN + 2 * US, 1],
                      [0, first, VREG, second, VREG, VREG])
    figures, _ = wake(t, enable(t), peaks, ready_at(t, T_EN + 3 * US))
    assert figures["vout_max_v"] == pytest.approx(1.30, abs=1e-6)


def test_ready_never_rises_is_a_note_and_no_figure():
    t = wake_time()
    vout = VREG * (1 - np.exp(-np.clip(t - T_EN, 0, None) / TAU))
    figures, notes = wake(t, enable(t), vout, np.zeros_like(t))
    assert set(figures) == {"t_settle_us", "vout_max_v"}
    assert len(notes) == 1 and notes[0].startswith("note: ready never rises")


def test_ready_high_at_enable_reads_zero():
    t = wake_time()
    vout = VREG * (1 - np.exp(-np.clip(t - T_EN, 0, None) / TAU))
    figures, notes = wake(t, enable(t), vout, np.full_like(t, 1.2))
    assert figures["t_ready_us"] == 0 and figures["ready_late_us"] < 0
    assert notes == ["note: ready is already high at enable"]


def test_en_never_rises_raises():
    t = wake_time()
    with pytest.raises(MeasurementError, match="en never rises"):
        wake(t, np.zeros_like(t), np.full_like(t, VREG), np.zeros_like(t))


def test_never_settles_raises():
    t = wake_time()
    vout = VREG * (1 + 0.1 * np.sin(2 * np.pi * t / US))  # rings through the band to the end
    vout = np.where(t < T_EN, 0, vout)
    with pytest.raises(MeasurementError, match="final"):
        wake(t, enable(t), vout, np.zeros_like(t))


def test_band_entered_only_in_the_final_window_raises():
    # 1.0 V until 9.79 us, 1.2 V from 9.81 us to the end at 10 us: the last 2% (9.8 to 10 us)
    # averages about 1.195 V, whose band 1.2 V enters only at about 9.805 us
    t = wake_time(10 * US)
    vout = np.where(t < T_EN, 0.0, ramp(t, 9.79 * US, 9.81 * US, 1.0, VREG))
    with pytest.raises(MeasurementError, match="last 2%"):
        wake(t, enable(t), vout, np.zeros_like(t))
