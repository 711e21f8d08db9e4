# ------------------------------------------------------------------------------
# parameters.py : chain parameters from the block runs of a corner
# ------------------------------------------------------------------------------

import numpy as np

from model import blocks, fit
from model.comparator import comparator_runs
from model.chain import Chain

# Forced drive of the step run, about half of full scale at DET.
STEP_DRIVE = 0.3

DRIVE_AMPLITUDES = {"low": (0.030, 0.050), "high": (0.150, 0.250)}

# Fit bands.  The stages' poles lie near 100 MHz and their gains are flat
# below, so their fits start at 1 MHz; the coupling corners near 0.4 MHz need
# the decade below.  Above 100 MHz the gate capacitance falls as stage 1's
# gain rolls off, which the attenuator's fixed Cp does not follow, so its fit
# stops there and keeps the in-band level.
STAGE_BAND = (1e6, 1e9)
COUPLING_BAND = (0.1e6, 300e6)
ATTENUATOR_BAND = (0.1e6, 100e6)


def stage_ratio(gains, output, source):
    return gains[output] / gains[source]


def measure(corner):
    """Run every block run of CORNER and return (Chain, report of the fits)."""
    nets = blocks.Nets(corner.netlist.read_text())
    ut = fit.thermal_voltage(corner.temp)
    report = {}

    # Rest levels, small-signal stages and noise
    linear = blocks.linear(corner, nets)
    low = linear["gains"]["low"]
    high = linear["gains"]["high"]
    frequency = low["frequency"]

    def inside(band):
        return (frequency >= band[0]) & (frequency <= band[1])

    kept = inside(ATTENUATOR_BAND)
    attenuator, residual = fit.fit_attenuator(frequency[kept], low["gate"][kept], high["gate"][kept])
    report["attenuator"] = (attenuator, residual)
    for name, output, source, kind, band in (
        ("stage1", "stage1", "gate", "poles_zero", STAGE_BAND),
        ("coupling1", "coupled1", "stage1", "highpass", COUPLING_BAND),
        ("stage2", "stage2", "coupled1", "lowpass", STAGE_BAND),
        ("coupling2", "rectifier", "stage2", "highpass", COUPLING_BAND),
    ):
        kept = inside(band)
        report[name] = fit.fit_stage(frequency[kept], stage_ratio(low, output, source)[kept], kind)

    # Rectifier law and filter diode
    law = blocks.law(corner, nets)
    diode, residual = fit.fit_diode(law["added"], law["diode_det"], ut)
    report["diode"] = (diode, residual)
    specific, threshold, slope, _ = diode
    current = fit.ekv_current(law["det"], specific, threshold, slope, ut)
    rest = float(np.median(law["vr"]))
    rectifier, residual = fit.fit_rectifier(law["drive"], current, rest, ut)
    report["rectifier"] = (rectifier, residual)

    # Filter poles
    step = blocks.step(corner, STEP_DRIVE)
    (slow, fast, _), residual = fit.fit_two_pole(step["time"], step["det"] - step["rep"], step["start"])
    report["poles"] = ((slow, fast), residual)

    chain = Chain(
        temp=corner.temp,
        attenuator=attenuator,
        stage1=report["stage1"][0],
        coupling1=report["coupling1"][0],
        stage2=report["stage2"][0],
        coupling2=report["coupling2"][0],
        saturation=10.0,        # fitted below, once the linear gain is known
        rest=rest,
        rectifier=rectifier,
        diode=(specific, threshold, slope),
        poles=(slow, fast),
        replica_offset_mv=linear["levels"]["offset_mv"],
    )

    # Compression at the rectifier gates
    linear_peaks, measured_rms = [], []
    for name, amplitudes in DRIVE_AMPLITUDES.items():
        applied, rms = blocks.drive(corner, name, amplitudes)
        for amplitude, value in zip(applied, rms):
            linear_peaks.append(0.5 * amplitude * abs(chain.gain(blocks.RIPPLE_HZ, name)))
            measured_rms.append(value)
    saturation, residual = fit.fit_compression(linear_peaks, measured_rms)
    chain.saturation = saturation
    report["saturation"] = (saturation, residual)

    # Noise, an estimate from .noise
    detector = linear["detector_noise"]
    chain.detector_noise_mv = 1000.0 * fit.integrate_density(
        detector["frequency"], detector["onoise_spectrum"], 1e4, 1e9)
    amplifier = linear["amplifier_noise"]
    chain.amplifier_noise_density = float(np.interp(
        np.log(blocks.RIPPLE_HZ), np.log(amplifier["frequency"]), amplifier["inoise_spectrum"]))

    # Comparator, at REP's level
    found = comparator_runs(corner, linear["levels"]["rep_v"])
    chain.comparator_offset_mv = found["offset_mv"]
    chain.comparator_noise_mv = found["noise_mv_rms"]
    report["comparator"] = found

    report["levels"] = linear["levels"]
    return chain, report
