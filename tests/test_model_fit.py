# ------------------------------------------------------------------------------
# test_model_fit.py : fits of the model against known laws
# ------------------------------------------------------------------------------


import numpy as np
import pytest

from model import fit

UT = fit.thermal_voltage(27.0)


# ==============================================================================
# EKV law
# ==============================================================================

def test_ekv_voltage_inverts_current():
    voltage = np.linspace(0.3, 1.2, 19)
    current = fit.ekv_current(voltage, 2e-7, 0.5, 1.4, UT)
    assert np.allclose(fit.ekv_voltage(current, 2e-7, 0.5, 1.4, UT), voltage, atol=1e-9)


def test_ekv_current_grows_with_voltage():
    assert fit.ekv_current(0.8, 2e-7, 0.5, 1.4, UT) > fit.ekv_current(0.7, 2e-7, 0.5, 1.4, UT)


# ==============================================================================
# Filter diode
# ==============================================================================

def diode_sweep(specific=3.5e-7, threshold=0.5, slope=1.5, quiescent=5e-6):
    added = np.arange(-3e-6, 20e-6, 0.25e-6)
    return added, fit.ekv_voltage(quiescent + added, specific, threshold, slope, UT)


def test_diode_fit_recovers_the_law():
    added, output = diode_sweep()
    (specific, threshold, slope, quiescent), residual = fit.fit_diode(added, output, UT)
    assert residual < 1e-4
    assert quiescent == pytest.approx(5e-6, rel=0.03)
    assert threshold == pytest.approx(0.5, abs=0.01)


def test_diode_fit_tells_quiescent_currents_apart():
    low = fit.fit_diode(*diode_sweep(quiescent=4e-6), UT)[0][3]
    high = fit.fit_diode(*diode_sweep(quiescent=8e-6), UT)[0][3]
    assert high / low == pytest.approx(2.0, rel=0.05)


def test_diode_fit_refuses_falling_or_garbled_sweeps():
    added, output = diode_sweep()
    with pytest.raises(fit.FitError):
        fit.fit_diode(added, output[::-1], UT)
    broken = output.copy()
    broken[4] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_diode(added, broken, UT)
    with pytest.raises(fit.FitError):
        fit.fit_diode(added[:3], output[:3], UT)
    with pytest.raises(fit.FitError):
        fit.fit_diode(added, output[:-1], UT)


# ==============================================================================
# Rectifier
# ==============================================================================

def rectifier_sweep(gain, threshold=0.58, slope=1.1, rest=0.648):
    drive = np.linspace(-0.6, 0.6, 61)
    current = gain * (fit.ekv_current(rest + drive / 2, 1.0, threshold, slope, UT)
                      + fit.ekv_current(rest - drive / 2, 1.0, threshold, slope, UT))
    return drive, current


def test_rectifier_fit_recovers_the_law():
    drive, current = rectifier_sweep(1.1e-6)
    (gain, threshold, slope), residual = fit.fit_rectifier(drive, current, 0.648, UT)
    assert residual < 1e-3
    assert gain == pytest.approx(1.1e-6, rel=0.05)
    assert threshold == pytest.approx(0.58, abs=0.005)


def test_rectifier_fit_sees_a_doubled_gain():
    drive, current = rectifier_sweep(2.2e-6)
    (gain, _, _), _ = fit.fit_rectifier(drive, current, 0.648, UT)
    assert gain == pytest.approx(2.2e-6, rel=0.05)


def test_rectifier_fit_refuses_bad_current():
    drive, current = rectifier_sweep(1e-6)
    current[10] = -1e-9
    with pytest.raises(fit.FitError):
        fit.fit_rectifier(drive, current, 0.648, UT)
    with pytest.raises(fit.FitError):
        fit.fit_rectifier(drive[:4], current[:4], 0.648, UT)


# ==============================================================================
# Filter poles
# ==============================================================================

def step_record(slow, fast, size, start=100e-9):
    time = np.arange(0, 3e-6, 2e-9)
    output = 0.8 + size * fit.two_pole_step(time - start, slow, fast) * (time > start)
    return time, output


def test_two_pole_fit_recovers_both_poles():
    time, output = step_record(300e-9, 60e-9, 0.25)
    (slow, fast, size), residual = fit.fit_two_pole(time, output, 100e-9)
    assert slow == pytest.approx(300e-9, rel=0.03)
    assert fast == pytest.approx(60e-9, rel=0.05)
    assert size == pytest.approx(0.25, rel=0.01)
    assert residual < 0.01


def test_two_pole_fit_orders_the_poles_either_way():
    time, output = step_record(60e-9, 300e-9, 0.25)
    (slow, fast, _), _ = fit.fit_two_pole(time, output, 100e-9)
    assert slow > fast
    assert slow == pytest.approx(300e-9, rel=0.03)


def test_two_pole_fit_keeps_the_sign_of_a_falling_step():
    time, output = step_record(300e-9, 60e-9, -0.1)
    (_, _, size), _ = fit.fit_two_pole(time, output, 100e-9)
    assert size == pytest.approx(-0.1, rel=0.02)


def test_two_pole_fit_refuses_a_flat_or_late_record():
    time = np.arange(0, 3e-6, 2e-9)
    with pytest.raises(fit.FitError):
        fit.fit_two_pole(time, np.full(time.size, 0.8), 100e-9)
    with pytest.raises(fit.FitError):
        fit.fit_two_pole(time + 1e-6, np.linspace(0, 1, time.size), 100e-9)


# ==============================================================================
# Stages and attenuator
# ==============================================================================

FREQUENCY = np.logspace(5, 8.5, 71)


def test_stage_fits_recover_gain_and_corner():
    (gain, corner), _ = fit.fit_stage(FREQUENCY, fit.highpass(FREQUENCY, 0.88, 4e5), "highpass")
    assert gain == pytest.approx(0.88, rel=0.005)
    assert corner == pytest.approx(4e5, rel=0.02)
    (gain, pole), _ = fit.fit_stage(FREQUENCY, fit.lowpass(FREQUENCY, 6.6, 8e7), "lowpass")
    assert gain == pytest.approx(6.6, rel=0.005)
    assert pole == pytest.approx(8e7, rel=0.02)


def test_stage_fit_with_two_poles_and_a_zero():
    frequency = np.logspace(6, 9, 61)
    truth = fit.poles_zero(frequency, 6.8, 9e7, 1.2e8, 1.4e8)
    (gain, pole, second, zero), residual = fit.fit_stage(frequency, truth, "poles_zero")
    assert residual < 0.01
    assert gain == pytest.approx(6.8, rel=0.005)
    assert pole <= second
    found = fit.poles_zero(50e6, gain, pole, second, zero)
    assert abs(found) == pytest.approx(abs(fit.poles_zero(50e6, 6.8, 9e7, 1.2e8, 1.4e8)), rel=0.002)


def test_stage_fit_refuses_unknown_kind_or_zero_response():
    with pytest.raises(fit.FitError):
        fit.fit_stage(FREQUENCY, fit.lowpass(FREQUENCY, 6.6, 8e7), "bandpass")
    with pytest.raises(fit.FitError):
        fit.fit_stage(FREQUENCY, np.zeros(FREQUENCY.size, dtype=complex), "lowpass")


def test_attenuator_fit_recovers_both_ranges():
    truth = (0.118, 2.5e6, 4.24, 2.5e6, 8e-10)
    low = fit.attenuator(FREQUENCY, *truth[:2])
    high = fit.attenuator(FREQUENCY, *truth)
    found, residual = fit.fit_attenuator(FREQUENCY, low, high)
    assert residual < 0.01
    assert found[0] == pytest.approx(0.118, rel=0.02)
    assert found[2] == pytest.approx(4.24, rel=0.02)
    in_band = np.argmin(np.abs(FREQUENCY - 20e6))
    ratio = abs(fit.attenuator(20e6, *found)) / abs(fit.attenuator(20e6, *found[:2]))
    assert ratio == pytest.approx(abs(high[in_band]) / abs(low[in_band]), rel=0.005)


def test_attenuator_high_range_is_smaller():
    assert abs(fit.attenuator(20e6, 0.1, 2e6, 4.0, 2e6, 1e-9)) < abs(fit.attenuator(20e6, 0.1, 2e6)) / 4


# ==============================================================================
# Compression
# ==============================================================================

def test_compression_fit_recovers_the_saturation():
    peaks = np.array([0.24, 0.40, 0.25, 0.42])
    rms = fit.compressed_rms(peaks, 0.6)
    saturation, residual = fit.fit_compression(peaks, rms)
    assert saturation == pytest.approx(0.6, rel=0.01)
    assert residual < 1e-6


def test_compression_fit_refuses_a_drive_above_its_linear_value():
    with pytest.raises(fit.FitError):
        fit.fit_compression([0.2, 0.3], [0.2, 0.3])
    with pytest.raises(fit.FitError):
        fit.fit_compression([0.2], [0.1])


# ==============================================================================
# Noise band
# ==============================================================================

def test_band_white_density():
    frequency = np.logspace(2, 11, 181)
    density = np.full_like(frequency, 10e-9)
    rms = fit.integrate_density(frequency, density, 1e3, 1e9)
    assert rms == pytest.approx(10e-9 * np.sqrt(1e9 - 1e3), rel=1e-9)


def test_band_flicker_density():
    frequency = np.logspace(2, 11, 181)
    density = np.sqrt(1e-12 / frequency)
    rms = fit.integrate_density(frequency, density, 1e3, 1e9)
    assert rms == pytest.approx(np.sqrt(1e-12 * np.log(1e6)), rel=1e-6)


def test_band_edges_between_points():
    frequency = np.array([1e3, 1e6, 1e9])
    density = np.array([20e-9, 20e-9, 20e-9])
    rms = fit.integrate_density(frequency, density, 2e5, 5e8)
    assert rms == pytest.approx(20e-9 * np.sqrt(5e8 - 2e5), rel=1e-9)


def test_band_refuses_garbled_spectrum_or_band():
    frequency = np.logspace(2, 11, 10)
    density = np.full_like(frequency, 1e-8)
    with pytest.raises(fit.FitError):
        fit.integrate_density(frequency, density, 1e3, 1e12)
    with pytest.raises(fit.FitError):
        fit.integrate_density(frequency, density, 1e9, 1e3)
    with pytest.raises(fit.FitError):
        fit.integrate_density(frequency[::-1], density, 1e3, 1e9)
    with pytest.raises(fit.FitError):
        fit.integrate_density(frequency, density[:5], 1e3, 1e9)
    with pytest.raises(fit.FitError):
        fit.integrate_density(frequency, -density, 1e3, 1e9)
