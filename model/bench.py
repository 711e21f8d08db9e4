# ------------------------------------------------------------------------------
# bench.py : model bench, block runs against a transistor transfer
# ------------------------------------------------------------------------------

import dataclasses
import json
import sys

import numpy as np

from model import blocks, parameters, spice
from model.chain import RANGES, Chain


class BenchError(Exception):
    pass


def agreement_pct_fs(amplitudes, model_mv, transistor_mv):
    """Largest |model - transistors| over both ranges, in % of the transistors' top output."""
    worst = None
    for name in RANGES:
        if name not in model_mv or name not in transistor_mv or name not in amplitudes:
            raise BenchError(f"no {name}-range points")
        model = np.asarray(model_mv[name], dtype=float)
        transistors = np.asarray(transistor_mv[name], dtype=float)
        applied = np.asarray(amplitudes[name], dtype=float)
        if not (len(model) == len(transistors) == len(applied) == 5):
            raise BenchError(f"{name} range needs five points in each set")
        if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
            raise BenchError(f"{name} range has a value that is not finite")
        full_scale = transistors[np.argmax(applied)]
        if full_scale <= 0:
            raise BenchError(f"{name} range: output at the top amplitude is not positive")
        share = 100.0 * np.max(np.abs(model - transistors)) / full_scale
        worst = share if worst is None else max(worst, share)
    return float(worst)


def chain_record(chain, corner_name):
    record = dataclasses.asdict(chain)
    record["corner"] = corner_name
    return record


def chain_from_record(record):
    fields = {field.name for field in dataclasses.fields(Chain)}
    missing = [name for name in fields if name not in record]
    if missing:
        raise BenchError(f"chain record lacks {', '.join(sorted(missing))}")
    values = {name: record[name] for name in fields}
    for name in ("attenuator", "stage1", "coupling1", "stage2", "coupling2", "rectifier", "diode", "poles"):
        values[name] = tuple(values[name])
    return Chain(**values)


def main():
    corner = spice.Corner.from_environment()
    chain, report = parameters.measure(corner)
    transistors, checks = blocks.transfer(corner)

    model = {name: chain.transfer(blocks.AMPLITUDES[name], blocks.RIPPLE_HZ, name) for name in RANGES}
    agreement = agreement_pct_fs(blocks.AMPLITUDES, model, transistors)

    # Record for the long model records
    record = chain_record(chain, corner.name)
    record["points"] = {name: {"amplitude_v": list(blocks.AMPLITUDES[name]),
                               "model_mv": [float(v) for v in model[name]],
                               "transistor_mv": [float(v) for v in transistors[name]]}
                        for name in RANGES}
    record["fits"] = {name: {"value": entry[0], "residual": entry[1]}
                      for name, entry in report.items() if name not in ("levels", "comparator")}
    (corner.folder / "chain.json").write_text(json.dumps(record, indent=1, default=float))

    for name, amplitude, end, first, second, tolerance in checks:
        print(f"settle {name} {amplitude * 1000:.0f} mVpp at {end * 1e6:.2f} us: {first * 1000:.3f} then "
              f"{second * 1000:.3f} mV, difference {abs(second - first) * 1000:.3f} against {tolerance * 1000:.3f} mV")
    print("figures below come from the model, fitted to this corner's block runs")
    for name in RANGES:
        for amplitude, ours, theirs in zip(blocks.AMPLITUDES[name], model[name], transistors[name]):
            print(f"point {name} {amplitude * 1000:.0f} mVpp: model {ours:.2f} mV, transistors {theirs:.2f} mV")
    print(f"agreement_pct_fs = {agreement:.3f}")
    print(f"model_slope_low = {np.polyfit(np.array(blocks.AMPLITUDES['low']) * 1000, model['low'], 1)[0]:.4f}")
    print(f"model_slope_high = {np.polyfit(np.array(blocks.AMPLITUDES['high']) * 1000, model['high'], 1)[0]:.4f}")
    print(f"replica_offset_mv = {chain.replica_offset_mv:.3f}")
    print(f"rectifier_gain_20mhz = {abs(chain.gain(blocks.RIPPLE_HZ, 'low')):.3f}")
    print(f"high_over_low = {abs(chain.gain(blocks.RIPPLE_HZ, 'high')) / abs(chain.gain(blocks.RIPPLE_HZ, 'low')):.4f}")
    print(f"filter_slow_ns = {chain.poles[0] * 1e9:.1f}")
    print(f"filter_fast_ns = {chain.poles[1] * 1e9:.1f}")
    print(f"saturation_v = {chain.saturation:.3f}")
    print("noise below is an estimate from .noise, not a transient noise run")
    print(f"noise_estimate_mv = {chain.noise_mv():.3f}")
    print(f"comparator_offset_mv = {chain.comparator_offset_mv:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
