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


def settle_tolerance(output, share=0.002, floor=1e-4):
    """Allowed difference of two successive window means: 0.2 % of OUTPUT or 0.1 mV (volts)."""
    return max(share * abs(output), floor)


def settled_points(log_text, ranges):
    """Points of 'point RANGE AMPLITUDE END FIRST SECOND' lines (volts, seconds), each checked.

    FIRST and SECOND are the means of DET - REP over the two 0.4 us windows
    that end at END, and SECOND is the point's output.  A point whose windows
    differ by more than settle_tolerance refuses the run.  Returns
    ({range: [(amplitude mVpp, output mV)]}, worst difference over its tolerance).
    """
    if tagged_lines(log_text, "error"):
        raise MeasureError("the deck reported a failed measure")
    points = {}
    worst = 0.0
    for words in tagged_lines(log_text, "point"):
        if len(words) != 5 or words[0] not in ranges:
            raise MeasureError(f"garbled point line: {words}")
        amplitude, end, first, second = (parse_number(word) for word in words[1:])
        difference = abs(second - first)
        tolerance = settle_tolerance(second)
        print(f"settle {words[0]} {amplitude * 1e3:.0f} mVpp at {end * 1e6:.2f} us: "
              f"{first * 1e3:.3f} then {second * 1e3:.3f} mV, difference {difference * 1e3:.3f} "
              f"against {tolerance * 1e3:.3f} mV", file=sys.stderr)
        if difference > tolerance:
            raise MeasureError(f"{words[0]} {amplitude * 1e3:.0f} mVpp has not settled: "
                               f"{difference * 1e3:.3f} mV between its last two windows")
        worst = max(worst, difference / tolerance)
        points.setdefault(words[0], []).append((amplitude * 1e3, second * 1e3))
    return points, worst


def transfer_figures(log_text):
    """Figures of the transfer bench from its zero point and five settled points a range."""
    points, worst = settled_points(log_text, ("zero", "low", "high"))
    if len(points.get("zero", [])) != 1:
        raise MeasureError("expected one zero-ripple point")
    figures = {"zero_output_mv": points["zero"][0][1]}
    for name in ("low", "high"):
        if len(points.get(name, [])) != 5:
            raise MeasureError(f"expected five {name}-range points, found {len(points.get(name, []))}")
        amplitudes = [a for a, _ in points[name]]
        outputs = [y for _, y in points[name]]
        if amplitudes != sorted(amplitudes):
            raise MeasureError(f"{name}-range amplitudes do not step upwards")
        slope, intercept, deviation = fit_line(amplitudes, outputs)
        figures[f"slope_{name}"] = slope
        figures[f"intercept_{name}_mv"] = intercept
        figures[f"deviation_{name}_pct"] = deviation
        figures[f"lowest_{name}_mv"] = min(outputs)
    figures["settle_ratio"] = worst
    return figures


def flatness_db(output, reference):
    if output <= 0 or reference <= 0:
        raise MeasureError("flatness needs positive outputs")
    return 20.0 * math.log10(output / reference)


def flatness_figures(log_text, settle_pct=0.2):
    """Figures of the flatness bench from 'flat RANGE FREQUENCY STOP FIRST LAST SETTLED' lines.

    Each point is the mean of DET - REP over the last 0.4 us of its run
    (LAST), and it counts only if the bench found it settled and the 0.4 us
    before it (FIRST) agrees within SETTLE_PCT.
    """
    if tagged_lines(log_text, "error"):
        raise MeasureError("the deck reported a failed measure")
    outputs = {}
    worst = 0.0
    for words in tagged_lines(log_text, "flat"):
        if len(words) != 6 or words[0] not in ("low", "high") or words[5] not in ("0", "1"):
            raise MeasureError(f"garbled flat line: {words}")
        key = (words[0], round(parse_number(words[1]) / 1e6))
        if key in outputs:
            raise MeasureError(f"repeated point {key}")
        first, last = parse_number(words[3]), parse_number(words[4])
        if last <= 0:
            raise MeasureError(f"point {key} is not positive")
        drift = 100.0 * abs(last - first) / last
        if drift > settle_pct or words[5] != "1":
            raise MeasureError(f"point {key} still moves {drift:.3g} % between its last two windows")
        worst = max(worst, drift)
        outputs[key] = last
    needed = [("low", 5), ("low", 50), ("low", 100), ("high", 5), ("high", 50)]
    missing = [key for key in needed if key not in outputs]
    if missing:
        raise MeasureError(f"missing points {missing}")
    return {
        "flatness_low_db": flatness_db(outputs[("low", 50)], outputs[("low", 5)]),
        "flatness_high_db": flatness_db(outputs[("high", 50)], outputs[("high", 5)]),
        "flatness_100_low_db": flatness_db(outputs[("low", 100)], outputs[("low", 5)]),
        "settle_check_pct": worst,
    }


def crossing_figures(log_text):
    """Low-range slope of the crossing bench from its three settled 'point low' lines."""
    points, worst = settled_points(log_text, ("low",))
    found = points.get("low", [])
    if len(found) != 3:
        raise MeasureError(f"expected three low-range points, found {len(found)}")
    amplitudes = [a for a, _ in found]
    if amplitudes != sorted(amplitudes):
        raise MeasureError("low-range amplitudes do not step upwards")
    slope, intercept, deviation = fit_line(amplitudes, [y for _, y in found])
    return {"slope_low": slope, "intercept_low_mv": intercept, "deviation_low_pct": deviation,
            "settle_ratio": worst}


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


def parse_range_windows(log_text):
    """Windows from 'range_edge START END pass|fail' lines, each opening on a range edge."""
    windows = []
    for words in tagged_lines(log_text, "range_edge"):
        if len(words) != 3 or words[2] not in ("pass", "fail"):
            raise MeasureError(f"garbled range_edge line: {words}")
        start, end = parse_number(words[0]), parse_number(words[1])
        if end <= start:
            raise MeasureError(f"range window ends before it starts: {words}")
        windows.append((start, end, words[2] == "fail"))
    if not windows:
        raise MeasureError("no range_edge lines")
    return windows


def range_recovery(times, values, window, threshold, period=50e-9):
    """False reads after a range edge, and the time from the edge to the last one.

    Every clock from the edge to the window's end must have been read, so a
    gap of more than 1.5 clock periods refuses the window.  The time is 0
    when no read is false.
    """
    start, end, expect_fail = window
    inside = [(t, v) for t, v in zip(times, values) if start <= t < end]
    if not inside:
        raise MeasureError(f"no read after the range edge at {start:.6e}")
    gap = 1.5 * period
    edges = [start] + [t for t, _ in inside] + [end]
    if any(later - earlier > gap for earlier, later in zip(edges, edges[1:])):
        raise MeasureError(f"reads after the range edge at {start:.6e} leave a gap")
    false_times = [t for t, v in inside if (v > threshold) != expect_fail]
    return len(false_times), (false_times[-1] - start if false_times else 0.0)


def range_margin(log_text, windows):
    """Nearest approach of DET - REP to THR - REP after any range edge (mV).

    Each 'range_level START END LOWEST HIGHEST THRESHOLD' line gives the
    extremes of DET - REP from the edge to the window's end and THR - REP
    at its end (volts).  A pass window counts THRESHOLD - HIGHEST, a fail
    window LOWEST - THRESHOLD.
    """
    levels = tagged_lines(log_text, "range_level")
    if len(levels) != len(windows):
        raise MeasureError(f"{len(levels)} range_level lines for {len(windows)} range edges")
    margin = math.inf
    for words, (start, end, expect_fail) in zip(levels, windows):
        if len(words) != 5:
            raise MeasureError(f"garbled range_level line: {words}")
        level_start, level_end, lowest, highest, threshold = (parse_number(word) for word in words)
        if abs(level_start - start) > 1e-9 or abs(level_end - end) > 1e-9:
            raise MeasureError(f"range_level line does not match its range edge: {words}")
        if lowest > highest:
            raise MeasureError(f"range_level lowest above highest: {words}")
        margin = min(margin, lowest - threshold if expect_fail else threshold - highest)
    return margin * 1e3


def range_figures(log_text, times, values, threshold):
    """False reads summed over every range window, the slowest recovery (ns) and the margin (mV)."""
    windows = parse_range_windows(log_text)
    total = 0
    slowest = 0.0
    for window in windows:
        count, recovery = range_recovery(times, values, window, threshold)
        print(f"range edge at {window[0] * 1e6:.4f} us, {'fail' if window[2] else 'pass'} "
              f"expected: {count} false reads, last {recovery * 1e9:.0f} ns after the edge",
              file=sys.stderr)
        total += count
        slowest = max(slowest, recovery)
    return {"range_false_reads": total, "range_recovery_ns": slowest * 1e9,
            "range_margin_mv": range_margin(log_text, windows)}


def overload_figures(log_text, times, values, threshold):
    """False reads and recovery time (ns) after the low-range overload ends.

    One 'recovery_edge START END pass' line opens the window on the end of
    the overload.  A window whose last read is still wrong has not
    recovered, so overload_recovery_ns is left out and the run says why.
    """
    found = tagged_lines(log_text, "recovery_edge")
    if len(found) != 1 or len(found[0]) != 3 or found[0][2] not in ("pass", "fail"):
        raise MeasureError("expected one recovery_edge line: START END pass|fail")
    start, end = parse_number(found[0][0]), parse_number(found[0][1])
    if end <= start:
        raise MeasureError("recovery window ends before it starts")
    window = (start, end, found[0][2] == "fail")
    count, recovery = range_recovery(times, values, window, threshold)
    figures = {"overload_false_reads": count}
    last = [value for time, value in zip(times, values) if start <= time < end][-1]
    if (last > threshold) != window[2]:
        print(f"measure.py chain: overload_recovery_ns not printed, the last read before "
              f"{end * 1e6:.2f} us is still wrong", file=sys.stderr)
    else:
        figures["overload_recovery_ns"] = recovery * 1e9
    print(f"overload ends at {start * 1e6:.2f} us: {count} false reads, last "
          f"{recovery * 1e9:.0f} ns after it", file=sys.stderr)
    return figures


def level_figures(log_text, segments, share=0.25, floor=1e-3):
    """Margin to the threshold and settle check of DET - REP at each segment's end.

    Each 'segment_level START END FIRST SECOND THRESHOLD' line gives two
    successive window means of DET - REP and THR - REP in the later window
    (volts).  The margin is THRESHOLD - SECOND in a pass segment and SECOND -
    THRESHOLD in a fail segment.  A level still moving by more than SHARE of
    its margin (at least FLOOR) between the windows has not settled for its
    reads and refuses the run.  Returns the smallest margin (mV) and the
    largest difference over its tolerance.
    """
    levels = tagged_lines(log_text, "segment_level")
    if len(levels) != len(segments):
        raise MeasureError(f"{len(levels)} segment_level lines for {len(segments)} segments")
    margin = math.inf
    worst = 0.0
    for words, (start, end, expect_fail) in zip(levels, segments):
        if len(words) != 5:
            raise MeasureError(f"garbled segment_level line: {words}")
        level_start, level_end, first, second, threshold = (parse_number(word) for word in words)
        if abs(level_start - start) > 1e-9 or abs(level_end - end) > 1e-9:
            raise MeasureError(f"segment_level line does not match its segment: {words}")
        difference = abs(second - first)
        own_margin = second - threshold if expect_fail else threshold - second
        tolerance = max(share * own_margin, floor)
        print(f"settle {start * 1e6:.2f} to {end * 1e6:.2f} us: DET - REP {first * 1e3:.2f} then "
              f"{second * 1e3:.2f} mV against {tolerance * 1e3:.2f} mV, THR - REP "
              f"{threshold * 1e3:.2f} mV, margin {own_margin * 1e3:.2f} mV", file=sys.stderr)
        if difference > tolerance:
            raise MeasureError(f"DET - REP has not settled by {end * 1e6:.2f} us: "
                               f"{difference * 1e3:.3f} mV between its last two windows")
        margin = min(margin, own_margin)
        worst = max(worst, difference / tolerance)
    return {"margin_mv": margin * 1e3, "settle_ratio": worst}


def chain_figures(log_text, settle=1.5e-6):
    segments, threshold = parse_segments(log_text)
    times, values = samples_from_log(log_text)
    wrong, judged, _ = judge_reads(times, values, segments, threshold, settle)
    if judged < 5 * len(segments):
        raise MeasureError(f"only {judged} reads judged in {len(segments)} segments")
    figures = {"wrong_reads": wrong, "judged_reads": judged}
    figures.update(range_figures(log_text, times, values, threshold))
    figures.update(overload_figures(log_text, times, values, threshold))
    figures.update(level_figures(log_text, segments))
    # A first segment that ends on a wrong read was never ready, so ready_ns
    # is left out and the run says why.  No row is judged on this figure.
    try:
        figures["ready_ns"] = ready_time(times, values, segments[0], threshold) * 1e9
    except MeasureError as error:
        print(f"measure.py chain: ready_ns not printed, {error}", file=sys.stderr)
    return figures


def first_fail_after(times, values, start, threshold, end=float("inf")):
    """Time from START to the first fail read before END."""
    if not any(start <= time < end for time in times):
        raise MeasureError("no read after the step")
    for time, value in zip(times, values):
        if start <= time < end and value > threshold:
            return time - start
    raise MeasureError("no fail read within the step window")


def untrimmed_error(out_low, out_high, threshold_default, threshold_trip, low=28.0, high=32.0):
    """Trip amplitude at the default code less the search amplitude (mVpp).

    THRESHOLD_TRIP is the THR - REP that trips at the search amplitude, as
    the search bracketed it, so the comparator's offset in the chip is
    included.  The local slope between LOW and HIGH turns the difference to
    the default code's THR - REP into amplitude.
    """
    slope = (out_high - out_low) / (high - low)
    if slope <= 0:
        raise MeasureError("local slope is not positive")
    return (threshold_default - threshold_trip) / slope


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
    """Largest THR - REP error against BASE + (code + 1/2) LSB at each search read."""
    reads = search_reads(samples)
    if not reads:
        raise MeasureError("no search read found")
    return max(abs(thr_rep - base - (code + 0.5) * lsb) for _, code, _, thr_rep in reads)


def base_drift(log_text):
    """Largest excursion of REP from its value at the end of the search (V)."""
    end, high, low = single_value(log_text, "rep_span", 3)
    if high < low or not low <= end <= high:
        raise MeasureError("inconsistent rep_span line")
    return max(high - end, end - low)


def sampled_ripple(log_text, settle_tag="level_settle"):
    """Peak-to-peak of DET - THR at the rising edges of the ripple windows (V).

    Each 'ripple_window START END' line names one window, and a SETTLE_TAG
    line over the same span gives the means of DET - REP over its two
    halves.  The windows sit at different levels and may still drift by a
    fraction of a millivolt, so each is taken about its mean and the drift
    that its two half means show before the peak-to-peak is read over all
    of them.
    """
    bounds = []
    for words in tagged_lines(log_text, "ripple_window"):
        if len(words) != 2:
            raise MeasureError(f"garbled ripple_window line: {words}")
        start, end = parse_number(words[0]), parse_number(words[1])
        if end <= start:
            raise MeasureError(f"ripple window ends before it starts: {words}")
        bounds.append((start, end))
    if not bounds:
        raise MeasureError("no ripple_window line")
    halves = {(round(start * 1e9), round(end * 1e9)): (first, second)
              for start, _, end, first, second in settle_lines(log_text, settle_tag)}
    edges = edge_lines(log_text)
    deviations = []
    for start, end in bounds:
        key = (round(start * 1e9), round(end * 1e9))
        if key not in halves:
            raise MeasureError(f"no {settle_tag} line over the ripple window {start:.4g} to {end:.4g} s")
        # the half means are centred half a window apart
        first, second = halves[key]
        drift = (second - first) / (0.5 * (end - start))
        inside = [(time, value) for time, value in edges if start <= time < end]
        if len(inside) < 16:
            raise MeasureError("fewer than 16 edges in a ripple window")
        centre = 0.5 * (start + end)
        detrended = [value - drift * (time - centre) for time, value in inside]
        mean = sum(detrended) / len(detrended)
        deviations += [value - mean for value in detrended]
    return max(deviations) - min(deviations)


def search_reads(samples):
    """(time, code, failed, thr_rep) of each search read, in order.

    The read's decision is the sample that follows the comparator's edge,
    the last sample of the trial, and THR - REP is taken at the sample
    before that edge.
    """
    reads = []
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
        reads.append((samples[last][0], code, samples[last][1], samples[last - 1][3]))
    return reads


def edge_lines(log_text):
    """(time, DET - THR) of every 'edge TIME VALUE' line."""
    edges = []
    for words in tagged_lines(log_text, "edge"):
        if len(words) != 2:
            raise MeasureError(f"garbled edge line: {words}")
        edges.append((parse_number(words[0]), parse_number(words[1])))
    return edges


def edge_at(log_text, time, tolerance=1e-9):
    """DET - THR printed for the rising CLK edge at TIME (V)."""
    found = [value for edge_time, value in edge_lines(log_text) if abs(edge_time - time) <= tolerance]
    if len(found) != 1:
        raise MeasureError(f"expected one edge line at {time:.6g} s, found {len(found)}")
    return found[0]


def search_bracket(log_text, samples, threshold, clock_period=50e-9):
    """Lowest code read pass and highest read fail in the search, adjacent.

    Returns THR - REP at both reads and DET - THR at both comparator edges
    (half a clock period before each read's sample), as
    (thr_pass, thr_fail, edge_pass, edge_fail).
    """
    reads = search_reads(samples)
    passed = [read for read in reads if read[2] <= threshold]
    failed = [read for read in reads if read[2] > threshold]
    if not passed or not failed:
        raise MeasureError("the search read no pass or no fail, so it brackets no trip")
    low_pass = min(passed, key=lambda read: read[1])
    high_fail = max(failed, key=lambda read: read[1])
    if low_pass[1] != high_fail[1] + 1:
        raise MeasureError(f"search bracket {high_fail[1]:.0f} to {low_pass[1]:.0f} is not one code wide")
    edge_pass = edge_at(log_text, low_pass[0] - clock_period / 2)
    edge_fail = edge_at(log_text, high_fail[0] - clock_period / 2)
    return low_pass[3], high_fail[3], edge_pass, edge_fail


def settle_lines(log_text, tag):
    """(start, middle, end, first, second) of every TAG line, in order.

    Each line holds START MIDDLE END FIRST SECOND: the means of two
    successive windows, from START to MIDDLE and from MIDDLE to END.
    """
    found = tagged_lines(log_text, tag)
    if not found:
        raise MeasureError(f"no {tag} line")
    lines = []
    for words in found:
        if len(words) != 5:
            raise MeasureError(f"garbled {tag} line: {words}")
        start, middle, end, first, second = (parse_number(word) for word in words)
        if not start < middle < end:
            raise MeasureError(f"{tag} windows out of order: {words}")
        lines.append((start, middle, end, first, second))
    return lines


def settle_check(log_text, tag, tolerance):
    """Largest difference of two successive window means on TAG lines (V).

    A difference above TOLERANCE refuses the run.
    """
    worst = 0.0
    for _, _, end, first, second in settle_lines(log_text, tag):
        difference = abs(second - first)
        if tolerance is not None and difference > tolerance:
            raise MeasureError(f"{tag} at {end:.4g} s still moves {difference * 1e3:.3g} mV between windows")
        worst = max(worst, difference)
    return worst


def trim_figures(log_text, level_tolerance=1e-3, zero_tolerance=1e-3):
    """Figures of the trim bench.

    The untrimmed error and the comparator's offset come from the search's
    own reads at 30 mVpp: the lowest code read pass and the highest read
    fail bracket the trip.  The slope counts only from levels whose two
    successive window means of DET - REP agree within LEVEL_TOLERANCE, and
    the step to 50 mVpp only from a zero ripple settled within
    ZERO_TOLERANCE, with the pass reads before it judged.
    """
    if tagged_lines(log_text, "error"):
        raise MeasureError("the deck reported a failed measure")
    samples = trim_samples(log_text)
    threshold = single_value(log_text, "threshold")[0]
    step, step_end = single_value(log_text, "step", 2)
    search_end = single_value(log_text, "search_end")[0]
    out28, out32, thr28, base = single_value(log_text, "levels", 4)
    times = [sample[0] for sample in samples]
    fails = [sample[1] for sample in samples]
    main_windows = windows(log_text, "segment")
    tight_windows = windows(log_text, "tight")
    wrong, judged, _ = judge_reads(times, fails, main_windows, threshold, 0.0)
    wrong_tight, judged_tight, _ = judge_reads(times, fails, tight_windows, threshold, 0.0)
    if judged < 16 * len(main_windows) or judged_tight < 16 * len(tight_windows):
        raise MeasureError("fewer than 16 reads judged in a segment")
    if not any(end <= step and not expect_fail for _, end, expect_fail in main_windows):
        raise MeasureError("no pass segment before the step")
    level_drift = settle_check(log_text, "level_settle", level_tolerance)
    zero_drift = settle_check(log_text, "zero_settle", zero_tolerance)
    read_drift = settle_check(log_text, "read_settle", None)
    before = [sample for sample in samples if sample[0] < search_end]
    if not before or before[-1][4] > 0.5:
        raise MeasureError("the search had not finished by the first trimmed read")
    trim_code = before[-1][2]
    if trim_code < 1:
        raise MeasureError("trimmed code 0 leaves the LSB unmeasured")
    # THR - REP holds the buffer's offset (FOOT - REP) besides the code
    lsb = (thr28 - base) / trim_code
    thr_pass, thr_fail, edge_pass, edge_fail = search_bracket(log_text, samples, threshold)
    thr_trip = 0.5 * (thr_pass + thr_fail)
    figures = {
        "wrong_reads": wrong,
        "wrong_reads_tight": wrong_tight,
        "trim_code": trim_code,
        "out_of_range": before[-1][5],
        "lsb_mv": lsb * 1e3,
        "untrimmed_error_mvpp": untrimmed_error(out28 * 1e3, out32 * 1e3, (base + 29 * lsb) * 1e3, thr_trip * 1e3),
        "comparator_offset_mv": 0.5 * (edge_pass + edge_fail) * 1e3,
        "offset_bracket_mv": (edge_fail - edge_pass) * 1e3,
        "thr_settling_mv": settling_error(samples, lsb, base) * 1e3,
        "foot_offset_mv": base * 1e3,
        "rep_drift_mv": base_drift(log_text) * 1e3,
        "det_thr_ripple_mv": sampled_ripple(log_text) * 1e3,
        "level_settle_mv": level_drift * 1e3,
        "zero_settle_mv": zero_drift * 1e3,
        "read_settle_mv": read_drift * 1e3,
    }
    # A step that is never detected leaves detect_ns unprinted, so its row
    # reads as not measured while the other figures still stand.
    try:
        figures["detect_ns"] = first_fail_after(times, fails, step, threshold, step_end) * 1e9
    except MeasureError as error:
        print(f"measure.py trim: {error}", file=sys.stderr)
    return figures


# ==============================================================================
# Mission mode
# ==============================================================================

TRIM_POINT = (27.0, 1.8)
TARGET_MVPP = 30.0


def mission_point_name(temperature, rail):
    """Figure stem of a read point, e.g. cold_1v62 for -40 C and 1.62 V."""
    if (temperature, rail) == TRIM_POINT:
        return "trim"
    side = "cold" if temperature < 27.0 else "hot"
    return f"{side}_{rail:.2f}".replace(".", "v")


def mission_search(log_text):
    """Code that the search stored, refusing a search that did not end in range."""
    stored, searching, finished, clipped = single_value(log_text, "search", 4)
    if searching > 0.5 or finished < 0.5:
        raise MeasureError("the search had not finished at the end of its run")
    if clipped > 0.5:
        raise MeasureError("the search ended out of range")
    if stored != int(stored) or not 0 <= stored <= 63:
        raise MeasureError(f"the search ended at code {stored}")
    return int(stored)


def mission_reads(log_text, level_tolerance=1e-3, low=28.0, high=32.0, reads_per_window=16):
    """Trip and wrong reads of every read run, keyed by (temperature, rail, code).

    A run's trip is the amplitude at which DET - REP, interpolated between
    its settled HIGH and LOW levels, meets THR - REP averaged over the judged
    reads.  The comparator's offset is left out of the trip and is in the
    reads.  A level whose two window means differ by more than
    LEVEL_TOLERANCE refuses the run.  Returns the runs and the largest
    difference between a level's two window means.
    """
    if tagged_lines(log_text, "error"):
        raise MeasureError("the deck reported a failed measure")
    runs = {}
    for words in tagged_lines(log_text, "point"):
        if len(words) != 4:
            raise MeasureError(f"garbled point line: {words}")
        key = tuple(parse_number(word) for word in words[:3])
        if key in runs:
            raise MeasureError(f"point {key} printed twice")
        runs[key] = {"threshold": parse_number(words[3]), "levels": [], "windows": [], "reads": []}
    if not runs:
        raise MeasureError("no point lines")

    def run_of(words, count, tag):
        if len(words) != count:
            raise MeasureError(f"garbled {tag} line: {words}")
        key = tuple(parse_number(word) for word in words[:3])
        if key not in runs:
            raise MeasureError(f"{tag} line for an unknown run: {words}")
        return runs[key]

    for words in tagged_lines(log_text, "level"):
        run = run_of(words, 8, "level")
        start, middle, end, first, second = (parse_number(word) for word in words[3:])
        if not start < middle < end:
            raise MeasureError(f"level windows out of order: {words}")
        run["levels"].append((start, end, first, second))
    for words in tagged_lines(log_text, "window"):
        run = run_of(words, 6, "window")
        if words[5] not in ("pass", "fail"):
            raise MeasureError(f"garbled window line: {words}")
        start, end = parse_number(words[3]), parse_number(words[4])
        if end <= start:
            raise MeasureError(f"window ends before it starts: {words}")
        run["windows"].append((start, end, words[5] == "fail"))
    for words in tagged_lines(log_text, "read"):
        run = run_of(words, 8, "read")
        run["reads"].append(tuple(parse_number(word) for word in words[3:]))

    results = {}
    worst_settle = 0.0
    for key in sorted(runs):
        run = runs[key]
        temperature, rail, stored = key
        name = f"{mission_point_name(temperature, rail)} code {stored:.0f}"
        windows_found = sorted(run["windows"])
        levels = sorted(run["levels"])
        if [expect_fail for _, _, expect_fail in windows_found] != [True, False] or len(levels) != 2:
            raise MeasureError(f"{name}: expected a fail window then a pass window, each with its level")
        for (start, end, _), (level_start, level_end, first, second) in zip(windows_found, levels):
            if abs(start - level_start) > 1e-9 or abs(end - level_end) > 1e-9:
                raise MeasureError(f"{name}: a level does not span its judged window")
            difference = abs(second - first)
            print(f"settle {name.replace(' ', '_')} {start * 1e6:.1f} to {end * 1e6:.1f} us: "
                  f"{first * 1e3:.3f} then {second * 1e3:.3f} mV, difference "
                  f"{difference * 1e3:.3f} against {level_tolerance * 1e3:.3f} mV", file=sys.stderr)
            if difference > level_tolerance:
                raise MeasureError(f"{name}: the level at {end * 1e6:.1f} us still moves "
                                   f"{difference * 1e3:.3g} mV between windows")
            worst_settle = max(worst_settle, difference)
        out_high, out_low = levels[0][3], levels[1][3]
        if out_high <= out_low:
            raise MeasureError(f"{name}: DET - REP at {high:g} mVpp is not above {low:g} mVpp")
        wrong = 0
        thresholds = []
        for start, end, expect_fail in windows_found:
            inside = [read for read in run["reads"] if start <= read[0] < end]
            if len(inside) < reads_per_window:
                raise MeasureError(f"{name}: only {len(inside)} reads in the window from {start * 1e6:.1f} us")
            for _, fail, code, trimming, thr_rep in inside:
                if trimming > 0.5 or code != stored:
                    raise MeasureError(f"{name}: code {code:.0f} read with TRIM {trimming:.0f}, "
                                       f"stored code {stored:.0f}")
                if (fail > run["threshold"]) != expect_fail:
                    wrong += 1
                thresholds.append(thr_rep)
        threshold = sum(thresholds) / len(thresholds)
        trip = low + (high - low) * (threshold - out_low) / (out_high - out_low)
        results[key] = {"trip": trip, "wrong": wrong}
    return results, worst_settle


def trim_point_trip(results, code):
    key = (*TRIM_POINT, float(code))
    if key not in results:
        raise MeasureError(f"no read of code {code} at 27 C and 1.8 V")
    return results[key]["trip"]


def mission_figures(log_text, target=TARGET_MVPP, points=((-40.0, 1.62), (-40.0, 1.98), (125.0, 1.62), (125.0, 1.98))):
    """Figures of the mission bench: the stored code at the trim point and at each read point.

    The trim point reads the stored code and the next one up, which gives
    the trip there and one code's step.  Each read point's drift is its trip
    less the trim point's, with the same code, so the drift stands apart
    from the search's rounding.
    """
    stored = mission_search(log_text)
    results, worst_settle = mission_reads(log_text)
    expected = {(*TRIM_POINT, float(stored)), (*TRIM_POINT, float(stored + 1))}
    expected |= {(float(t), float(v), float(stored)) for t, v in points}
    if set(results) != expected:
        raise MeasureError(f"expected reads {sorted(expected)}, found {sorted(results)}")
    trip_trim = trim_point_trip(results, stored)
    step = trim_point_trip(results, stored + 1) - trip_trim
    if step <= 0:
        raise MeasureError(f"the next code up trips {step:.3g} mVpp from the stored code at the trim point")
    figures = {"stored_code": stored, "trip_trim_mvpp": trip_trim, "code_step_mvpp": step,
               "wrong_trim_point": results[(*TRIM_POINT, float(stored))]["wrong"]}
    wrong_total = 0
    worst_error = 0.0
    worst_drift = 0.0
    for temperature, rail in sorted(points):
        result = results[(float(temperature), float(rail), float(stored))]
        name = mission_point_name(temperature, rail)
        drift = result["trip"] - trip_trim
        figures[f"wrong_{name}"] = result["wrong"]
        figures[f"trip_{name}_mvpp"] = result["trip"]
        figures[f"drift_{name}_mvpp"] = drift
        print(f"trip {name}: {trip_trim:.3f} mVpp at 27 C, 1.8 V, {result['trip']:.3f} mVpp here, "
              f"drift {drift:+.3f} mVpp (code {stored})", file=sys.stderr)
        wrong_total += result["wrong"]
        worst_error = max(worst_error, abs(result["trip"] - target))
        worst_drift = max(worst_drift, abs(drift))
    figures["wrong_reads"] = wrong_total
    figures["trip_error_mvpp"] = worst_error
    figures["drift_mvpp"] = worst_drift
    figures["drift_half_code_mvpp"] = worst_drift + step / 2
    figures["level_settle_mv"] = worst_settle * 1e3
    return figures


def round_up_code(trips, target=TARGET_MVPP):
    """The code that rounds up: the lowest that trips at or above TARGET while the one below trips under it.

    TRIPS maps code to its trip at the trim point, for the stored code and
    its neighbour toward the target.
    """
    for code in sorted(trips):
        if trips[code] >= target and code - 1 in trips and trips[code - 1] < target:
            return code
    raise MeasureError(f"the trim point's reads do not bracket {target:g} mVpp: {trips}")


def mission_round_up_figures(log_text, point=(125.0, 1.62), target=TARGET_MVPP):
    """Figures of the round-up reads: the code above the crossing and the next one, loaded at POINT.

    The trim point reads the stored code and its neighbour toward the
    target, which brackets the crossing; the code above it is the one that
    a die gets when the search rounds up.  The comparator's offset in the
    chip and the tester's set-up move the search's result by a code, so the
    next code up is read at POINT as well, and wrong reads count for both.
    """
    stored = mission_search(log_text)
    results, worst_settle = mission_reads(log_text)
    trips = {int(code): result["trip"] for (temperature, rail, code), result in results.items()
             if (temperature, rail) == TRIM_POINT}
    if stored not in trips:
        raise MeasureError(f"no read of the stored code {stored} at the trim point")
    code = round_up_code(trips, target)
    keys = [(float(point[0]), float(point[1]), float(code + offset)) for offset in (0, 1)]
    expected = set(keys) | {(*TRIM_POINT, float(c)) for c in trips}
    if set(results) != expected:
        raise MeasureError(f"expected reads {sorted(expected)}, found {sorted(results)}")
    name = mission_point_name(*point)
    here, above = (results[key] for key in keys)
    drift = here["trip"] - trips[code]
    print(f"round up {name}: code {code} trips {trips[code]:.3f} mVpp at 27 C, 1.8 V and "
          f"{here['trip']:.3f} mVpp here, drift {drift:+.3f} mVpp; code {code + 1} trips "
          f"{above['trip']:.3f} mVpp here", file=sys.stderr)
    return {"stored_code": stored, "round_up_code": code,
            "trip_trim_mvpp": trips[code], "trip_trim_below_mvpp": trips[code - 1],
            "code_step_mvpp": trips[code] - trips[code - 1],
            f"trip_{name}_mvpp": here["trip"], f"drift_{name}_mvpp": drift,
            f"trip_{name}_next_mvpp": above["trip"],
            "wrong_round_up": here["wrong"], "wrong_next": above["wrong"],
            "wrong_reads": here["wrong"] + above["wrong"], "level_settle_mv": worst_settle * 1e3}


# ==============================================================================
# Start-up
# ==============================================================================

def window_means(log_text):
    """(end time, mean) of every 'window END MEAN' line, in time order."""
    means = []
    for words in tagged_lines(log_text, "window"):
        if len(words) != 2:
            raise MeasureError(f"garbled window line: {words}")
        means.append((parse_number(words[0]), parse_number(words[1])))
    if len(means) < 3:
        raise MeasureError("fewer than three window lines")
    if any(later[0] <= earlier[0] for earlier, later in zip(means, means[1:])):
        raise MeasureError("window times do not increase")
    return means


def mean_ending_at(means, end, slack=1e-9):
    for time, value in means:
        if abs(time - end) <= slack:
            return value
    raise MeasureError(f"no window ends at {end:.4g} s")


def start_up_figures(log_text, window=0.4e-6, settle_pct=0.2, ready_pct=1.0):
    """Error of DET - REP at the stated time against its settled level.

    The settled level is the last window mean, and it counts only if the
    window before it (one window length earlier) agrees within SETTLE_PCT.
    """
    if tagged_lines(log_text, "error"):
        raise MeasureError("the deck reported a failed measure")
    enable = single_value(log_text, "enable")[0]
    stated = single_value(log_text, "stated")[0]
    means = window_means(log_text)
    last_time, settled = means[-1]
    if settled <= 0:
        raise MeasureError("settled output is not positive")
    previous = mean_ending_at(means, last_time - window)
    drift = 100.0 * abs(settled - previous) / settled
    if drift > settle_pct:
        raise MeasureError(f"output still moves {drift:.3g} % between the last two windows")
    error = 100.0 * abs(mean_ending_at(means, stated) - settled) / settled
    ready = None
    for time, value in means:
        if 100.0 * abs(value - settled) / settled > ready_pct:
            ready = None
        elif ready is None:
            ready = time
    gates = tagged_lines(log_text, "gate")
    if len(gates) < 1 or any(len(words) != 3 for words in gates):
        raise MeasureError("missing or garbled gate lines")
    gate_error = max(abs(parse_number(early) - parse_number(late)) for _, early, late in gates)
    return {
        "gates_error_mv": gate_error * 1e3,
        "error_pct": error,
        "stated_us": (stated - enable) * 1e6,
        "ready_us": (ready - enable) * 1e6,
        "settled_mv": settled * 1e3,
        "settle_check_pct": drift,
    }


# ==============================================================================
# Run log
# ==============================================================================

END_OF_RUN = "Note: Simulation executed from .control section"


def read_log(path):
    """Text of a deck's run log, refused when it is not whole.

    A log must be UTF-8, must end with ngspice's closing note of a control
    section and a newline, and must hold no error line.
    """
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path} is not UTF-8 (byte {error.start})") from None
    if not text.endswith("\n") or END_OF_RUN not in text:
        raise MeasureError(f"{path} ends before the run did")
    for line in text.splitlines():
        words = line.split()
        if words and words[0].rstrip(":").lower() == "error":
            raise MeasureError(f"the run reported an error: {line.strip()}")
    return text


# ==============================================================================
# Command line
# ==============================================================================

def main(argv):
    if len(argv) != 2 or argv[1] not in ("transfer", "flatness", "crossing", "chain", "trim", "start_up"):
        print("usage: measure.py transfer|flatness|crossing|chain|trim|start_up", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    try:
        text = read_log(log)
        if argv[1] == "transfer":
            figures = transfer_figures(text)
        elif argv[1] == "flatness":
            figures = flatness_figures(text)
        elif argv[1] == "crossing":
            figures = crossing_figures(text)
        elif argv[1] == "chain":
            figures = chain_figures(text)
        elif argv[1] == "start_up":
            figures = start_up_figures(text)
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
