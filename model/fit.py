# ------------------------------------------------------------------------------
# fit.py : parameter fits to the block runs
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy import optimize

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def _checked(*arrays, least=3):
    found = [np.asarray(array, dtype=float) for array in arrays]
    length = len(found[0])
    for array in found:
        if array.ndim != 1 or len(array) != length:
            raise FitError("arrays of unequal length")
        if not np.all(np.isfinite(array)):
            raise FitError("values not finite")
    if length < least:
        raise FitError(f"a fit needs at least {least} points, got {length}")
    return found


# ==============================================================================
# MOS law in every inversion level
# ==============================================================================
# I = Is ln^2(1 + exp((V - Vt) / (2 n Ut))), the EKV interpolation, which is
# square-law in strong inversion and exponential in weak inversion.

def ekv_current(voltage, specific, threshold, slope, ut):
    x = (np.asarray(voltage, dtype=float) - threshold) / (2.0 * slope * ut)
    return specific * np.logaddexp(0.0, x) ** 2


def ekv_voltage(current, specific, threshold, slope, ut):
    root = np.sqrt(np.asarray(current, dtype=float) / specific)
    return threshold + 2.0 * slope * ut * (root + np.log(-np.expm1(-root)))


# ==============================================================================
# Filter diode
# ==============================================================================

def fit_diode(added, output, ut):
    """Filter-diode law from DET against current added at the filter node.

    Returns (specific current, threshold, slope factor, quiescent current):
    DET = V(Iq + added) with V the inverse EKV law.
    """
    added, output = _checked(added, output, least=6)
    order = np.argsort(added)
    added, output = added[order], output[order]
    if np.any(np.diff(output) <= 0):
        raise FitError("filter-diode sweep is not monotonic")
    micro = 1e-6

    # Currents in uA and the specific current as its logarithm keep the
    # four parameters on similar scales for the solver.
    def law(current, log_specific, threshold, slope, quiescent):
        total = np.maximum(quiescent + current / micro, 1e-9) * micro
        return ekv_voltage(total, 10.0 ** log_specific, threshold, slope, ut)

    lowest = -added[0] / micro
    start = (-6.5, output[0] - 0.1, 1.3, lowest + 2.0)
    bounds = ([-10.0, 0.0, 1.0, lowest + 1e-3], [-3.0, 1.5, 3.0, lowest + 100.0])
    start = tuple(min(max(value, low + 1e-6), high - 1e-6) for value, low, high in zip(start, *bounds))
    try:
        found, _ = optimize.curve_fit(law, added, output, p0=start, bounds=bounds, maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"filter-diode fit failed: {error}") from None
    residual = np.max(np.abs(law(added, *found) - output))
    log_specific, threshold, slope, quiescent = found
    return (float(10.0 ** log_specific), float(threshold), float(slope), float(quiescent * micro)), float(residual)


# ==============================================================================
# Full-wave rectifier
# ==============================================================================

def fit_rectifier(drive, current, rest, ut):
    """Rectifier law from the filter current against differential drive.

    I = k (E(VR + vd/2) + E(VR - vd/2)), with E the EKV law of one device
    of the pair at unit specific current.  Returns (k, threshold, slope).
    """
    drive, current = _checked(drive, current, least=6)
    if np.any(current <= 0):
        raise FitError("rectifier current not positive")

    def law(vd, gain, threshold, slope):
        return gain * (ekv_current(rest + vd / 2, 1.0, threshold, slope, ut)
                       + ekv_current(rest - vd / 2, 1.0, threshold, slope, ut))

    start = (current.min() / 2.0, rest, 1.3)
    bounds = ([1e-12, rest - 0.5, 1.0], [1e-2, rest + 0.5, 3.0])
    try:
        found, _ = optimize.curve_fit(law, drive, current, p0=start, bounds=bounds,
                                      sigma=current, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"rectifier fit failed: {error}") from None
    residual = np.max(np.abs(law(drive, *found) / current - 1.0))
    return tuple(float(value) for value in found), float(residual)


# ==============================================================================
# Filter poles
# ==============================================================================

def two_pole_step(time, tau_slow, tau_fast):
    """Unit step response of two real poles, tau_slow > tau_fast."""
    time = np.maximum(np.asarray(time, dtype=float), 0.0)
    if abs(tau_slow - tau_fast) < 1e-3 * tau_slow:
        tau_fast = tau_slow * 0.999
    return 1.0 - (tau_slow * np.exp(-time / tau_slow) - tau_fast * np.exp(-time / tau_fast)) / (tau_slow - tau_fast)


def fit_two_pole(time, output, start):
    """Poles (slow, fast) and final value of a step applied at START."""
    time, output = _checked(time, output, least=10)
    before = output[time <= start]
    if len(before) == 0:
        raise FitError("no samples before the step")
    base = before[-1]
    after = time > start
    elapsed, rise = time[after] - start, output[after] - base
    final = rise[-max(3, len(rise) // 20):].mean()
    if abs(final) < 1e-6:
        raise FitError("the step moved nothing")

    def law(t, tau_slow, tau_fast, size):
        return size * two_pole_step(t, tau_slow, tau_fast)

    span = elapsed[-1]
    try:
        found, _ = optimize.curve_fit(law, elapsed, rise, p0=(span / 10, span / 40, final),
                                      bounds=([1e-10, 1e-11, -10], [span, span, 10]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"two-pole fit failed: {error}") from None
    slow, fast, size = found
    if fast > slow:
        slow, fast = fast, slow
    residual = np.max(np.abs(law(elapsed, *found) - rise)) / abs(size)
    return (float(slow), float(fast), float(size)), float(residual)


# ==============================================================================
# Small-signal stages
# ==============================================================================

def highpass(frequency, gain, corner):
    ratio = 1j * np.asarray(frequency, dtype=float) / corner
    return gain * ratio / (1.0 + ratio)


def lowpass(frequency, gain, pole):
    return gain / (1.0 + 1j * np.asarray(frequency, dtype=float) / pole)


def poles_zero(frequency, gain, pole, second_pole, zero):
    """Two poles and a left-half-plane zero, as stage 1 with its bleed sinks shows."""
    ratio = 1j * np.asarray(frequency, dtype=float)
    return gain * (1.0 + ratio / zero) / ((1.0 + ratio / pole) * (1.0 + ratio / second_pole))


def fit_stage(frequency, response, kind):
    """Gain and corner (highpass) or pole (lowpass) of one stage's response.

    RESPONSE is complex; the fit is on its magnitude in decibels.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    _checked(frequency, np.abs(response), least=8)
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise FitError("zero response")
    shape = {"highpass": highpass, "lowpass": lowpass, "poles_zero": poles_zero}.get(kind)
    if shape is None:
        raise FitError(f"unknown stage kind {kind}")

    def law(f, *values):
        return 20 * np.log10(np.abs(shape(f, *values)))

    peak = magnitude.max()
    middle = frequency[np.argmax(magnitude)]
    low, high = frequency[0] / 100, frequency[-1] * 100
    if kind == "highpass":
        start, bounds = (peak, middle / 10), ([peak / 10, low], [peak * 10, high])
    elif kind == "lowpass":
        start, bounds = (peak, middle * 10), ([peak / 10, low], [peak * 10, high])
    else:
        start = (peak, middle * 50, middle * 100, middle * 150)
        bounds = ([peak / 10, low, low, low], [peak * 10, high, high, high])
    start = tuple(min(max(value, lower * 1.0001), upper * 0.9999) for value, lower, upper in zip(start, *bounds))
    try:
        found, _ = optimize.curve_fit(law, frequency, 20 * np.log10(magnitude), p0=start,
                                      bounds=bounds, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"{kind} fit failed: {error}") from None
    residual = np.max(np.abs(law(frequency, *found) - 20 * np.log10(magnitude)))
    if kind == "poles_zero" and found[1] > found[2]:
        found[1], found[2] = found[2], found[1]
    return tuple(float(value) for value in found), float(residual)


# ==============================================================================
# Input attenuator
# ==============================================================================
# Gate A sees Cc from the rail against Cp and the re-bias conductance G and,
# on the high range, Catt with its own re-bias conductance Gt through the
# range switch's Ron.  Admittances are taken per unit of Cc, so G and Gt are
# in 1/s and Ron Catt is a time constant.

def attenuator(frequency, parasitic, conductance, attenuation=0.0, own_conductance=0.0, switch_tau=0.0):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    branch = s * attenuation + own_conductance
    resistance = switch_tau / attenuation if attenuation > 0 else 0.0
    switched = branch / (1.0 + resistance * branch)
    return s / (s * (1.0 + parasitic) + conductance + switched)


def fit_attenuator(frequency, low, high):
    """(Cp/Cc, G/Cc) from the low range, then (Catt/Cc, Gt/Cc, Ron Catt) from the high range."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = np.asarray(low, dtype=complex), np.asarray(high, dtype=complex)
    _checked(frequency, np.abs(low), np.abs(high), least=8)
    if np.any(np.abs(low) <= 0) or np.any(np.abs(high) <= 0):
        raise FitError("zero attenuator response")

    def low_law(f, parasitic, conductance):
        return 20 * np.log10(np.abs(attenuator(f, parasitic, conductance)))

    flat = np.abs(low).max()
    try:
        (parasitic, conductance), _ = optimize.curve_fit(
            low_law, frequency, 20 * np.log10(np.abs(low)),
            p0=(1.0 / flat - 1.0, 2 * np.pi * 3e5), bounds=([0.0, 1.0], [10.0, 1e10]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"low-range attenuator fit failed: {error}") from None

    def high_law(f, attenuation, own_conductance, switch_tau):
        return 20 * np.log10(np.abs(attenuator(f, parasitic, conductance, attenuation, own_conductance, switch_tau)))

    try:
        found, _ = optimize.curve_fit(
            high_law, frequency, 20 * np.log10(np.abs(high)),
            p0=(4.0, conductance, 1e-9), bounds=([0.1, 0.0, 0.0], [50.0, 1e10, 1e-6]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"high-range attenuator fit failed: {error}") from None
    residual = max(np.max(np.abs(low_law(frequency, parasitic, conductance) - 20 * np.log10(np.abs(low)))),
                   np.max(np.abs(high_law(frequency, *found) - 20 * np.log10(np.abs(high)))))
    return tuple(float(v) for v in (parasitic, conductance, *found)), float(residual)


# ==============================================================================
# Compression
# ==============================================================================

def compressed_rms(peak, saturation, samples=256):
    """RMS of Vs tanh(peak sin / Vs) over one period."""
    phase = 2 * np.pi * np.arange(samples) / samples
    wave = saturation * np.tanh(np.outer(np.atleast_1d(peak), np.sin(phase)) / saturation)
    return np.sqrt(np.mean(wave ** 2, axis=1))


def fit_compression(linear_peak, measured_rms):
    """Saturation voltage Vs of vd = Vs tanh(v / Vs), from the RMS drive.

    The rectifier responds close to the mean square of its drive, so the
    RMS rather than the peak-to-peak value is matched.
    """
    linear_peak, measured_rms = _checked(linear_peak, measured_rms, least=2)
    if np.any(measured_rms <= 0) or np.any(linear_peak <= 0):
        raise FitError("drives must be positive")
    if np.any(measured_rms > linear_peak / np.sqrt(2) * 1.05):
        raise FitError("drive above its small-signal estimate")

    def error(saturation):
        return compressed_rms(linear_peak, saturation[0]) / measured_rms - 1.0

    try:
        found = optimize.least_squares(error, x0=[linear_peak.max()], bounds=([1e-3], [100.0]))
    except ValueError as failure:
        raise FitError(f"compression fit failed: {failure}") from None
    if not found.success:
        raise FitError("compression fit did not converge")
    saturation = float(found.x[0])
    return saturation, float(np.max(np.abs(error([saturation]))))


# ==============================================================================
# Noise
# ==============================================================================

def integrate_density(frequency, density, low, high):
    """RMS of a spectral DENSITY (per root hertz) integrated from LOW to HIGH."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise FitError("noise spectrum missing or garbled")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise FitError("noise density not finite or negative")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("noise frequencies not positive and increasing")
    if not 0 < low < high:
        raise FitError(f"bad noise band {low:.4g} to {high:.4g} Hz")
    if low < frequency[0] or high > frequency[-1]:
        raise FitError(f"noise band {low:.4g} to {high:.4g} Hz outside the analysis")

    # Each interval is integrated as a power law through its end points, so
    # white and 1/f stretches come out exact at the grid of a .noise run.
    power = np.maximum(density ** 2, 1e-300)
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(power)))
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    ratio = points[1:] / points[:-1]
    exponent = np.log(values[1:] / values[:-1]) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    area = values[:-1] * points[:-1] * np.where(flat, np.log(ratio), (ratio ** safe - 1) / safe)
    return math.sqrt(float(np.sum(area)))
