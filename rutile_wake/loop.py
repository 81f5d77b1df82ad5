"""Stability margins of a regulation loop from its loop gain T(f).

T is what the loop bench writes, T = -v(out)/v(fb): positive real at low frequency for negative
feedback. With phi(f) the phase of T in degrees, unwrapped from the lowest frequency:

    f_unity:  |T(f_unity)| = 1          log|T| interpolated linearly in log f
    pm_deg  = 180 + phi(f_unity)        phi interpolated linearly in log f
    gm_db   = -20 log10 |T(f_180)|      f_180 the first frequency where phi reaches -180 deg

The sweep must start with |phi| < 90 deg and |T| > 1, and end with |T| < 1; otherwise no margin
can be stated and it is refused. Where |T| crosses 1 more than once, each crossing is a unity
frequency and the one with the least phase margin is reported, with a note. Where phi never
reaches -180 deg in the sweep, gm_db is the lower bound -20 log10 max|T| over the frequencies
above the last unity crossing, with a note.
"""

import numpy as np

from rutile_wake import MeasurementError


def _crossings(y, level):
    """Fractions u and left indices i where y crosses level between samples i and i+1."""
    above = y > level
    i = np.flatnonzero(above[:-1] != above[1:])
    u = (y[i] - level) / (y[i] - y[i + 1])
    return i, u


def margins(f, t):
    """Return ({'pm_deg', 'gm_db', 'f_unity_hz'}, notes) for frequencies f (Hz) and complex T."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.shape != t.shape or f.ndim != 1 or len(f) < 2:
        raise MeasurementError("loop gain: f and T must be two equal vectors of two points or more")
    if np.any(f <= 0):
        raise MeasurementError("loop gain: frequencies must be positive")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasurementError(f"loop gain: T = 0 at {f[np.argmax(mag == 0)]:.4g} Hz")

    lf = np.log10(f)
    lm = np.log10(mag)
    phi = np.degrees(np.unwrap(np.angle(t)))
    if abs(phi[0]) >= 90:
        raise MeasurementError(
            f"loop gain: phase {phi[0]:.1f} deg at {f[0]:.4g} Hz, expected near 0"
            " (T = -v(out)/v(fb) is positive real at low frequency for negative feedback)")
    if mag[0] <= 1:
        raise MeasurementError(
            f"loop gain: |T| = {mag[0]:.4g} <= 1 at the lowest frequency {f[0]:.4g} Hz;"
            " |T| never falls through 1, no margin can be stated")
    if mag[-1] >= 1:
        raise MeasurementError(
            f"loop gain: |T| = {mag[-1]:.4g} >= 1 at the highest frequency {f[-1]:.4g} Hz;"
            " the sweep ends before the loop gain falls below 1, no margin can be stated")

    notes = []
    i, u = _crossings(lm, 0.0)
    lf_unity = lf[i] + u * (lf[i + 1] - lf[i])
    pm_each = 180.0 + phi[i] + u * (phi[i + 1] - phi[i])
    worst = int(np.argmin(pm_each))
    if len(i) > 1:
        listed = ", ".join(f"{10 ** a:.4g} Hz ({p:.1f} deg)" for a, p in zip(lf_unity, pm_each))
        notes.append(f"note: |T| crosses 1 at {len(i)} frequencies: {listed}; pm_deg is the least")

    k = np.flatnonzero(phi <= -180.0)
    if len(k):
        k = k[0]  # phi[0] > -90, so k >= 1 and phi crosses -180 between k-1 and k
        v = (phi[k - 1] + 180.0) / (phi[k - 1] - phi[k])
        gm_db = -20.0 * (lm[k - 1] + v * (lm[k] - lm[k - 1]))
    else:
        notes.append(f"note: phase never reaches -180 deg up to {f[-1]:.4g} Hz; gm_db is a lower bound")
        gm_db = -20.0 * lm[lf > lf_unity[-1]].max()

    figures = {"pm_deg": float(pm_each[worst]), "gm_db": float(gm_db),
               "f_unity_hz": float(10 ** lf_unity[worst])}
    return figures, notes
