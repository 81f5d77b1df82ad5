"""The model's fits against sweeps with known answers, and against garbled sweeps."""

import numpy as np
import pytest

from rutile_wake import MeasurementError
from rutile_wake import model_fit as mf

UT = mf.thermal_voltage(27.0)


def test_thermal_voltage():
    assert mf.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert mf.thermal_voltage(-40.0) < mf.thermal_voltage(85.0)


# --- amplifier --------------------------------------------------------------------------------

def clipped_line(vd, gm, islew, vd0, i0):
    """A degenerated pair: linear with slope gm, clipped at +-islew about i0."""
    return np.clip(gm * (vd - vd0), -islew, islew) + i0


def test_amplifier_transfer_known_slope_and_limits():
    vd = np.linspace(-1.2, 1.2, 601)
    fit = mf.amplifier_transfer(vd, clipped_line(vd, 55e-6, 27e-6, 0.004, -0.2e-6))
    assert fit["gm1"] == pytest.approx(55e-6, rel=1e-3)
    assert fit["islew"] == pytest.approx(27e-6, rel=1e-3)
    assert fit["vd0"] == pytest.approx(0.004, abs=5e-4)


def test_amplifier_transfer_sign_and_reach():
    vd = np.linspace(-1.2, 1.2, 601)
    with pytest.raises(MeasurementError, match="does not rise"):
        mf.amplifier_transfer(vd, -clipped_line(vd, 55e-6, 27e-6, 0.0, 0.0))
    narrow = np.linspace(-0.3, 0.3, 151)  # the limits are not reached
    with pytest.raises(MeasurementError, match="limit"):
        mf.amplifier_transfer(narrow, clipped_line(narrow, 55e-6, 27e-6, 0.0, 0.0))


def output_curve(vsg, ro1, vsg_m, vdm, islew):
    return (vsg - vsg_m) / ro1 - 0.5 * islew * (1 - np.tanh(vsg / vdm))


def test_amplifier_output_known_line_and_knee():
    vsg = np.linspace(0.5, 1.9, 281)
    fit = mf.amplifier_output(vsg, output_curve(vsg, 4.8e6, 1.45, 0.29, 36e-6), 36e-6)
    assert fit["ro1"] == pytest.approx(4.8e6, rel=1e-3)
    assert fit["vsg_m"] == pytest.approx(1.45, abs=1e-3)
    assert fit["vdm"] == pytest.approx(0.29, rel=1e-2)


def test_amplifier_output_sharp_knee():
    # a knee of 0.196 V with the balance at 1.333 V (the amplifier with the line feed-forward
    # at tt): a single start at 0.1 V stopped in a local minimum, 5 % off
    vsg = np.linspace(0.5, 1.9, 281)
    fit = mf.amplifier_output(vsg, output_curve(vsg, 3.43e6, 1.333, 0.196, 28e-6), 28e-6)
    assert fit["ro1"] == pytest.approx(3.43e6, rel=1e-3)
    assert fit["vsg_m"] == pytest.approx(1.333, abs=1e-3)
    assert fit["vdm"] == pytest.approx(0.196, rel=1e-2)


def test_amplifier_output_needs_one_rising_crossing():
    vsg = np.linspace(0.5, 1.9, 281)
    with pytest.raises(MeasurementError, match="cross zero"):
        mf.amplifier_output(vsg, -output_curve(vsg, 4.8e6, 1.45, 0.29, 36e-6), 36e-6)
    with pytest.raises(MeasurementError, match="cross zero"):
        mf.amplifier_output(vsg, np.full_like(vsg, 1e-7), 36e-6)


def test_transconductance_pole_known():
    f = np.logspace(5, 8, 31)
    f1 = 37e6
    g = 55e-6 / (1 + 1j * f / f1)
    fit = mf.transconductance_pole(f, g)
    assert fit["tau1"] == pytest.approx(1 / (2 * np.pi * f1), rel=1e-3)


def test_transconductance_pole_refuses_a_lead():
    f = np.logspace(5, 8, 31)
    with pytest.raises(MeasurementError, match="leads"):
        mf.transconductance_pole(f, 55e-6 * (1 + 1j * f / 37e6))


# --- pass device --------------------------------------------------------------------------------

PASS = dict(ispec=40e-6, vt_p=0.59, n_p=1.5, lam=0.04)


def pass_sweep():
    vsg = np.linspace(0, 2.2, 441)
    i_a = mf.pass_current(vsg, 2.1, PASS["ispec"], PASS["vt_p"], PASS["n_p"], PASS["lam"], UT)
    i_b = mf.pass_current(vsg, 1.8, PASS["ispec"], PASS["vt_p"], PASS["n_p"], PASS["lam"], UT)
    return vsg, i_a, i_b


def test_pass_device_known_parameters():
    vsg, i_a, i_b = pass_sweep()
    fit = mf.pass_device(vsg, i_a, 2.1, i_b, 1.8, UT)
    assert fit["ispec"] == pytest.approx(PASS["ispec"], rel=1e-3)
    assert fit["vt_p"] == pytest.approx(PASS["vt_p"], abs=1e-3)
    assert fit["n_p"] == pytest.approx(PASS["n_p"], rel=1e-3)
    assert fit["lambda"] == pytest.approx(PASS["lam"], rel=1e-2)


def test_pass_device_swapped_drain_voltages_refused():
    vsg, i_a, i_b = pass_sweep()
    with pytest.raises(MeasurementError, match="vds_a must exceed"):
        mf.pass_device(vsg, i_b, 1.8, i_a, 2.1, UT)


def test_pass_device_garbled():
    vsg, i_a, i_b = pass_sweep()
    noisy = i_a * np.exp(np.random.default_rng(1).normal(0, 0.3, len(i_a)))
    with pytest.raises(MeasurementError):
        mf.pass_device(vsg, noisy, 2.1, i_b, 1.8, UT)
    bad = i_a.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        mf.pass_device(vsg, bad, 2.1, i_b, 1.8, UT)
    with pytest.raises(MeasurementError, match="one length"):
        mf.pass_device(vsg, i_a[:-1], 2.1, i_b, 1.8, UT)


def test_pass_gm_matches_the_derivative():
    vsg = np.linspace(0.5, 1.5, 20001)
    i = mf.pass_current(vsg, 2.1, PASS["ispec"], PASS["vt_p"], PASS["n_p"], PASS["lam"], UT)
    for target in (1e-4, 3e-3):
        k = int(np.argmin(np.abs(i - target)))
        numeric = np.gradient(i, vsg)[k]
        gm = mf.pass_gm(i[k], 2.1, PASS["ispec"], PASS["vt_p"], PASS["n_p"], PASS["lam"], UT)
        assert gm == pytest.approx(numeric, rel=1e-3)
    assert mf.pass_gm(3e-3, 2.1, PASS["ispec"], PASS["vt_p"], PASS["n_p"], PASS["lam"], UT) > \
        mf.pass_gm(1e-4, 2.1, PASS["ispec"], PASS["vt_p"], PASS["n_p"], PASS["lam"], UT)


def test_triode_edge_known():
    params = {"ispec": PASS["ispec"], "vt_p": PASS["vt_p"], "n_p": PASS["n_p"],
              "lambda": PASS["lam"]}
    vds = np.linspace(0.005, 1.2, 240)
    i = mf.pass_current(1.2, vds, PASS["ispec"], PASS["vt_p"], PASS["n_p"], PASS["lam"], UT,
                        vdx=0.22)
    assert mf.triode_edge(vds, i, 1.2, params, UT)["vdx"] == pytest.approx(0.22, rel=1e-3)
    with pytest.raises(MeasurementError, match="triode"):
        mf.triode_edge(vds[100:], i[100:], 1.2, params, UT)


# --- compensation -------------------------------------------------------------------------------

def test_series_rc_known():
    f = np.logspace(4, np.log10(3e6), 80)
    z = 15.7e3 + 1 / (1j * 2 * np.pi * f * 3.46e-12)
    fit = mf.series_rc(f, z)
    assert fit["rz"] == pytest.approx(15.7e3, rel=1e-6)
    assert fit["cc"] == pytest.approx(3.46e-12, rel=1e-6)


def test_series_rc_refuses_an_inductor_and_no_resistor():
    f = np.logspace(4, np.log10(3e6), 80)
    with pytest.raises(MeasurementError, match="negative"):
        mf.series_rc(f, 15.7e3 + 1j * 2 * np.pi * f * 1e-6)
    with pytest.raises(MeasurementError, match="no resistor"):
        mf.series_rc(f, 1 / (1j * 2 * np.pi * f * 3.46e-12))


def test_shunt_capacitance_known_and_sign():
    f = np.logspace(4, np.log10(3e6), 80)
    i = 1j * 2 * np.pi * f * 0.12e-12
    assert mf.shunt_capacitance(f, i) == pytest.approx(0.12e-12, rel=1e-6)
    with pytest.raises(MeasurementError, match="positive"):
        mf.shunt_capacitance(f, -i)


# --- boost and bias ----------------------------------------------------------------------------

def test_boost_clamp_known():
    vsg = np.linspace(0, 1.6, 321)
    i = 52e-6 * np.tanh((0.606 - vsg) / 0.5)
    fit = mf.boost_clamp(vsg, i)
    assert fit["vsg_pre"] == pytest.approx(0.606, abs=1e-3)
    assert fit["iboost"] == pytest.approx(52e-6 * np.tanh(0.606 / 0.5), rel=1e-3)
    # slope at the crossing is iboost/vbs of the fitted tanh
    assert fit["iboost"] / fit["vbs"] == pytest.approx(52e-6 / 0.5, rel=1e-2)


def test_boost_clamp_refuses_a_push():
    vsg = np.linspace(0, 1.6, 321)
    with pytest.raises(MeasurementError, match="downwards"):
        mf.boost_clamp(vsg, -52e-6 * np.tanh((0.606 - vsg) / 0.5))


def test_start_time_first_order():
    t = np.linspace(0, 1.5e-6, 3001)
    tau = 60e-9
    i = np.where(t > 110e-9, 20e-6 * (1 - np.exp(-(t - 110e-9) / tau)), 0.0)
    assert mf.start_time(t, i, 110e-9)["tau_b"] == pytest.approx(tau, rel=1e-2)


def test_start_time_overshoot_counts_its_last_entry():
    t = np.linspace(0, 1.5e-6, 3001)
    x = np.clip(t - 110e-9, 0, None)
    # a kick to twice the final value that decays with 50 ns: |i - final| < 5% from
    # x = 50 ns * ln(20) = 150 ns on
    i = np.where(t > 110e-9, 20e-6 * (1 + np.exp(-x / 50e-9)) * (1 - np.exp(-x / 2e-9)), 0.0)
    fit = mf.start_time(t, i, 110e-9)
    assert fit["tau_b"] == pytest.approx(50e-9 * np.log(20) / 3, rel=2e-2)


def test_start_time_refuses_unsettled_and_falling():
    t = np.linspace(0, 1.5e-6, 3001)
    ramp = np.where(t > 110e-9, 20e-6 * (t - 110e-9) / 1e-6, 0.0)
    with pytest.raises(MeasurementError, match="settled"):
        mf.start_time(t, ramp, 110e-9)
    with pytest.raises(MeasurementError, match="does not rise"):
        mf.start_time(t, -np.where(t > 110e-9, 20e-6, 0.0), 110e-9)
    with pytest.raises(MeasurementError, match="outside"):
        mf.start_time(t, np.where(t > 110e-9, 20e-6, 0.0), 2e-6)


def test_too_few_points_and_unsorted():
    with pytest.raises(MeasurementError, match="points"):
        mf.series_rc(np.array([1e4, 1e5]), np.array([1 - 1j, 1 - 2j]))
    f = np.logspace(4, 6, 20)[::-1]
    with pytest.raises(MeasurementError, match="increase"):
        mf.series_rc(f, 15.7e3 + 1 / (1j * 2 * np.pi * f * 3.46e-12))
