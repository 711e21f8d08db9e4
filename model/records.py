# ------------------------------------------------------------------------------
# records.py : long records of the chain from the model
# ------------------------------------------------------------------------------
"""Usage: python3 -m model.records RUN_FOLDER TRANSISTOR_CSV OUT_FOLDER PAGE

RUN_FOLDER holds the model bench's runs of `make model-records`: one
signoff --out folder a corner (tt, ss_cold, ff_hot) and one of mismatch
samples at tt (samples).  TRANSISTOR_CSV is the trim bench's mismatch record.
"""

import csv
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np

from model import bench
from model.chain import ModelError

CORNERS = ("tt", "ss_cold", "ff_hot")
SEED = 20261224
DRAWS = 10000
SPREAD_EDGES = np.arange(-3.0, 3.01, 0.25)


class RecordError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def load_chain(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"no chain record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    try:
        return bench.chain_from_record(record)
    except (bench.BenchError, TypeError, KeyError) as error:
        raise RecordError(f"{path}: {error}") from None


def corner_record(folder, corner):
    return pathlib.Path(folder) / corner / "spec" / "model" / corner / "chain.json"


def corner_chain(folder, corner):
    return load_chain(corner_record(folder, corner))


def bench_points(path):
    """(range, amplitude mVpp, model mV, transistor mV) of the model bench's comparison."""
    try:
        points = json.loads(pathlib.Path(path).read_text())["points"]
        rows = []
        for name in ("low", "high"):
            entry = points[name]
            for amplitude, model, transistor in zip(entry["amplitude_v"], entry["model_mv"], entry["transistor_mv"]):
                rows.append((name, 1000 * float(amplitude), float(model), float(transistor)))
    except (OSError, KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: no comparison points ({error})") from None
    if len(rows) != 10:
        raise RecordError(f"{path}: expected ten comparison points, found {len(rows)}")
    return rows


def sample_chains(folder):
    runs = sorted((pathlib.Path(folder) / "samples" / "spec" / "model").glob("*sample*/chain.json"))
    return [load_chain(path) for path in runs]


def transistor_samples(path):
    """Rows of the trim bench's mismatch record that gave figures."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"no transistor record {path}")
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row.get("trim_code") in (None, "", "failed"):
                continue
            try:
                rows.append({key: float(row[key]) for key in ("trim_code", "untrimmed_error_mvpp", "wrong_reads")})
            except (KeyError, ValueError):
                raise RecordError(f"{path}: garbled row {row}") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples with figures")
    return rows


# ==============================================================================
# Records of one corner
# ==============================================================================

def full_transfer(chain, count=50):
    rows = []
    for name, low, high in (("low", 0.010, 0.050), ("high", 0.050, 0.250)):
        for amplitude in np.linspace(low, high, count):
            rows.append((name, 1000 * amplitude, chain.output_mv(amplitude, range_name=name)))
    return rows


def flatness(chain, frequencies, points=(("low", 0.030), ("high", 0.150)), reference=5e6):
    rows = []
    for name, amplitude in points:
        base = chain.output_mv(amplitude, reference, name) - chain.replica_offset_mv
        if base <= 0:
            raise RecordError(f"no output at {reference / 1e6:g} MHz on the {name} range")
        for frequency in frequencies:
            output = chain.output_mv(amplitude, frequency, name) - chain.replica_offset_mv
            if output <= 0:
                raise RecordError(f"no output at {frequency / 1e6:g} MHz on the {name} range")
            rows.append((name, 1000 * amplitude, frequency / 1e6, output, 20 * math.log10(output / base)))
    return rows


def waveform(chain, points=(("low", (0.010, 0.030, 0.050)), ("high", (0.050, 0.150, 0.250)))):
    rows = []
    for name, amplitudes in points:
        for amplitude in amplitudes:
            sine = chain.output_mv(amplitude, range_name=name, shape="sine") - chain.replica_offset_mv
            triangle = chain.output_mv(amplitude, range_name=name, shape="triangle") - chain.replica_offset_mv
            if sine <= 0:
                raise RecordError(f"no output for a sine of {amplitude * 1000:g} mVpp")
            rows.append((name, 1000 * amplitude, sine, triangle, triangle / sine))
    return rows


# ==============================================================================
# Trimmed trip error over mismatch
# ==============================================================================

def rectifier_gain(chain):
    return abs(chain.gain(20e6, "low"))


def sigmas(samples):
    """Sample sigmas of the replica offset, comparator offset and relative gain."""
    if len(samples) < 2:
        raise RecordError("sigmas need at least two mismatch samples")
    gains = np.array([rectifier_gain(chain) for chain in samples])
    return {
        "replica_offset_mv": float(np.std([c.replica_offset_mv for c in samples], ddof=1)),
        "comparator_offset_mv": float(np.std([c.comparator_offset_mv for c in samples], ddof=1)),
        "gain_relative": float(np.std(gains, ddof=1) / np.mean(gains)),
        "samples": len(samples),
    }


def spread(chain, sigma, draws=DRAWS, seed=SEED):
    """Trim code, untrimmed and trimmed trip error (mVpp) for DRAWS mismatch draws.

    Each draw moves the replica offset, the comparator offset and the chain
    gain by the block runs' sigmas.  Every search read carries the noise
    estimate.  Offsets of the threshold buffer and the DAC are left out.
    """
    generator = np.random.default_rng(seed)
    replica = generator.normal(0.0, sigma["replica_offset_mv"], draws)
    comparator = generator.normal(0.0, sigma["comparator_offset_mv"], draws)
    gain = generator.normal(1.0, sigma["gain_relative"], draws)
    noise = generator.normal(0.0, chain.noise_mv(), (draws, 7))
    codes = np.empty(draws, dtype=int)
    untrimmed = np.empty(draws)
    trimmed = np.empty(draws)
    base_gain = chain.stage1
    for index in range(draws):
        draw = dataclasses.replace(
            chain,
            stage1=(base_gain[0] * gain[index],) + tuple(base_gain[1:]),
            replica_offset_mv=chain.replica_offset_mv + replica[index],
            comparator_offset_mv=chain.comparator_offset_mv + comparator[index],
        )
        output = draw.output_mv(0.030)
        codes[index] = draw.trim_code(output, noise=noise[index])
        try:
            untrimmed[index] = draw.trip_amplitude(29) - 30.0
            trimmed[index] = draw.trip_amplitude(int(codes[index])) - 30.0
        except ModelError as error:
            raise RecordError(f"draw {index}: {error}") from None
    return codes, untrimmed, trimmed


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RecordError("statistics need at least two finite values")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "least": float(values.min()), "greatest": float(values.max())}


def histogram(values, edges=SPREAD_EDGES):
    values = np.asarray(values, dtype=float)
    counts, _ = np.histogram(np.clip(values, edges[0], edges[-1] - 1e-9), bins=edges)
    return counts


# ==============================================================================
# Writing
# ==============================================================================

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["# generated by model/records.py from make model-records; do not edit"])
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_records(folder, transistor_csv, out):
    folder, out = pathlib.Path(folder), pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    chains = {corner: corner_chain(folder, corner) for corner in CORNERS}
    frequencies = np.union1d(np.logspace(0, math.log10(200), 31), [5.0, 20.0, 50.0, 100.0]) * 1e6

    transfer_rows, flatness_rows, waveform_rows, point_rows = [], [], [], []
    for corner, chain in chains.items():
        point_rows += [(corner,) + row for row in bench_points(corner_record(folder, corner))]
        transfer_rows += [(corner,) + row for row in full_transfer(chain)]
        flatness_rows += [(corner,) + row for row in flatness(chain, frequencies)]
        waveform_rows += [(corner,) + row for row in waveform(chain)]
    write_csv(out / "points.csv", ["corner", "range", "amplitude_mvpp", "model_mv", "transistor_mv"], point_rows)
    write_csv(out / "transfer.csv", ["corner", "range", "amplitude_mvpp", "det_rep_mv"], transfer_rows)
    write_csv(out / "flatness.csv", ["corner", "range", "amplitude_mvpp", "frequency_mhz", "det_rep_mv", "relative_db"], flatness_rows)
    write_csv(out / "waveform.csv", ["corner", "range", "amplitude_mvpp", "sine_mv", "triangle_mv", "triangle_over_sine"], waveform_rows)

    sigma = sigmas(sample_chains(folder))
    codes, untrimmed, trimmed = spread(chains["tt"], sigma)
    counts = histogram(trimmed)
    write_csv(out / "trip_spread.csv", ["bin_low_mvpp", "bin_high_mvpp", "draws"],
              [(float(low), float(high), int(count)) for low, high, count in zip(SPREAD_EDGES[:-1], SPREAD_EDGES[1:], counts)])
    transistors = transistor_samples(transistor_csv)
    return chains, sigma, codes, untrimmed, trimmed, transistors, flatness_rows, waveform_rows


def parameter_rows(chains):
    """Main fitted parameters of each corner, as table rows."""
    def each(function, digits):
        return [f"{round(function(chains[corner]), digits) + 0.0:.{digits}f}" for corner in CORNERS]

    return [
        ["Gain, rail to rectifier gates, 20 MHz, low range", "V/V"] + each(lambda c: abs(c.gain(20e6, "low")), 2),
        ["High range over low range, 20 MHz", ""] + each(lambda c: abs(c.gain(20e6, "high")) / abs(c.gain(20e6, "low")), 4),
        ["Stage 1 gain", "V/V"] + each(lambda c: c.stage1[0], 2),
        ["Stage 2 gain", "V/V"] + each(lambda c: c.stage2[0], 2),
        ["Stage 1 poles", "MHz"] + [f"{c.stage1[1] / 1e6:.0f}, {c.stage1[2] / 1e6:.0f}" for c in (chains[k] for k in CORNERS)],
        ["Stage 2 pole", "MHz"] + each(lambda c: c.stage2[1] / 1e6, 0),
        ["Coupling corners", "MHz"] + [f"{c.coupling1[1] / 1e6:.2f}, {c.coupling2[1] / 1e6:.2f}" for c in (chains[k] for k in CORNERS)],
        ["Saturation at the rectifier gates", "V"] + each(lambda c: c.saturation, 3),
        ["Filter poles, slow", "ns"] + each(lambda c: c.poles[0] * 1e9, 0),
        ["Filter poles, fast", "ns"] + each(lambda c: c.poles[1] * 1e9, 0),
        ["Replica offset", "mV"] + each(lambda c: c.replica_offset_mv, 2),
        ["Comparator offset", "mV"] + each(lambda c: c.comparator_offset_mv, 2),
        ["Noise at the comparator input (estimate)", "mV rms"] + each(lambda c: c.noise_mv(), 3),
        ["Local slope at 30 mVpp, low range", "mV/mVpp"] + each(lambda c: c.local_slope(0.030), 2),
    ]


def page(chains, sigma, codes, untrimmed, trimmed, transistors, flatness_rows, waveform_rows):
    """The record's page, in reStructuredText."""
    model_code = statistics(codes)
    model_untrimmed = statistics(untrimmed)
    model_trimmed = statistics(trimmed)
    transistor_code = statistics([row["trim_code"] for row in transistors])
    transistor_untrimmed = statistics([row["untrimmed_error_mvpp"] for row in transistors])
    outside = int(np.sum((trimmed <= -2.0) | (trimmed >= 2.0)))
    tight = int(np.sum((trimmed <= -1.0) | (trimmed >= 1.0)))

    def row(name, values, unit):
        return [name, unit, f"{values['mean']:.2f}", f"{values['sigma']:.2f}",
                f"{values['least']:.2f}", f"{values['greatest']:.2f}"]

    lines = [
        ".. Generated by model/records.py from `make model-records`; do not edit.",
        "",
        "Model records",
        "=============",
        "",
        "These records come from the model (figures labelled model), with the",
        "parameters that the model bench fitted to its block runs at each corner",
        "on the extracted sense core.  The data lie in doc/model/ as CSV files.",
        "",
        "Trimmed trip error over mismatch",
        "--------------------------------",
        "",
        f"The trim search was run on the tt model {len(trimmed)} times with seed {SEED}.",
        "Each draw moved the replica offset, the comparator offset and the chain",
        f"gain by the sigmas of {sigma['samples']} mismatch samples of the block runs:",
        f"{sigma['replica_offset_mv']:.2f} mV, {sigma['comparator_offset_mv']:.2f} mV and",
        f"{100 * sigma['gain_relative']:.2f} %.  Every search read carried the noise estimate",
        f"({chains['tt'].noise_mv():.2f} mV rms).  The offsets of the threshold buffer and",
        "the DAC are not in the model, so the untrimmed error lacks them.  The",
        "following table compares the draws with the trim bench's transistor record",
        f"of {len(transistors)} mismatch samples.",
        "",
    ]
    lines += table(["Figure", "Unit", "Mean", "Sigma", "Least", "Greatest"], [
        row("Trim code, model", model_code, "code"),
        row("Trim code, transistors", transistor_code, "code"),
        row("Untrimmed error, model", model_untrimmed, "mVpp"),
        row("Untrimmed error, transistors", transistor_untrimmed, "mVpp"),
        row("Trimmed trip error, model", model_trimmed, "mVpp"),
    ])
    lines += [
        "",
        f"Draws whose trimmed trip lies outside 28 to 32 mVpp: {outside} of {len(trimmed)}.",
        f"Outside 29 to 31 mVpp: {tight} of {len(trimmed)}.",
        "",
        "Flatness",
        "--------",
        "",
        "The output relative to 5 MHz is in doc/model/flatness.csv from 1 to 200 MHz.",
        "The following table gives it at 50, 100 and 200 MHz.",
        "",
    ]
    picked = []
    for target in (50.0, 100.0, 200.0):
        for corner in CORNERS:
            for name in ("low", "high"):
                candidates = [r for r in flatness_rows if r[0] == corner and r[1] == name]
                best = min(candidates, key=lambda r: abs(r[3] - target))
                picked.append([corner, name, f"{best[2]:.0f}", f"{best[3]:.0f}", f"{best[5]:.2f}"])
    lines += table(["Corner", "Range", "Amplitude (mVpp)", "Frequency (MHz)", "Relative (dB)"], picked)
    lines += [
        "",
        "Fitted parameters",
        "-----------------",
        "",
        "The following table gives the main parameters that the model bench fitted",
        "at each corner.  The noise is an estimate from .noise.",
        "",
    ]
    lines += table(["Parameter", "Unit"] + list(CORNERS), parameter_rows(chains))
    lines += [
        "",
        "Triangular against sine ripple",
        "------------------------------",
        "",
        "A triangular buck ripple reads lower than a sine of the same peak-to-peak",
        "value, because the detector follows the mean square of its drive.  The",
        "following table gives both outputs at 20 MHz.",
        "",
    ]
    lines += table(["Corner", "Range", "Amplitude (mVpp)", "Sine (mV)", "Triangle (mV)", "Ratio"],
                   [[r[0], r[1], f"{r[2]:.0f}", f"{r[3]:.1f}", f"{r[4]:.1f}", f"{r[5]:.3f}"] for r in waveform_rows])
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        text = page(*write_records(argv[1], argv[2], argv[3]))
    except (RecordError, ModelError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    pathlib.Path(argv[4]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
