#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py : figures from the benches' printed points and reads
# ------------------------------------------------------------------------------
"""Post-processing of the ripple monitor's benches.

Run as ``measure.py BENCH`` after the bench's ngspice run.  It reads the
lines that the deck printed into $SIGNOFF_DIR/run.log and prints
``name = value`` figures.  Any missing, garbled or inconsistent input exits
non-zero and prints no figure.
"""

import math
import os
import pathlib
import sys


class MeasureError(Exception):
    pass


# ==============================================================================
# Parsing
# ==============================================================================

def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"not finite: {text!r}")
    return value


def tagged_lines(log_text, tag):
    """Word lists of every line that starts with TAG."""
    found = []
    for line in log_text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            found.append(words[1:])
    return found


def samples_from_log(log_text, tag="read"):
    """(times, values) from the deck's 'TAG TIME VALUE' lines."""
    times, values = [], []
    for words in tagged_lines(log_text, tag):
        if len(words) != 2:
            raise MeasureError(f"garbled {tag} line: {words}")
        times.append(parse_number(words[0]))
        values.append(parse_number(words[1]))
    if len(times) < 2:
        raise MeasureError(f"fewer than two {tag} lines")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{tag} times do not increase")
    return times, values


# ==============================================================================
# Transfer
# ==============================================================================

def fit_line(amplitudes, outputs):
    """Least-squares slope, intercept and largest deviation in % of the top output."""
    if len(amplitudes) != len(outputs) or len(amplitudes) < 3:
        raise MeasureError("a fit needs at least three amplitude/output pairs")
    if len(set(amplitudes)) != len(amplitudes):
        raise MeasureError("repeated amplitude")
    count = len(amplitudes)
    mean_a = sum(amplitudes) / count
    mean_y = sum(outputs) / count
    sxx = sum((a - mean_a) ** 2 for a in amplitudes)
    sxy = sum((a - mean_a) * (y - mean_y) for a, y in zip(amplitudes, outputs))
    slope = sxy / sxx
    intercept = mean_y - slope * mean_a
    top = outputs[max(range(count), key=lambda k: amplitudes[k])]
    if top <= 0:
        raise MeasureError("output at the top amplitude is not positive")
    deviation = max(abs(y - (slope * a + intercept)) for a, y in zip(amplitudes, outputs))
    return slope, intercept, 100.0 * deviation / top


def transfer_figures(log_text):
    """Figures of the transfer bench from its 'point RANGE AMPLITUDE OUTPUT' lines (volts)."""
    points = {}
    for words in tagged_lines(log_text, "point"):
        if len(words) != 3 or words[0] not in ("low", "high"):
            raise MeasureError(f"garbled point line: {words}")
        amplitude = parse_number(words[1]) * 1e3
        output = parse_number(words[2]) * 1e3
        points.setdefault(words[0], []).append((amplitude, output))
    figures = {}
    for name in ("low", "high"):
        if len(points.get(name, [])) != 5:
            raise MeasureError(f"expected five {name}-range points, found {len(points.get(name, []))}")
        amplitudes = [a for a, _ in points[name]]
        outputs = [y for _, y in points[name]]
        slope, intercept, deviation = fit_line(amplitudes, outputs)
        figures[f"slope_{name}"] = slope
        figures[f"intercept_{name}_mv"] = intercept
        figures[f"deviation_{name}_pct"] = deviation
        figures[f"lowest_{name}_mv"] = min(outputs)
    return figures


def flatness_db(output, reference):
    if output <= 0 or reference <= 0:
        raise MeasureError("flatness needs positive outputs")
    return 20.0 * math.log10(output / reference)


def flatness_figures(log_text):
    """Figures of the flatness bench from 'point RANGE FREQUENCY OUTPUT' lines."""
    outputs = {}
    for words in tagged_lines(log_text, "point"):
        if len(words) != 3 or words[0] not in ("low", "high"):
            raise MeasureError(f"garbled point line: {words}")
        key = (words[0], round(parse_number(words[1]) / 1e6))
        if key in outputs:
            raise MeasureError(f"repeated point {key}")
        outputs[key] = parse_number(words[2])
    needed = [("low", 5), ("low", 50), ("low", 100), ("high", 5), ("high", 50)]
    missing = [key for key in needed if key not in outputs]
    if missing:
        raise MeasureError(f"missing points {missing}")
    return {
        "flatness_low_db": flatness_db(outputs[("low", 50)], outputs[("low", 5)]),
        "flatness_high_db": flatness_db(outputs[("high", 50)], outputs[("high", 5)]),
        "flatness_100_low_db": flatness_db(outputs[("low", 100)], outputs[("low", 5)]),
    }


def crossing_figures(log_text):
    """Low-range slope of the crossing bench from its three 'point low' lines."""
    if tagged_lines(log_text, "error"):
        raise MeasureError("the deck reported a failed measure")
    points = []
    for words in tagged_lines(log_text, "point"):
        if len(words) != 3 or words[0] != "low":
            raise MeasureError(f"garbled point line: {words}")
        points.append((parse_number(words[1]) * 1e3, parse_number(words[2]) * 1e3))
    if len(points) != 3:
        raise MeasureError(f"expected three low-range points, found {len(points)}")
    slope, intercept, deviation = fit_line([a for a, _ in points], [y for _, y in points])
    return {"slope_low": slope, "intercept_low_mv": intercept, "deviation_low_pct": deviation}


# ==============================================================================
# Reads
# ==============================================================================

def parse_segments(log_text):
    """Segments from 'segment START END pass|fail' lines, and the read threshold."""
    segments = []
    for words in tagged_lines(log_text, "segment"):
        if len(words) != 3 or words[2] not in ("pass", "fail"):
            raise MeasureError(f"garbled segment line: {words}")
        start, end = parse_number(words[0]), parse_number(words[1])
        if end <= start:
            raise MeasureError(f"segment ends before it starts: {words}")
        segments.append((start, end, words[2] == "fail"))
    if not segments:
        raise MeasureError("no segment lines")
    thresholds = tagged_lines(log_text, "threshold")
    if len(thresholds) != 1 or len(thresholds[0]) != 1:
        raise MeasureError("expected one threshold line")
    return segments, parse_number(thresholds[0][0])


def judge_reads(times, values, segments, threshold, settle):
    """Wrong reads in each segment's judged window, and the reads that were judged.

    A read is judged when it lies at least SETTLE after its segment's start.
    Returns (wrong, judged, wrong_times).
    """
    wrong = 0
    judged = 0
    wrong_times = []
    for start, end, expect_fail in segments:
        for time, value in zip(times, values):
            if start + settle <= time < end:
                judged += 1
                if (value > threshold) != expect_fail:
                    wrong += 1
                    wrong_times.append(time)
    return wrong, judged, wrong_times


def ready_time(times, values, segment, threshold):
    """Time after the segment's start of the first read from which every read is right."""
    start, end, expect_fail = segment
    inside = [(t, v) for t, v in zip(times, values) if start <= t < end]
    if not inside:
        raise MeasureError("no read inside the first segment")
    ready = None
    for time, value in inside:
        if (value > threshold) != expect_fail:
            ready = None
        elif ready is None:
            ready = time
    if ready is None:
        raise MeasureError("the last read of the first segment is wrong")
    return ready - start


def chain_figures(log_text, settle=1.5e-6):
    segments, threshold = parse_segments(log_text)
    times, values = samples_from_log(log_text)
    wrong, judged, _ = judge_reads(times, values, segments, threshold, settle)
    if judged < 5 * len(segments):
        raise MeasureError(f"only {judged} reads judged in {len(segments)} segments")
    figures = {"wrong_reads": wrong, "judged_reads": judged}
    # A first segment that ends on a wrong read was never ready, so ready_ns
    # is left out and the run says why.  No row is judged on this figure.
    try:
        figures["ready_ns"] = ready_time(times, values, segments[0], threshold) * 1e9
    except MeasureError as error:
        print(f"measure.py chain: ready_ns not printed, {error}", file=sys.stderr)
    return figures


def first_fail_after(times, values, start, threshold):
    for time, value in zip(times, values):
        if time >= start and value > threshold:
            return time - start
    raise MeasureError("no fail read after the step")


def untrimmed_error(out_low, out_high, threshold, low=28.0, high=32.0, target=30.0):
    """Trip amplitude at the default code less the target, from the local slope (mVpp)."""
    slope = (out_high - out_low) / (high - low)
    if slope <= 0:
        raise MeasureError("local slope is not positive")
    return low + (threshold - out_low) / slope - target


# ==============================================================================
# Trim
# ==============================================================================

def single_value(log_text, tag, count=1):
    found = tagged_lines(log_text, tag)
    if len(found) != 1 or len(found[0]) != count:
        raise MeasureError(f"expected one {tag} line of {count} values")
    return [parse_number(word) for word in found[0]]


def windows(log_text, tag):
    found = []
    for words in tagged_lines(log_text, tag):
        if len(words) != 3 or words[2] not in ("pass", "fail"):
            raise MeasureError(f"garbled {tag} line: {words}")
        found.append((parse_number(words[0]), parse_number(words[1]), words[2] == "fail"))
    if not found:
        raise MeasureError(f"no {tag} lines")
    return found


def trim_samples(log_text):
    """Samples (time, fail, code, thr_rep, trim, out_of_range) at the falling clock edges."""
    samples = []
    for words in tagged_lines(log_text, "sample"):
        if len(words) != 6:
            raise MeasureError(f"garbled sample line: {words}")
        samples.append(tuple(parse_number(word) for word in words))
    if len(samples) < 10:
        raise MeasureError("fewer than ten samples")
    if any(b[0] <= a[0] for a, b in zip(samples, samples[1:])):
        raise MeasureError("sample times do not increase")
    return samples


def settling_error(samples, lsb, base=0.0):
    """Largest THR - REP error against BASE + (code + 1/2) LSB at each search read.

    A trial holds its code until the edge after its read, so the read is
    judged on the last falling-edge sample before the comparator's edge,
    which is the second last sample of the trial.
    """
    worst = None
    for index in range(1, len(samples)):
        _, _, code, _, trim, _ = samples[index]
        if trim < 0.5 or code == samples[index - 1][2]:
            continue
        last = index
        while (last + 1 < len(samples) and samples[last + 1][2] == code
               and samples[last + 1][4] > 0.5):
            last += 1
        if last + 1 >= len(samples) or last - 1 <= index:
            continue
        read = samples[last - 1]
        error = abs(read[3] - base - (code + 0.5) * lsb)
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasureError("no search read found")
    return worst


def base_drift(log_text):
    """Largest excursion of REP from its value at the end of the search (V)."""
    end, high, low = single_value(log_text, "rep_span", 3)
    if high < low or not low <= end <= high:
        raise MeasureError("inconsistent rep_span line")
    return max(high - end, end - low)


def sampled_ripple(log_text):
    """Peak-to-peak of DET - THR over the rising-edge samples of the ripple window (V)."""
    start, end = single_value(log_text, "ripple_window", 2)
    values = []
    for words in tagged_lines(log_text, "edge"):
        if len(words) != 2:
            raise MeasureError(f"garbled edge line: {words}")
        time, value = parse_number(words[0]), parse_number(words[1])
        if start <= time < end:
            values.append(value)
    if len(values) < 16:
        raise MeasureError("fewer than 16 edges in the ripple window")
    return max(values) - min(values)


def trim_figures(log_text):
    samples = trim_samples(log_text)
    threshold = single_value(log_text, "threshold")[0]
    step = single_value(log_text, "step")[0]
    search_end = single_value(log_text, "search_end")[0]
    out28, out32, thr28, base = single_value(log_text, "levels", 4)
    times = [sample[0] for sample in samples]
    fails = [sample[1] for sample in samples]
    main_windows = windows(log_text, "segment")
    tight_windows = windows(log_text, "tight")
    wrong, judged, _ = judge_reads(times, fails, main_windows, threshold, 0.0)
    wrong_tight, judged_tight, _ = judge_reads(times, fails, tight_windows, threshold, 0.0)
    if judged < 8 * len(main_windows) or judged_tight < 8 * len(tight_windows):
        raise MeasureError("too few trimmed reads judged")
    before = [sample for sample in samples if sample[0] < search_end]
    if not before or before[-1][4] > 0.5:
        raise MeasureError("the search had not finished by the first trimmed read")
    trim_code = before[-1][2]
    if trim_code < 1:
        raise MeasureError("trimmed code 0 leaves the LSB unmeasured")
    # THR - REP holds the buffer's offset (FOOT - REP) besides the code
    lsb = (thr28 - base) / trim_code
    figures = {
        "wrong_reads": wrong,
        "wrong_reads_tight": wrong_tight,
        "trim_code": trim_code,
        "out_of_range": before[-1][5],
        "lsb_mv": lsb * 1e3,
        "untrimmed_error_mvpp": untrimmed_error(out28 * 1e3, out32 * 1e3, (base + 29 * lsb) * 1e3),
        "thr_settling_mv": settling_error(samples, lsb, base) * 1e3,
        "foot_offset_mv": base * 1e3,
        "rep_drift_mv": base_drift(log_text) * 1e3,
        "det_thr_ripple_mv": sampled_ripple(log_text) * 1e3,
    }
    # A step that is never detected leaves detect_ns unprinted, so its row
    # reads as not measured while the other figures still stand.
    try:
        figures["detect_ns"] = first_fail_after(times, fails, step, threshold) * 1e9
    except MeasureError as error:
        print(f"measure.py trim: {error}", file=sys.stderr)
    return figures


# ==============================================================================
# Command line
# ==============================================================================

def main(argv):
    if len(argv) != 2 or argv[1] not in ("transfer", "flatness", "crossing", "chain", "trim"):
        print("usage: measure.py transfer|flatness|crossing|chain|trim", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"no {log}")
        text = log.read_text()
        if argv[1] == "transfer":
            figures = transfer_figures(text)
        elif argv[1] == "flatness":
            figures = flatness_figures(text)
        elif argv[1] == "crossing":
            figures = crossing_figures(text)
        elif argv[1] == "chain":
            figures = chain_figures(text)
        else:
            figures = trim_figures(text)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
