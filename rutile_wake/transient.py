"""Transient measurements: load-step undershoot, and enable to regulation.

ngspice's time steps are uneven, so every mean here is a time average (trapezoidal rule) over
its window, and every threshold time is interpolated linearly between the two samples around it.

Load step (time t, output v, step current i in one unit throughout):

    swing         = max(i) - i(0)
    t_rise        = first time i > i(0) + 5% swing            (the rising edge starts)
    t_fall        = first time after i reached i(0) + 95% swing that it drops below that level
                    (the falling edge starts), else the end of the record
    v_before      = time mean of v over [t_rise - 1 us, t_rise]
    undershoot_mv = 1000 (v_before - min v over [t_rise, t_fall])
    overshoot_mv  = 1000 (max v over [t_fall, end] - v_before)      only if the step falls
    release_peak_v = max v over [t_fall, end]                       only if the step falls

Wake (time t, en, v(out), ready):

    t_en          = first time en rises through 50% of its high level max(en)
    final         = time mean of v(out) over the last 2% of the record
    t_settle_us   = last time v(out) is outside final +- 2%, less t_en (the last entry into the band)
    vout_max_v    = max v(out) from t_en on
    t_ready_us    = first time from t_en on that ready is above 50% of en's high level, less t_en
                    (ready is a logic output of the same domain as en)
    ready_late_us = t_ready_us - t_settle_us   (positive: ready rises after regulation)
"""

import numpy as np

from rutile_wake import MeasurementError

PRE_WINDOW_S = 1e-6       # the step's reference level is the output's mean over this time before it
EDGE_FRACTION = 0.05      # an edge starts where the step has moved 5% of its swing
BAND = 0.02               # regulation: within 2% of the final value
FINAL_FRACTION = 0.02     # the final value is the mean over the last 2% of the record
EN_MIN_HIGH_V = 0.5       # en's high level must reach this: the lowest logic supply is 1.08 V


def _check(t, *ys):
    t = np.asarray(t, dtype=float)
    ys = [np.asarray(y, dtype=float) for y in ys]
    if t.ndim != 1 or any(y.shape != t.shape for y in ys):
        raise MeasurementError("time and waveforms must be vectors of one length")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasurementError("time must strictly increase over two points or more")
    if not all(np.isfinite(a).all() for a in [t, *ys]):
        raise MeasurementError("waveforms must be finite")
    return (t, *ys)


def _first_above(t, y, level, start=0):
    """First time at or after sample start that y > level, interpolated; None if never."""
    k = np.flatnonzero(y[start:] > level)
    if not len(k):
        return None
    k = k[0] + start
    if k == 0:
        return t[0]
    return t[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (t[k] - t[k - 1])


def _window(t, y, t0, t1):
    """Samples of y over [t0, t1], with values at t0 and t1 interpolated."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    return tw, np.interp(tw, t, y)


def _time_mean(t, y, t0, t1):
    """(1 / (t1 - t0)) * integral of y over [t0, t1], by the trapezoidal rule."""
    tw, yw = _window(t, y, t0, t1)
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / (2.0 * (t1 - t0)))


def undershoot(t, v, i):
    """Return ({'undershoot_mv'[, 'overshoot_mv', 'release_peak_v']}, notes) for one load step
    applied once."""
    t, v, i = _check(t, v, i)
    i0 = i[0]
    swing = i.max() - i0
    full = i.max() - i.min()
    if swing <= 0:
        raise MeasurementError("load step: the step current never rises above its starting value")
    fell = np.flatnonzero(i < i0 - EDGE_FRACTION * full)
    rose = np.flatnonzero(i > i0 + EDGE_FRACTION * swing)
    if len(fell) and fell[0] < rose[0]:
        raise MeasurementError("load step: the step current falls before it rises (edges swapped?)")

    t_rise = _first_above(t, i, i0 + EDGE_FRACTION * swing)
    if t_rise - t[0] < PRE_WINDOW_S:
        raise MeasurementError(
            f"load step: {1e6 * (t_rise - t[0]):.3g} us of data before the step, 1 us needed")

    top = i0 + (1.0 - EDGE_FRACTION) * swing
    k_top = int(np.flatnonzero(i >= top)[0])
    t_fall = _first_above(t, -i, -top, start=k_top)
    falls = t_fall is not None
    if not falls:
        t_fall = t[-1]

    v_before = _time_mean(t, v, t_rise - PRE_WINDOW_S, t_rise)
    figures = {"undershoot_mv": 1000.0 * (v_before - _window(t, v, t_rise, t_fall)[1].min())}
    if falls:
        peak = float(_window(t, v, t_fall, t[-1])[1].max())
        figures["overshoot_mv"] = 1000.0 * (peak - v_before)
        figures["release_peak_v"] = peak
    return figures, []


def wake(t, en, vout, ready):
    """Return ({'t_settle_us', 'vout_max_v'[, 't_ready_us', 'ready_late_us']}, notes)."""
    t, en, vout, ready = _check(t, en, vout, ready)
    high = en.max()
    if high < EN_MIN_HIGH_V:
        raise MeasurementError(f"wake: en never rises (its highest value is {high:.3g} V)")
    if en[0] >= 0.5 * high:
        raise MeasurementError("wake: en is high from the start, no enable edge")
    t_en = _first_above(t, en, 0.5 * high)

    t_final = t[-1] - FINAL_FRACTION * (t[-1] - t[0])
    final = _time_mean(t, vout, t_final, t[-1])
    if final <= 0:
        raise MeasurementError(f"wake: final output {final:.4g} V is not positive")
    band = BAND * final

    outside = np.flatnonzero((np.abs(vout - final) > band) & (t >= t_en))
    if not len(outside):
        raise MeasurementError("wake: v(out) is inside the band from the enable on, nothing settles")
    j = outside[-1]
    if j == len(t) - 1:
        raise MeasurementError("wake: v(out) never enters final +- 2% before the end")
    edge = final + band if vout[j] > final else final - band
    t_in = t[j] + (edge - vout[j]) / (vout[j + 1] - vout[j]) * (t[j + 1] - t[j])
    if t_in >= t_final:
        raise MeasurementError(
            "wake: v(out) enters final +- 2% only in the last 2% of the record, which sets the final value")

    t_settle_us = 1e6 * (t_in - t_en)
    figures = {"t_settle_us": t_settle_us,
               "vout_max_v": float(_window(t, vout, t_en, t[-1])[1].max())}
    notes = []
    level = 0.5 * high
    if np.interp(t_en, t, ready) > level:
        notes.append("note: ready is already high at enable")
        t_ready = t_en
    else:
        t_ready = _first_above(t, ready, level, start=int(np.searchsorted(t, t_en, side="right")))
    if t_ready is None:
        notes.append(f"note: ready never rises through {level:.3g} V after enable;"
                     " t_ready_us and ready_late_us are not given")
    else:
        figures["t_ready_us"] = 1e6 * (t_ready - t_en)
        figures["ready_late_us"] = figures["t_ready_us"] - t_settle_us
    return figures, notes
