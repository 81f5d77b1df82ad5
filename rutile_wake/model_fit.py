"""Fits of the regulator model's parameters (model/ldo.va) to block runs on the transistors.

Each fit takes the sweep that one block run writes (model/*.sp) and returns the parameters of
one equation of the model, with the names the model gives them:

    amplifier_transfer   slope at the centre and the two limits            -> gm1, islew
        the current into the gate against the differential input vd, gate held
    transconductance_pole  g(f) = gm / (1 + j f / f1), from its phase       -> tau1 = 1/(2 pi f1)
        the gate current over the input voltage, AC, gate held
    amplifier_output     i = (vsg - vsg_m) / ro1 - (islew/2)(1 - tanh(vsg / vdm)) -> ro1, vsg_m, vdm
        the current into the gate against the gate's level vsg below VIN, vd = 0
    pass_device          i = ispec ln^2(1 + exp((vsg - vt_p) / (2 n_p Ut))) (1 + lambda vds)
        the drain current against vsg at two drain voltages                -> ispec, vt_p, n_p, lambda
    triode_edge          i = i_sat tanh(vds / vdx)                          -> vdx
    series_rc            Z = rz + 1 / (j w cc)                              -> rz, cc
    shunt_capacitance    Im i = w C                                         -> csub
    boost_clamp          i = iboost tanh((vsg_pre - vsg) / vbs)             -> iboost, vsg_pre, vbs
        the current the boost pulls out of the gate against vsg
    start_time           a first-order rise entering 5% when the tail current does -> tau_b

Every fit raises MeasurementError on input it cannot honestly fit: vectors of unequal length,
too few points, values that are not finite, a sweep that does not show the feature the fit reads
(no zero crossing, no saturation, a wrong sign), or a residual above the fit's bound.
"""

import numpy as np
from scipy.optimize import least_squares

from rutile_wake import MeasurementError

MIN_POINTS = 10
K_OVER_Q = 8.617333262e-5      # Boltzmann constant over the electron charge, V/K


def thermal_voltage(temp_c):
    """kT/q at temp_c degrees Celsius, V."""
    return K_OVER_Q * (temp_c + 273.15)


def _vectors(*arrays, what):
    out = [np.asarray(a, dtype=float) for a in arrays]
    n = out[0].shape
    if any(a.ndim != 1 or a.shape != n for a in out):
        raise MeasurementError(f"{what}: the sweep's vectors must be of one length")
    if n[0] < MIN_POINTS:
        raise MeasurementError(f"{what}: {n[0]} points, at least {MIN_POINTS} needed")
    if not all(np.isfinite(a).all() for a in out):
        raise MeasurementError(f"{what}: the sweep holds values that are not finite")
    if np.any(np.diff(out[0]) <= 0):
        raise MeasurementError(f"{what}: the swept value must strictly increase")
    return out


def _rms_rel(residual, scale):
    return float(np.sqrt(np.mean(residual ** 2)) / scale)


def amplifier_transfer(vd, i, span=0.05):
    """gm1 (S) and islew (A) from the gate current against the differential input: gm1 the slope
    of a straight line over vd0 +- span (vd0 where the current is midway between its limits),
    islew half the distance between the limits, the means of the flat ends.

    The degenerated pair is linear up to near its limit and then bends sharply; the model's tanh
    takes the slope and the limits and rounds the bend. The sweep must reach the limit on both
    sides: each end's slope under a tenth of the greatest, or islew cannot be read."""
    vd, i = _vectors(vd, i, what="amplifier transfer")
    slope = np.gradient(i, vd)
    k = int(np.argmax(slope))
    if slope[k] <= 0 or i[-1] <= i[0]:
        raise MeasurementError("amplifier transfer: the gate current does not rise with vd")
    if max(slope[0], slope[-1]) > 0.1 * slope[k] or min(slope[0], slope[-1]) < -0.1 * slope[k]:
        raise MeasurementError("amplifier transfer: the sweep does not reach the tail's limit "
                               "on both sides")
    lo, hi = float(i[:3].mean()), float(i[-3:].mean())
    mid = 0.5 * (lo + hi)
    up = np.flatnonzero((i[:-1] <= mid) & (i[1:] > mid))
    if len(up) != 1:
        raise MeasurementError("amplifier transfer: the current must pass its midpoint once")
    j = int(up[0])
    vd0 = vd[j] + (mid - i[j]) * (vd[j + 1] - vd[j]) / (i[j + 1] - i[j])
    near = np.abs(vd - vd0) <= span
    if near.sum() < 3 or vd0 - span < vd[0] or vd0 + span > vd[-1]:
        raise MeasurementError("amplifier transfer: the sweep does not cover vd0 +- span")
    gm1, _ = np.polyfit(vd[near], i[near], 1)
    islew = 0.5 * (hi - lo)
    if gm1 * span > islew:
        raise MeasurementError("amplifier transfer: the linear range is narrower than the span")
    return {"gm1": float(gm1), "islew": float(islew), "vd0": float(vd0)}


def transconductance_pole(f, g, f_lo=3e5, f_hi=1e7, max_deg_rms=1.0):
    """tau1 (s) of a one-pole transconductance g = gm / (1 + j f / f1), from the phase of g over
    f_lo .. f_hi (up to a few times the loop's unity frequency), tau1 = 1 / (2 pi f1)."""
    f, gr, gi = _vectors(f, np.real(g), np.imag(g), what="transconductance pole")
    use = (f >= f_lo) & (f <= f_hi)
    if use.sum() < 3:
        raise MeasurementError(f"transconductance pole: under 3 points in {f_lo:g} .. {f_hi:g} Hz")
    if np.any(gr[use] <= 0):
        raise MeasurementError("transconductance pole: the real part must be positive "
                               "(a lag under 90 degrees) in the band")
    phase = np.arctan2(gi[use], gr[use])
    if np.any(phase > 0):
        raise MeasurementError("transconductance pole: the phase leads: no pole to fit")
    fu = f[use]

    def resid(p):
        return -np.arctan(fu * p[0]) - phase

    fit = least_squares(resid, [1.0 / f_hi], bounds=([0.0], [1.0 / f_lo]))
    rms = float(np.degrees(np.sqrt(np.mean(fit.fun ** 2))))
    if rms > max_deg_rms:
        raise MeasurementError(f"transconductance pole: residual {rms:.3g} deg, above {max_deg_rms}")
    return {"tau1": float(fit.x[0] / (2.0 * np.pi))}


def amplifier_output(vsg, i, islew, max_rel_rms=0.03):
    """ro1 (Ohm), vsg_m (V) and vdm (V) from the gate current against vsg at vd = 0:

        i = (vsg - vsg_m) / ro1 - (islew / 2) (1 - tanh(vsg / vdm))

    a straight line through the balance vsg_m, and the knee where the gate nears VIN and the
    mirror's output device leaves saturation (it then sources less than its half of the tail).
    Fitted by least squares over the sweep, starting from the line's zero crossing and slope."""
    vsg, i = _vectors(vsg, i, what="amplifier output")
    if islew <= 0:
        raise MeasurementError("amplifier output: islew must be positive")
    sign = np.sign(i)
    k = np.flatnonzero((sign[:-1] < 0) & (sign[1:] > 0))
    if len(k) != 1:
        raise MeasurementError(f"amplifier output: the gate current must cross zero once, "
                               f"upwards, in the sweep ({len(k)} rising crossings)")
    k = int(k[0])
    v0 = vsg[k] - i[k] * (vsg[k + 1] - vsg[k]) / (i[k + 1] - i[k])
    hi = vsg >= v0
    if hi.sum() < 3:
        raise MeasurementError("amplifier output: the sweep ends at the balance")
    slope0, _ = np.polyfit(vsg[hi], i[hi], 1)
    if slope0 <= 0:
        raise MeasurementError("amplifier output: the gate current falls with vsg")
    scale = float(np.abs(i).max())

    def resid(p):
        ro, vm, vdm = p
        return ((vsg - vm) / ro - 0.5 * islew * (1.0 - np.tanh(vsg / vdm)) - i) / scale

    # The knee's width has local minima (a start at 0.1 V settled at 5 % where 0.2 V gives
    # 0.5 % on the same curve): start from several widths and keep the best fit.
    bounds = ([0.01 / slope0, vsg[0], 1e-3], [100.0 / slope0, vsg[-1], vsg[-1]])
    fits = [least_squares(resid, [1.0 / slope0, v0, min(w, vsg[-1])], bounds=bounds)
            for w in (0.05, 0.1, 0.2, 0.4)]
    fit = min(fits, key=lambda f: float(np.sum(f.fun ** 2)))
    rms = _rms_rel(fit.fun, 1.0)
    if rms > max_rel_rms:
        raise MeasurementError(f"amplifier output: residual {rms:.3g} of the largest current, "
                               f"above {max_rel_rms}")
    ro1, vsg_m, vdm = fit.x
    return {"ro1": float(ro1), "vsg_m": float(vsg_m), "vdm": float(vdm)}


def pass_current(vsg, vds, ispec, vt_p, n_p, lam, ut, vdx=None):
    """The model's pass-device current (A); without vdx, in saturation."""
    x = (np.asarray(vsg, dtype=float) - vt_p) / (2.0 * n_p * ut)
    sp = np.logaddexp(0.0, x)  # ln(1 + exp(x)) without overflow
    i = ispec * sp * sp * (1.0 + lam * np.asarray(vds, dtype=float))
    return i if vdx is None else i * np.tanh(np.asarray(vds, dtype=float) / vdx)


def pass_gm(current, vds, ispec, vt_p, n_p, lam, ut):
    """gm (S) of the model's pass device in saturation at the given drain current (A)."""
    per = ispec * (1.0 + lam * vds)
    sp = np.sqrt(current / per)                    # ln(1 + exp(x))
    sig = -np.expm1(-sp)                           # 1 / (1 + exp(-x)) = 1 - exp(-sp)
    return float(per * 2.0 * sp * sig / (2.0 * n_p * ut))


def pass_device(vsg, i_a, vds_a, i_b, vds_b, ut, i_lo=5e-5, i_hi=4e-3, max_rel_rms=0.08):
    """ispec, vt_p, n_p, lambda from the drain current against vsg at drain voltages vds_a and
    vds_b, fitted in log current over i_lo .. i_hi (the loads' range, 0.1 to 3 mA, with
    margin: fitted from 1 uA, gm at 0.1 mA came out 3 % high at tt)."""
    vsg, i_a, i_b = _vectors(vsg, i_a, i_b, what="pass device")
    if not vds_a > vds_b > 0:
        raise MeasurementError("pass device: vds_a must exceed vds_b, both positive")
    use = (i_a > i_lo) & (i_a < i_hi) & (i_b > i_lo) & (i_b < i_hi)
    if use.sum() < MIN_POINTS:
        raise MeasurementError(f"pass device: {use.sum()} points between {i_lo:g} and {i_hi:g} A")
    if np.any(np.diff(i_a[use]) <= 0):
        raise MeasurementError("pass device: the drain current must rise with vsg")
    v = np.concatenate((vsg[use], vsg[use]))
    d = np.concatenate((np.full(use.sum(), vds_a), np.full(use.sum(), vds_b)))
    y = np.log(np.concatenate((i_a[use], i_b[use])))

    def resid(p):
        log_is, vt, n, lam = p
        return np.log(pass_current(v, d, np.exp(log_is), vt, n, lam, ut)) - y

    k = int(np.argmin(np.abs(i_a - 1e-3)))
    fit = least_squares(resid, [np.log(i_a[k] / 4.0), vsg[k] - 0.3, 1.3, 0.05],
                        bounds=([-30, -1.0, 0.5, -0.5], [5, 3.0, 5.0, 2.0]))
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    if rms > max_rel_rms:
        raise MeasurementError(f"pass device: residual {rms:.3g} in log current, above {max_rel_rms}")
    log_is, vt, n, lam = fit.x
    return {"ispec": float(np.exp(log_is)), "vt_p": float(vt), "n_p": float(n),
            "lambda": float(lam), "rms_log": rms}


def triode_edge(vds, i, vsg, params, ut, max_rel_rms=0.05):
    """vdx (V) from the drain current against vds at one vsg, the other pass parameters given."""
    vds, i = _vectors(vds, i, what="triode edge")
    if vds[0] <= 0:
        raise MeasurementError("triode edge: vds must be positive")
    sat = pass_current(vsg, vds, params["ispec"], params["vt_p"], params["n_p"],
                       params["lambda"], ut)
    ratio = i / sat
    if ratio[0] > 0.9:
        raise MeasurementError("triode edge: the sweep does not reach into the triode region")

    def resid(p):
        return (sat * np.tanh(vds / p[0]) - i) / sat

    fit = least_squares(resid, [0.2], bounds=([1e-3], [5.0]))
    rms = _rms_rel(fit.fun, 1.0)
    if rms > max_rel_rms:
        raise MeasurementError(f"triode edge: residual {rms:.3g} of i_sat, above {max_rel_rms}")
    return {"vdx": float(fit.x[0])}


def series_rc(f, z, max_rel_rms=0.05):
    """rz (Ohm) and cc (F) of Z = rz + 1/(j w cc), each from a least-squares fit over the sweep:
    rz the weighted mean of Re Z where it is at least a tenth of |Z|, cc from Im Z = -1/(w cc)."""
    f, zr, zi = _vectors(f, np.real(z), np.imag(z), what="series RC")
    if np.any(f <= 0):
        raise MeasurementError("series RC: frequencies must be positive")
    x = -1.0 / (2.0 * np.pi * f)
    if np.any(zi >= 0):
        raise MeasurementError("series RC: Im Z must be negative (a capacitor) over the sweep")
    inv_cc = float(np.dot(x, zi) / np.dot(x, x))
    res_i = _rms_rel((zi - inv_cc * x) / x, inv_cc)
    heavy = zr >= 0.1 * np.abs(zr + 1j * zi)
    if heavy.sum() < 3:
        raise MeasurementError("series RC: Re Z is under a tenth of |Z| everywhere: no resistor")
    rz = float(np.mean(zr[heavy]))
    res_r = _rms_rel(zr[heavy] - rz, rz)
    if rz <= 0 or max(res_i, res_r) > max_rel_rms:
        raise MeasurementError(f"series RC: residual {max(res_i, res_r):.3g}, above {max_rel_rms}")
    return {"rz": rz, "cc": 1.0 / inv_cc}


def shunt_capacitance(f, i, f_hi=3e5, max_rel_rms=0.05):
    """C (F) from the AC current i (A, for 1 V) into a capacitance to ground: Im i = 2 pi f C,
    a least-squares line through the origin over the sweep up to f_hi. (The compensation's
    substrate capacitance lies partly along Rz, where the drive falls above a few 100 kHz: its
    whole is read below that.)"""
    f, ir, ii = _vectors(f, np.real(i), np.imag(i), what="shunt capacitance")
    if np.any(f <= 0):
        raise MeasurementError("shunt capacitance: frequencies must be positive")
    use = f <= f_hi
    if use.sum() < 3:
        raise MeasurementError(f"shunt capacitance: under 3 points up to {f_hi:g} Hz")
    f, ii = f[use], ii[use]
    w = 2.0 * np.pi * f
    if np.any(ii <= 0):
        raise MeasurementError("shunt capacitance: Im i must be positive (a capacitor) over the sweep")
    c = float(np.dot(w, ii) / np.dot(w, w))
    rms = _rms_rel((ii - c * w) / w, c)
    if rms > max_rel_rms:
        raise MeasurementError(f"shunt capacitance: residual {rms:.3g}, above {max_rel_rms}")
    return c


def boost_clamp(vsg, i):
    """iboost (A), vsg_pre (V), vbs (V) from the current the boost pulls out of the gate against
    vsg: its greatest pull, the level where the pull crosses zero downwards, and the width that
    gives the model's tanh the measured slope there."""
    vsg, i = _vectors(vsg, i, what="boost clamp")
    sign = np.sign(i)
    k = np.flatnonzero((sign[:-1] > 0) & (sign[1:] <= 0))
    if len(k) != 1:
        raise MeasurementError(f"boost clamp: the pull must cross zero once, downwards "
                               f"({len(k)} falling crossings)")
    k = int(k[0])
    vsg_pre = vsg[k] - i[k] * (vsg[k + 1] - vsg[k]) / (i[k + 1] - i[k])
    iboost = float(i[: k + 1].max())
    if iboost <= 0:
        raise MeasurementError("boost clamp: no pull before the crossing")
    lo, hi = max(k - 2, 0), min(k + 3, len(vsg) - 1)
    slope = (i[hi] - i[lo]) / (vsg[hi] - vsg[lo])
    if slope >= 0:
        raise MeasurementError("boost clamp: the pull does not fall through vsg_pre")
    return {"iboost": iboost, "vsg_pre": float(vsg_pre), "vbs": float(iboost / -slope)}


def start_time(t, i, t_enable, band=0.05):
    """tau_b (s): the time constant of a first-order rise that enters the +-5% band around the
    final value when the current last does, counted from t_enable (t_5% = 3 tau_b). The final
    value is the mean of the last 5% of the record. The start-up's kick overshoots, so the last
    entry into the band, not a first crossing, is what says the bias has started."""
    t, i = _vectors(t, i, what="start time")
    if not t[0] < t_enable < t[-1]:
        raise MeasurementError("start time: the enable lies outside the record")
    before = i[t <= t_enable]
    tail = i[t >= t[-1] - 0.05 * (t[-1] - t[0])]
    i0, i1 = float(before.mean()), float(tail.mean())
    if i1 - i0 <= 0:
        raise MeasurementError("start time: the current does not rise after the enable")
    if np.ptp(tail) > band * (i1 - i0):
        raise MeasurementError("start time: the current has not settled by the end of the record")
    outside = np.flatnonzero(np.abs(i - i1) > band * (i1 - i0))
    k = int(outside[-1])
    if t[k] <= t_enable:
        raise MeasurementError("start time: the current is inside its band before the enable")
    level = i1 + np.sign(i[k] - i1) * band * (i1 - i0)
    t_in = t[k] + (level - i[k]) / (i[k + 1] - i[k]) * (t[k + 1] - t[k])
    return {"tau_b": float((t_in - t_enable) / 3.0)}
