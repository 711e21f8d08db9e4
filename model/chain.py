# ------------------------------------------------------------------------------
# chain.py : equations of the ripple sensing chain
# ------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from model.fit import attenuator, ekv_current, ekv_voltage, highpass, lowpass, poles_zero, thermal_voltage

RANGES = ("low", "high")
SHAPES = ("sine", "triangle")


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Chain:
    """Parameters of one corner, each from a block run of that corner.

    Voltages in volts, currents in amperes, frequencies in hertz, times in
    seconds, offsets in millivolts.
    """

    temp: float
    attenuator: tuple           # (Cp/Cc, G/Cc, Catt/Cc, Gt/Cc, Ron Catt), rail to gate A - gate B
    stage1: tuple               # (gain, pole, pole, zero), gates to stage-1 outputs
    coupling1: tuple            # (gain, corner), stage-1 outputs to stage-2 gates
    stage2: tuple               # (gain, pole)
    coupling2: tuple            # (gain, corner), stage-2 outputs to rectifier gates
    saturation: float           # vd = Vs tanh(v / Vs) at the rectifier gates
    rest: float                 # VR, the rectifier gates' bias
    rectifier: tuple            # (k, threshold, slope): I = k (E(VR + vd/2) + E(VR - vd/2))
    diode: tuple                # (specific current, threshold, slope) of the filter diode
    poles: tuple                # (slow, fast) time constants of the two filter poles
    replica_offset_mv: float    # DET - REP at zero drive
    comparator_offset_mv: float = 0.0
    detector_noise_mv: float = 0.0      # DET - REP at rest, integrated
    amplifier_noise_density: float = 0.0  # rail-referred, V/rtHz at the ripple frequency
    comparator_noise_mv: float = 0.0
    lsb_mv: float = 3.0

    # ==========================================================================
    # Linear path
    # ==========================================================================

    def gain(self, frequency, range_name):
        """Complex gain from the rail to the rectifier gates, differential."""
        if range_name not in RANGES:
            raise ModelError(f"unknown range {range_name}")
        if range_name == "low":
            path = attenuator(frequency, *self.attenuator[:2])
        else:
            path = attenuator(frequency, *self.attenuator)
        return (path
                * poles_zero(frequency, *self.stage1)
                * highpass(frequency, *self.coupling1)
                * lowpass(frequency, *self.stage2)
                * highpass(frequency, *self.coupling2))

    # ==========================================================================
    # Drive at the rectifier gates over one ripple period
    # ==========================================================================

    def drive(self, amplitude, frequency, range_name, shape="sine", samples=512):
        """Differential drive over one period for a rail ripple of AMPLITUDE volts peak-to-peak."""
        phase = np.arange(samples) / samples
        if shape == "sine":
            rail = 0.5 * amplitude * np.sin(2 * np.pi * phase)
        elif shape == "triangle":
            rail = amplitude * (2 * np.abs(((phase + 0.25) % 1.0) - 0.5) - 0.5)
        else:
            raise ModelError(f"unknown ripple shape {shape}")
        spectrum = np.fft.rfft(rail)
        harmonics = np.arange(len(spectrum)) * frequency
        spectrum[0] = 0.0
        spectrum[1:] *= self.gain(harmonics[1:], range_name)
        linear = np.fft.irfft(spectrum, n=samples)
        return self.saturation * np.tanh(linear / self.saturation)

    # ==========================================================================
    # Rectifier and filter
    # ==========================================================================

    def filter_current(self, drive):
        gain, threshold, slope = self.rectifier
        ut = thermal_voltage(self.temp)
        return gain * (ekv_current(self.rest + drive / 2, 1.0, threshold, slope, ut)
                       + ekv_current(self.rest - drive / 2, 1.0, threshold, slope, ut))

    def filter_voltage(self, current):
        ut = thermal_voltage(self.temp)
        return ekv_voltage(current, *self.diode, ut)

    def output_mv(self, amplitude, frequency=20e6, range_name="low", shape="sine"):
        """Settled DET - REP in mV; the two poles pass the mean filter current."""
        mean = self.filter_current(self.drive(amplitude, frequency, range_name, shape)).mean()
        rest = self.filter_current(np.zeros(1))[0]
        return 1000.0 * (self.filter_voltage(mean) - self.filter_voltage(rest)) + self.replica_offset_mv

    def transfer(self, amplitudes, frequency=20e6, range_name="low", shape="sine"):
        return np.array([self.output_mv(a, frequency, range_name, shape) for a in amplitudes])

    def local_slope(self, amplitude, range_name="low", step=0.5e-3):
        """mV of DET - REP per mVpp of ripple about AMPLITUDE."""
        upper = self.output_mv(amplitude + step, range_name=range_name)
        lower = self.output_mv(amplitude - step, range_name=range_name)
        return (upper - lower) / (2 * step * 1000)

    def step_response(self, time):
        """Share of a settled step reached after TIME, from the two filter poles."""
        slow, fast = self.poles
        time = np.maximum(np.asarray(time, dtype=float), 0.0)
        return 1.0 - (slow * np.exp(-time / slow) - fast * np.exp(-time / fast)) / (slow - fast)

    # ==========================================================================
    # Noise, an estimate from .noise
    # ==========================================================================

    def noise_bandwidth(self):
        """Equivalent noise bandwidth of the two real filter poles."""
        slow, fast = self.poles
        return 1.0 / (4.0 * (slow + fast))

    def noise_mv(self, amplitude=0.030, range_name="low"):
        """RMS noise at the comparator input, DET - THR, in mV.

        Amplifier noise about the ripple frequency moves the detected
        amplitude; its in-phase part within the filter bandwidth gives
        sigma(App) = 2 e_n sqrt(2 B).  The rectifier, filter and replica noise
        at rest and the comparator's input pair add in power.
        """
        bandwidth = self.noise_bandwidth()
        ripple_mvpp = 2.0 * self.amplifier_noise_density * math.sqrt(2.0 * bandwidth) * 1000.0
        amplitude_mv = self.local_slope(amplitude, range_name) * ripple_mvpp
        return math.sqrt(amplitude_mv ** 2 + self.detector_noise_mv ** 2 + self.comparator_noise_mv ** 2)

    # ==========================================================================
    # Trim
    # ==========================================================================

    def reads_fail(self, output_mv, code, shift_mv=0.0, half_step=False, noise_mv=0.0):
        """FAIL at the comparator for DET - REP = OUTPUT_MV at CODE."""
        threshold = (code + (0.5 if half_step else 0.0)) * self.lsb_mv + shift_mv + self.comparator_offset_mv
        return output_mv + noise_mv > threshold

    def trim_code(self, output_mv, shift_mv=0.0, noise=None):
        """The trim search at OUTPUT_MV: MSB first with TRIM's half step, then plus one."""
        code = 0
        trial = 32
        draws = iter(noise if noise is not None else ())
        while trial:
            candidate = code | trial
            if self.reads_fail(output_mv, candidate, shift_mv, True, next(draws, 0.0)):
                code = candidate
            trial >>= 1
        if code == 63:
            return 63
        if code == 0 and not self.reads_fail(output_mv, 0, shift_mv, True, next(draws, 0.0)):
            return 0
        return code + 1

    def trip_amplitude(self, code, shift_mv=0.0, range_name="low", low=0.001, high=0.060):
        """Ripple amplitude (mVpp) at which CODE trips in mission mode."""
        from scipy import optimize

        target = code * self.lsb_mv + shift_mv + self.comparator_offset_mv

        def error(amplitude):
            return self.output_mv(amplitude, range_name=range_name) - target

        if error(low) > 0 or error(high) < 0:
            raise ModelError(f"code {code} trips outside {low * 1000:.0f} to {high * 1000:.0f} mVpp")
        return 1000.0 * optimize.brentq(error, low, high, xtol=1e-7)
