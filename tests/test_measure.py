# ------------------------------------------------------------------------------
# test_measure.py : known-answer cases for the bench post-processing
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


# ==============================================================================
# Transfer
# ==============================================================================

def test_fit_line_exact_line():
    amplitudes = [10, 20, 30, 40, 50]
    outputs = [4.0 * a - 36.0 for a in amplitudes]
    slope, intercept, deviation = measure.fit_line(amplitudes, outputs)
    assert slope == pytest.approx(4.0, abs=1e-9)
    assert intercept == pytest.approx(-36.0, abs=1e-9)
    assert deviation == pytest.approx(0.0, abs=1e-9)


def test_fit_line_deviation_in_percent_of_top_output():
    amplitudes = [10, 20, 30, 40, 50]
    outputs = [0.0, 10.0, 20.0, 30.0, 40.0]
    outputs[2] += 5.0
    slope, intercept, deviation = measure.fit_line(amplitudes, outputs)
    assert slope == pytest.approx(1.0)
    assert intercept == pytest.approx(-9.0)
    # residual at 30 is 5 - 1 = 4, top output is 40
    assert deviation == pytest.approx(10.0)


def test_fit_line_order_does_not_matter():
    amplitudes = [10, 20, 30, 40, 50]
    outputs = [12.0, 47.0, 94.0, 146.0, 200.0]
    forward = measure.fit_line(amplitudes, outputs)
    backward = measure.fit_line(amplitudes[::-1], outputs[::-1])
    assert forward == pytest.approx(backward)


def test_fit_line_rejects_short_or_repeated_input():
    with pytest.raises(measure.MeasureError):
        measure.fit_line([10, 20], [1, 2])
    with pytest.raises(measure.MeasureError):
        measure.fit_line([10, 10, 20], [1, 2, 3])


def settled_line(name, amplitude_mvpp, output_mv, end_us, first_mv=None):
    first = output_mv if first_mv is None else first_mv
    return f"point {name} {amplitude_mvpp / 1000:.3f} {end_us}e-6 {first / 1000:.7f} {output_mv / 1000:.7f}"


def transfer_log(low=lambda a: 4.0 * a - 36.0, high=lambda a: 0.8 * a - 30.0, moved=None):
    lines = [settled_line("zero", 0, 0.3, 3.6)]
    for name, law, amplitudes in (("low", low, (10, 20, 30, 40, 50)), ("high", high, (50, 100, 150, 200, 250))):
        for k, amplitude in enumerate(amplitudes):
            first = None if moved is None or moved[:2] != (name, amplitude) else law(amplitude) + moved[2]
            lines.append(settled_line(name, amplitude, law(amplitude), 6.0 + 3.0 * k, first))
    return "\n".join(lines)


def test_transfer_figures_from_points():
    figures = measure.transfer_figures(transfer_log())
    assert figures["slope_low"] == pytest.approx(4.0, rel=1e-6)
    assert figures["slope_high"] == pytest.approx(0.8, rel=1e-6)
    assert figures["intercept_low_mv"] == pytest.approx(-36.0, abs=1e-3)
    assert figures["lowest_high_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["zero_output_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["settle_ratio"] == pytest.approx(0.0, abs=1e-6)


def test_transfer_figures_read_the_later_window():
    # The later window is the output; reading the first would raise the
    # slope by 0.006.
    figures = measure.transfer_figures(transfer_log(moved=("low", 50, 0.3)))
    assert figures["slope_low"] == pytest.approx(4.0, rel=1e-6)
    assert figures["settle_ratio"] == pytest.approx(0.3 / 0.328, rel=1e-3)


def test_transfer_settle_tolerance_is_the_larger_of_share_and_floor():
    assert measure.settle_tolerance(0.2) == pytest.approx(0.4e-3)
    assert measure.settle_tolerance(-0.2) == pytest.approx(0.4e-3)
    assert measure.settle_tolerance(0.02) == pytest.approx(0.1e-3)


@pytest.mark.parametrize("moved", [("low", 30, 0.2), ("low", 30, -0.2), ("high", 50, 0.11), ("high", 50, -0.11),
                                   ("low", 50, 0.33), ("low", 50, -0.33)])
def test_transfer_refuses_an_unsettled_point_moving_either_way(moved):
    # 84 mV allows 0.168 mV, 10 mV allows 0.1 mV, 164 mV allows 0.328 mV
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.transfer_figures(transfer_log(moved=moved))


def test_transfer_settle_ratio_is_the_worst_point_in_either_order():
    early = transfer_log(moved=("low", 10, 0.09)).replace(
        settled_line("low", 40, 124.0, 15.0), settled_line("low", 40, 124.0, 15.0, 124.1))
    late = transfer_log(moved=("low", 10, 0.01)).replace(
        settled_line("low", 40, 124.0, 15.0), settled_line("low", 40, 124.0, 15.0, 124.2))
    assert measure.transfer_figures(early)["settle_ratio"] == pytest.approx(0.9, rel=1e-3)
    assert measure.transfer_figures(late)["settle_ratio"] == pytest.approx(0.2 / 0.248, rel=1e-3)


def test_transfer_figures_reject_missing_and_garbled_points():
    lines = transfer_log().splitlines()
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures("\n".join(lines[:-1]))
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures("\n".join(lines[1:]))
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures("\n".join(lines + ["point low 0.01 6e-6 nan 0.01"]))
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures("\n".join(lines + ["point low 0.01 0.01"]))
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures("\n".join(lines + ["point mid 0.01 6e-6 0.01 0.01"]))
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(transfer_log() + "\nerror a measure failed")
    swapped = transfer_log().replace("point low 0.020", "point low 0.060")
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(swapped)


# ==============================================================================
# Flatness
# ==============================================================================

def test_flatness_sign_and_size():
    assert measure.flatness_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.flatness_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.flatness_db(-0.1, 1.0)


FLATNESS_RUN = (
    "flat low 5e6 6.1e-6 0.1 0.1 1\n"
    "flat low 50e6 6.1e-6 0.05 0.05 1\n"
    "flat high 5e6 6.1e-6 0.1 0.1 1\n"
    "flat high 50e6 6.1e-6 0.1 0.1 1\n"
)


def test_flatness_figures_need_every_point():
    with pytest.raises(measure.MeasureError):
        measure.flatness_figures(FLATNESS_RUN)
    figures = measure.flatness_figures(FLATNESS_RUN + "flat low 100e6 6.1e-6 0.025 0.025 1\n")
    assert figures["flatness_low_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["flatness_100_low_db"] == pytest.approx(-12.041, abs=1e-3)
    assert figures["flatness_high_db"] == pytest.approx(0.0, abs=1e-9)


def test_flatness_reads_the_last_window_and_checks_the_one_before():
    # The point is the last window; a first window 0.15 % off passes and
    # one 0.3 % off (in either direction) refuses the whole run.
    base = FLATNESS_RUN + "flat low 100e6 6.1e-6 0.025 0.025 1\n"
    moved = base.replace("flat low 50e6 6.1e-6 0.05 0.05 1", "flat low 50e6 6.1e-6 0.05 0.04993 1")
    figures = measure.flatness_figures(moved)
    assert figures["flatness_low_db"] == pytest.approx(20 * __import__("math").log10(0.4993), abs=1e-4)
    assert figures["settle_check_pct"] == pytest.approx(0.1402, abs=1e-3)
    for first in ("0.05015", "0.04985"):
        unsettled = base.replace("flat low 50e6 6.1e-6 0.05 0.05 1", f"flat low 50e6 6.1e-6 {first} 0.05 1")
        with pytest.raises(measure.MeasureError):
            measure.flatness_figures(unsettled)


def test_flatness_refuses_garbled_and_failed_runs():
    base = FLATNESS_RUN + "flat low 100e6 6.1e-6 0.025 0.025 1\n"
    with pytest.raises(measure.MeasureError):
        measure.flatness_figures(base + "flat low 5e6 6.1e-6 0.1 0.1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.flatness_figures(base.replace("flat high 5e6 6.1e-6 0.1 0.1 1", "flat high 5e6 0.1 0.1 1"))
    with pytest.raises(measure.MeasureError):
        measure.flatness_figures(base + "error a measure failed\n")
    with pytest.raises(measure.MeasureError):
        measure.flatness_figures(base.replace("flat low 50e6 6.1e-6 0.05 0.05 1", "flat low 50e6 14.1e-6 0.05 0.05 0"))


# ==============================================================================
# Reads
# ==============================================================================

SEGMENTS = [(0.0, 2.0e-6, False), (2.0e-6, 4.0e-6, True)]


def reads(values):
    return [k * 0.5e-6 for k in range(len(values))], values


def test_judge_reads_counts_only_after_settle():
    # reads at 0, 0.5, ... 3.5 us; judged from 1.5 us into each segment
    times, values = reads([1.8, 1.8, 0.0, 1.8, 0.0, 0.0, 0.0, 1.8])
    wrong, judged, wrong_times = measure.judge_reads(times, values, SEGMENTS, 0.9, 1.5e-6)
    assert judged == 2
    assert wrong == 1
    assert wrong_times == [1.5e-6]


def test_judge_reads_swapped_expectation():
    times, values = reads([0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8])
    swapped = [(start, end, not fail) for start, end, fail in SEGMENTS]
    assert measure.judge_reads(times, values, SEGMENTS, 0.9, 0.0)[0] == 0
    assert measure.judge_reads(times, values, swapped, 0.9, 0.0)[0] == 8


def test_ready_time_is_first_read_after_the_last_wrong_one():
    times, values = reads([1.8, 0.0, 1.8, 0.0])
    assert measure.ready_time(times, values, SEGMENTS[0], 0.9) == pytest.approx(1.5e-6)
    times, values = reads([0.0, 0.0, 0.0, 0.0])
    assert measure.ready_time(times, values, SEGMENTS[0], 0.9) == pytest.approx(0.0)


def test_parse_segments_rejects_garbled_lines():
    with pytest.raises(measure.MeasureError):
        measure.parse_segments("segment 0 1e-6 maybe\nthreshold 0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.parse_segments("segment 0 1e-6 pass\n")
    segments, threshold = measure.parse_segments("threshold 0.9\nsegment 0 1e-6 fail\n")
    assert segments == [(0.0, 1e-6, True)] and threshold == 0.9


def test_samples_from_log_garbled_and_unordered():
    with pytest.raises(measure.MeasureError):
        measure.samples_from_log("read 0.0 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.samples_from_log("read 0.0 1.8\nread 5e-08 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.samples_from_log("read 5e-08 1.8\nread 0.0 1.8\n")
    assert measure.samples_from_log("read 0 0\nnoise\nread 5e-08 1.8\n") == ([0.0, 5e-08], [0.0, 1.8])


def chain_log(stray_read):
    """Pass then fail segments, with one stray fail read in the first."""
    lines = ["threshold 0.9", "segment 0 2e-6 pass", "segment 2e-6 4e-6 fail",
             "range_edge 2e-6 4e-6 fail",
             "recovery_edge 2e-6 4e-6 fail",
             "range_level 2e-6 4e-6 0.1200 0.1710 0.087",
             "segment_level 0 2e-6 0.0101 0.0100 0.087",
             "segment_level 2e-6 4e-6 0.1702 0.1700 0.087"]
    for k in range(80):
        time = k * 50e-9
        value = 1.8 if (time >= 2e-6 or k == stray_read) else 0.0
        lines.append(f"read {time:.6e} {value}")
    return "\n".join(lines)


def test_chain_figures_end_to_end():
    figures = measure.chain_figures(chain_log(stray_read=3))
    assert figures["wrong_reads"] == 0
    assert figures["judged_reads"] == 20
    assert figures["ready_ns"] == pytest.approx(200.0)
    assert figures["range_false_reads"] == 0
    assert figures["range_recovery_ns"] == 0.0
    assert figures["range_margin_mv"] == pytest.approx(33.0)
    assert figures["margin_mv"] == pytest.approx(77.0)
    assert figures["settle_ratio"] == pytest.approx(0.2 / 20.75)


def test_chain_figures_leave_out_ready_when_never_settled(capsys):
    figures = measure.chain_figures(chain_log(stray_read=39))
    assert "ready_ns" not in figures
    assert figures["wrong_reads"] == 1
    assert "ready_ns not printed" in capsys.readouterr().err


def test_chain_figures_need_range_and_level_lines():
    whole = chain_log(stray_read=3)
    for tag in ("range_edge", "recovery_edge", "range_level", "segment_level"):
        cut = "\n".join(line for line in whole.splitlines() if not line.startswith(tag))
        with pytest.raises(measure.MeasureError):
            measure.chain_figures(cut)


# ==============================================================================
# Overload recovery
# ==============================================================================

def test_overload_recovery_known_answer():
    # false fail reads at 1.2 and 1.45 us after an overload that ends at 1 us
    times, values = clocked_reads([0.9e-6, 1.2e-6, 1.45e-6])
    figures = measure.overload_figures("recovery_edge 1e-6 3e-6 pass\n", times, values, 0.9)
    assert figures == {"overload_false_reads": 2, "overload_recovery_ns": pytest.approx(450.0)}


def test_overload_recovery_left_out_when_never_recovered(capsys):
    times, values = clocked_reads([1.2e-6, 2.95e-6])
    figures = measure.overload_figures("recovery_edge 1e-6 3e-6 pass\n", times, values, 0.9)
    assert "overload_recovery_ns" not in figures
    assert figures["overload_false_reads"] == 2
    assert "still wrong" in capsys.readouterr().err


def test_overload_recovery_refuses_missing_or_garbled_lines():
    times, values = clocked_reads([])
    for text in ("", "recovery_edge 1e-6 3e-6\n", "recovery_edge 3e-6 1e-6 pass\n",
                 "recovery_edge 1e-6 3e-6 pass\nrecovery_edge 1e-6 3e-6 pass\n"):
        with pytest.raises(measure.MeasureError):
            measure.overload_figures(text, times, values, 0.9)


# ==============================================================================
# Range changes
# ==============================================================================

def clocked_reads(fail_times, end=4e-6, period=50e-9):
    times = [k * period for k in range(round(end / period))]
    values = [1.8 if any(abs(t - f) < 1e-12 for f in fail_times) else 0.0 for t in times]
    return times, values


def test_range_recovery_counts_false_reads_from_the_edge():
    # fail reads at 0.9 us (before the edge), 1.2 and 1.45 us, and 3.1 us (after the window)
    times, values = clocked_reads([0.9e-6, 1.2e-6, 1.45e-6, 3.1e-6])
    count, recovery = measure.range_recovery(times, values, (1e-6, 3e-6, False), 0.9)
    assert count == 2
    assert recovery == pytest.approx(0.45e-6)
    count, recovery = measure.range_recovery(times, values, (1e-6, 3e-6, True), 0.9)
    assert count == 38
    assert recovery == pytest.approx(1.95e-6)


def test_range_recovery_is_zero_without_false_reads():
    times, values = clocked_reads([])
    assert measure.range_recovery(times, values, (1e-6, 3e-6, False), 0.9) == (0, 0.0)


def test_range_figures_take_the_slowest_edge_in_both_orders():
    times, values = clocked_reads([0.3e-6, 3.2e-6])
    early = ("range_edge 0 2e-6 pass\n", "range_level 0 2e-6 0.01 0.05 0.087\n")
    late = ("range_edge 2e-6 4e-6 pass\n", "range_level 2e-6 4e-6 0.01 0.07 0.087\n")
    for first, second in ((early, late), (late, early)):
        log = first[0] + second[0] + first[1] + second[1]
        figures = measure.range_figures(log, times, values, 0.9)
        assert figures["range_false_reads"] == 2
        assert figures["range_recovery_ns"] == pytest.approx(1200.0)
        assert figures["range_margin_mv"] == pytest.approx(17.0)


def test_range_margin_by_expectation():
    windows = [(0.0, 2e-6, False), (2e-6, 4e-6, True)]
    # pass: 87 - 60 = 27 mV; fail: 100 - 87 = 13 mV
    log = "range_level 0 2e-6 0.01 0.06 0.087\nrange_level 2e-6 4e-6 0.10 0.30 0.087\n"
    assert measure.range_margin(log, windows) == pytest.approx(13.0)
    swapped = [(start, end, not fail) for start, end, fail in windows]
    # fail: 10 - 87 = -77 mV; pass: 87 - 300 = -213 mV
    assert measure.range_margin(log, swapped) == pytest.approx(-213.0)


def test_range_margin_refuses_missing_or_garbled_lines():
    windows = [(0.0, 2e-6, False)]
    with pytest.raises(measure.MeasureError):
        measure.range_margin("", windows)
    with pytest.raises(measure.MeasureError):
        measure.range_margin("range_level 0 2e-6 0.01 0.087\n", windows)
    with pytest.raises(measure.MeasureError):
        measure.range_margin("range_level 1e-6 2e-6 0.01 0.06 0.087\n", windows)
    with pytest.raises(measure.MeasureError):
        measure.range_margin("range_level 0 2e-6 0.07 0.06 0.087\n", windows)
    with pytest.raises(measure.MeasureError):
        measure.range_margin("range_level 0 2e-6 0.01 inf 0.087\n", windows)


def test_range_recovery_refuses_unclocked_windows():
    times, values = clocked_reads([])
    gapped = [(t, v) for t, v in zip(times, values) if not 1.5e-6 < t < 1.7e-6]
    with pytest.raises(measure.MeasureError):
        measure.range_recovery([t for t, _ in gapped], [v for _, v in gapped], (1e-6, 3e-6, False), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.range_recovery(times, values, (1e-6, 5e-6, False), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.range_recovery(times, values, (5e-6, 6e-6, False), 0.9)


def test_range_edge_lines_garbled_or_missing():
    with pytest.raises(measure.MeasureError):
        measure.parse_range_windows("segment 0 1e-6 pass\n")
    with pytest.raises(measure.MeasureError):
        measure.parse_range_windows("range_edge 0 1e-6 maybe\n")
    with pytest.raises(measure.MeasureError):
        measure.parse_range_windows("range_edge 2e-6 1e-6 pass\n")
    with pytest.raises(measure.MeasureError):
        measure.parse_range_windows("range_edge 0 oops pass\n")
    assert measure.parse_range_windows("range_edge 1e-6 2e-6 fail\n") == [(1e-6, 2e-6, True)]


LEVEL_SEGMENTS = [(0.0, 2e-6, False), (2e-6, 4e-6, True)]


def test_level_figures_margin_by_expectation_in_both_orders():
    # pass: 87 - 45 = 42 mV, tolerance 10.5 mV; fail: 120.5 - 87 = 33.5 mV, tolerance 8.375 mV
    lines = ["segment_level 0 2e-6 0.0452 0.0450 0.087", "segment_level 2e-6 4e-6 0.1180 0.1205 0.087"]
    figures = measure.level_figures("\n".join(lines), LEVEL_SEGMENTS)
    assert figures["margin_mv"] == pytest.approx(33.5)
    assert figures["settle_ratio"] == pytest.approx(2.5 / 8.375)
    figures = measure.level_figures("\n".join(reversed(lines)), list(reversed(LEVEL_SEGMENTS)))
    assert figures["margin_mv"] == pytest.approx(33.5)
    assert figures["settle_ratio"] == pytest.approx(2.5 / 8.375)


def test_level_figures_refuse_unsettled_missing_or_garbled_lines():
    good = "segment_level 0 2e-6 0.045 0.045 0.087\nsegment_level 2e-6 4e-6 0.12 0.12 0.087\n"
    assert measure.level_figures(good.replace("0.12 0.12", "0.112 0.12"), LEVEL_SEGMENTS)["settle_ratio"] < 1
    with pytest.raises(measure.MeasureError):
        measure.level_figures(good.replace("0.12 0.12", "0.111 0.12"), LEVEL_SEGMENTS)
    with pytest.raises(measure.MeasureError):
        measure.level_figures(good.replace("0.045 0.045", "0.0455 0.0935"), LEVEL_SEGMENTS)
    with pytest.raises(measure.MeasureError):
        measure.level_figures(good.splitlines()[0], LEVEL_SEGMENTS)
    with pytest.raises(measure.MeasureError):
        measure.level_figures(good.replace("2e-6 4e-6", "3e-6 4e-6"), LEVEL_SEGMENTS)
    with pytest.raises(measure.MeasureError):
        measure.level_figures(good.replace("0.12 0.12 0.087", "0.12 0.087"), LEVEL_SEGMENTS)
    with pytest.raises(measure.MeasureError):
        measure.level_figures(good.replace("0.045 0.045", "0.045 nan"), LEVEL_SEGMENTS)


# ==============================================================================
# Crossing
# ==============================================================================

def crossing_log(points):
    return "\n".join(settled_line("low", a, y, 2.0 + 1.5 * k) for k, (a, y) in enumerate(points))


def test_crossing_slope_known_answer():
    figures = measure.crossing_figures(crossing_log([(10, 4.0), (30, 84.0), (50, 164.0)]))
    assert figures["slope_low"] == pytest.approx(4.0, rel=1e-6)
    assert figures["intercept_low_mv"] == pytest.approx(-36.0, abs=1e-3)


def test_crossing_slope_sign_follows_the_output():
    figures = measure.crossing_figures(crossing_log([(10, 164.0), (30, 84.0), (50, 4.0)]))
    assert figures["slope_low"] == pytest.approx(-4.0, rel=1e-6)


def test_crossing_refuses_an_unsettled_point_moving_either_way():
    for first in ("0.0838", "0.0842"):
        text = crossing_log([(10, 4.0), (30, 84.0), (50, 164.0)]).replace(
            "3.5e-6 0.0840000", f"3.5e-6 {first}")
        assert first in text
        with pytest.raises(measure.MeasureError, match="not settled"):
            measure.crossing_figures(text)


def test_crossing_settle_ratio_in_either_order():
    text = crossing_log([(10, 4.0), (30, 84.0), (50, 164.0)])
    first_worst = text.replace("2.0e-6 0.0040000", "2.0e-6 0.0040900").replace("3.5e-6 0.0840000", "3.5e-6 0.0840168")
    second_worst = text.replace("2.0e-6 0.0040000", "2.0e-6 0.0040100").replace("3.5e-6 0.0840000", "3.5e-6 0.0841512")
    assert measure.crossing_figures(first_worst)["settle_ratio"] == pytest.approx(0.9, rel=1e-3)
    assert measure.crossing_figures(second_worst)["settle_ratio"] == pytest.approx(0.9, rel=1e-3)
    assert measure.crossing_figures(text)["settle_ratio"] == pytest.approx(0.0, abs=1e-9)


def test_crossing_figures_reject_missing_garbled_or_failed_input():
    points = [(10, 4.0), (30, 84.0), (50, 164.0)]
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures(crossing_log(points[:2]))
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures(crossing_log(points).replace("0.1640000", "x"))
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures(crossing_log(points).replace("point low 0.010", "point high 0.010"))
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures("point low 0.010 0.004\npoint low 0.030 0.084\npoint low 0.050 0.164")
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures(crossing_log(points) + "\nerror a measure failed")


# ==============================================================================
# Trim error and command line
# ==============================================================================

def test_main_fails_without_run_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2


# ==============================================================================
# Trim
# ==============================================================================

def ripple_lines(values, start=9.0e-6, step=50e-9, halves=(0.05, 0.05)):
    end = start + len(values) * step
    lines = [f"ripple_window {start} {end}",
             f"level_settle {start} {0.5 * (start + end)} {end} {halves[0]} {halves[1]}"]
    lines += [f"edge {start + k * step:.6e} {value}" for k, value in enumerate(values)]
    return lines


def search_codes(det, offset, lsb, base):
    """Trial codes of a 6-bit search and whether each read fails."""
    kept, trials = 0, []
    for bit in (32, 16, 8, 4, 2, 1):
        code = kept | bit
        failed = det - (base + (code + 0.5) * lsb) > offset
        trials.append((code, failed))
        if failed:
            kept = code
    return trials, kept + 1


def trim_log(fail_after_step=True, search_done=True, lsb=0.003, thr_error=0.0, hold=5, base=0.0,
             det=0.084, offset=-0.006, zero=(0.0011, 0.0010), level=(0.0764, 0.0760)):
    trials, code = search_codes(det, offset, lsb, base)
    lines = ["threshold 0.9", "step 7.0e-6 8.5e-6", "search_end 3.0e-6",
             f"levels 0.076 0.092 {base + code * lsb} {base}",
             "tight 3.0e-6 3.8e-6 pass", "tight 3.8e-6 4.6e-6 fail",
             "segment 4.6e-6 5.4e-6 pass", "segment 5.4e-6 6.2e-6 fail",
             "segment 6.2e-6 7.0e-6 pass",
             "rep_span 0.8 0.8004 0.7999",
             "read_settle 3.0e-6 3.4e-6 3.8e-6 0.0800 0.0802",
             "read_settle 3.8e-6 4.2e-6 4.6e-6 0.0880 0.0876",
             f"level_settle 4.6e-6 5.0e-6 5.4e-6 {level[0]} {level[1]}",
             "level_settle 5.4e-6 5.8e-6 6.2e-6 0.0920 0.0918",
             f"zero_settle 6.2e-6 6.6e-6 7.0e-6 {zero[0]} {zero[1]}"]
    lines += ripple_lines([0.05 + 0.001 * (k % 4) for k in range(32)])
    # one settling sample at the default code with TRIM high, then the trials
    read = 2 * hold - 1
    for k in range(170):
        time = k * 50e-9
        trial = (k - 1) // hold
        if k == 0:
            value, trimming, thr, fail = 29, 1, base + 29.5 * lsb, 0.0
        elif trial < len(trials):
            value, failed = trials[trial]
            trimming = 1
            thr = base + (value + 0.5) * lsb + (thr_error if k == read else 0.0)
            fail = 1.8 if failed else 0.0
        else:
            value, trimming, thr = code, 0 if search_done else 1, base + code * lsb
            fail = 1.8 if (3.8e-6 <= time < 4.6e-6 or 5.4e-6 <= time < 6.2e-6
                           or (time >= 7.2e-6 and fail_after_step)) else 0.0
        lines.append(f"sample {time:.6e} {fail} {value} {thr} {trimming} 0")
        if 1 <= k <= hold * len(trials) + 1:
            lines.append(f"edge {time - 25e-9:.6e} {det - thr}")
    return "\n".join(lines)


def test_trim_figures_known_answer():
    figures = measure.trim_figures(trim_log())
    assert figures["wrong_reads"] == 0
    assert figures["wrong_reads_tight"] == 0
    assert figures["trim_code"] == 30
    assert figures["lsb_mv"] == pytest.approx(3.0)
    assert figures["detect_ns"] == pytest.approx(200.0)
    assert figures["thr_settling_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["zero_settle_mv"] == pytest.approx(0.1)
    assert figures["level_settle_mv"] == pytest.approx(0.4)
    assert figures["read_settle_mv"] == pytest.approx(0.4)


def test_untrimmed_error_from_the_search_bracket():
    # DET - REP 84 mV, comparator trips 6 mV below THR: code 29 fails
    # (88.5 mV) and code 30 passes (91.5 mV), so 30 mVpp trips at 90 mV.
    # Code 29 without TRIM is 87 mV, 3 mV lower at 4 mV/mVpp.
    figures = measure.trim_figures(trim_log())
    assert figures["untrimmed_error_mvpp"] == pytest.approx(-0.75)
    assert figures["comparator_offset_mv"] == pytest.approx(-6.0)
    assert figures["offset_bracket_mv"] == pytest.approx(3.0)


def test_untrimmed_error_follows_the_offset_sign():
    # a trip 6 mV above THR: 29 mVpp of margin the other way
    figures = measure.trim_figures(trim_log(det=0.096, offset=0.006))
    assert figures["trim_code"] == 30
    assert figures["untrimmed_error_mvpp"] == pytest.approx(-0.75)
    assert figures["comparator_offset_mv"] == pytest.approx(6.0)
    figures = measure.trim_figures(trim_log(det=0.084, offset=0.0))
    # trips at THR: codes 27 fail, 28 pass, 30 mVpp at 84 mV, code 29 at 87 mV
    assert figures["trim_code"] == 28
    assert figures["untrimmed_error_mvpp"] == pytest.approx(0.75)
    assert figures["comparator_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_untrimmed_error_helper_known_answer():
    assert measure.untrimmed_error(76.0, 92.0, 87.0, 90.0) == pytest.approx(-0.75)
    assert measure.untrimmed_error(76.0, 92.0, 93.0, 90.0) == pytest.approx(0.75)
    with pytest.raises(measure.MeasureError):
        measure.untrimmed_error(92.0, 76.0, 87.0, 90.0)


def test_search_bracket_refuses_a_gap_or_one_sided_search():
    # a pass read at code 30 turned fail leaves no pass one code above a fail
    log = trim_log()
    lines = log.splitlines()
    garbled = [line.replace(" 0.0 30 ", " 1.8 30 ") if line.startswith("sample") else line for line in lines]
    with pytest.raises(measure.MeasureError):
        measure.trim_figures("\n".join(garbled))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_log(det=0.3))


def test_search_bracket_needs_its_edges():
    lines = trim_log().splitlines()
    # the pass read at code 30 is the fifth trial, read at sample 25
    edge = f"edge {25 * 50e-9 - 25e-9:.6e} "
    assert any(line.startswith(edge) for line in lines)
    with pytest.raises(measure.MeasureError):
        measure.trim_figures("\n".join(line for line in lines if not line.startswith(edge)))
    garbled = [line + " 0.1" if line.startswith(edge) else line for line in lines]
    with pytest.raises(measure.MeasureError):
        measure.trim_figures("\n".join(garbled))


def test_zero_settle_refuses_a_moving_zero_in_either_direction():
    assert measure.trim_figures(trim_log(zero=(0.0010, 0.0019)))["zero_settle_mv"] == pytest.approx(0.9)
    for zero in ((0.0010, 0.0021), (0.0021, 0.0010)):
        with pytest.raises(measure.MeasureError):
            measure.trim_figures(trim_log(zero=zero))


def test_level_settle_refuses_a_moving_slope_level_in_either_direction():
    assert measure.trim_figures(trim_log(level=(0.0770, 0.0761)))["level_settle_mv"] == pytest.approx(0.9)
    for level in ((0.0760, 0.0772), (0.0772, 0.0760)):
        with pytest.raises(measure.MeasureError):
            measure.trim_figures(trim_log(level=level))
    log = trim_log()
    with pytest.raises(measure.MeasureError):
        measure.trim_figures("\n".join(line for line in log.splitlines() if not line.startswith("level_settle")))


def test_zero_settle_refuses_missing_or_garbled_lines():
    log = trim_log()
    line = next(line for line in log.splitlines() if line.startswith("zero_settle"))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(log.replace(line, ""))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(log.replace(line, "zero_settle 6.2e-6 6.6e-6 7.0e-6 0.001"))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(log.replace(line, "zero_settle 6.6e-6 6.2e-6 7.0e-6 0.001 0.001"))


def test_read_settle_picks_the_larger_difference_in_both_orders():
    text = "read_settle 1 2 3 0.080 0.081\nread_settle 4 5 6 0.090 0.0880"
    assert measure.settle_check(text, "read_settle", None) == pytest.approx(0.002)
    reversed_text = "\n".join(text.splitlines()[::-1])
    assert measure.settle_check(reversed_text, "read_settle", None) == pytest.approx(0.002)


def test_trim_figures_judge_the_reads_before_the_step():
    lines = trim_log().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(f"sample {6.5e-6:.6e} "))
    lines[index] = lines[index].replace(" 0.0 30 ", " 1.8 30 ")
    assert measure.trim_figures("\n".join(lines))["wrong_reads"] == 1
    short = trim_log().replace("segment 6.2e-6 7.0e-6 pass", "segment 6.2e-6 6.6e-6 pass")
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(short)


def test_trim_settling_error_picks_the_worst_read():
    assert measure.trim_figures(trim_log(thr_error=0.0012))["thr_settling_mv"] == pytest.approx(1.2)
    assert measure.trim_figures(trim_log(thr_error=-0.0007))["thr_settling_mv"] == pytest.approx(0.7)


def test_trim_figures_fail_on_unfinished_search_and_omit_missing_detection():
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_log(search_done=False))
    assert "detect_ns" not in measure.trim_figures(trim_log(fail_after_step=False))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_log().replace("levels", "levelz"))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_log() + "\nerror a measure failed")


def test_detection_counts_only_reads_inside_the_step_window():
    # the first fail read comes 200 ns after the step, after a window of 100 ns
    short = trim_log().replace("step 7.0e-6 8.5e-6", "step 7.0e-6 7.1e-6")
    assert "detect_ns" not in measure.trim_figures(short)
    late = trim_log().replace("step 7.0e-6 8.5e-6", "step 6.9e-6 8.5e-6")
    assert measure.trim_figures(late)["detect_ns"] == pytest.approx(300.0)
    for line in ("step 7.0e-6", "step 7.0e-6 8.5e-6 9.0e-6", "step 7.0e-6 late"):
        with pytest.raises(measure.MeasureError):
            measure.trim_figures(trim_log().replace("step 7.0e-6 8.5e-6", line))


def test_detection_fails_without_reads_after_the_step():
    with pytest.raises(measure.MeasureError):
        measure.first_fail_after([1e-6, 2e-6], [0.0, 1.8], 3e-6, 0.9)
    assert measure.first_fail_after([1e-6, 2e-6, 3e-6], [1.8, 0.0, 1.8], 1.5e-6, 0.9) == pytest.approx(1.5e-6)


def test_trim_settling_error_follows_the_read_delay():
    # 9 samples a trial (8 cycles to the read): the read is the eighth
    log = trim_log(thr_error=0.0009, hold=9)
    assert measure.trim_figures(log)["thr_settling_mv"] == pytest.approx(0.9)
    # an error on the last sample of the trial, after the read, is not judged
    lines = trim_log(hold=9).splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(f"sample {18 * 50e-9:.6e} "))
    words = lines[index].split()
    words[4] = str(float(words[4]) + 0.002)
    lines[index] = " ".join(words)
    assert measure.trim_figures("\n".join(lines))["thr_settling_mv"] == pytest.approx(0.0, abs=1e-9)


def test_base_drift_picks_the_larger_excursion():
    figures = measure.trim_figures(trim_log())
    # REP ends at 0.8 V, 0.4 mV above and 0.1 mV below
    assert figures["rep_drift_mv"] == pytest.approx(0.4)
    below = trim_log().replace("rep_span 0.8 0.8004 0.7999", "rep_span 0.8 0.8001 0.7992")
    assert measure.trim_figures(below)["rep_drift_mv"] == pytest.approx(0.8)


def test_base_drift_rejects_missing_garbled_or_inconsistent_span():
    for line in ("", "rep_span 0.8 0.8004", "rep_span 0.8 high 0.7999",
                 "rep_span 0.8 0.7999 0.8004", "rep_span 0.81 0.8004 0.7999"):
        log = trim_log().replace("rep_span 0.8 0.8004 0.7999", line)
        with pytest.raises(measure.MeasureError):
            measure.trim_figures(log)


def test_sampled_ripple_peak_to_peak_of_the_window():
    # edges cycle through 50, 51, 52 and 53 mV
    assert measure.trim_figures(trim_log())["det_thr_ripple_mv"] == pytest.approx(3.0)
    values = [0.05] * 20 + [0.056, 0.044] + [0.05] * 10
    text = "\n".join(ripple_lines(values))
    assert measure.sampled_ripple(text) == pytest.approx(0.012)
    assert measure.sampled_ripple("\n".join(ripple_lines(values[::-1]))) == pytest.approx(0.012)


def test_sampled_ripple_takes_each_window_about_its_own_mean():
    # two windows 16 mV apart, each swinging 2 mV and 5 mV peak-to-peak
    low = ripple_lines([0.076 + 0.001 * (k % 3 - 1) for k in range(16)], start=9.0e-6)
    high = ripple_lines([0.092 + 0.0025 * (1 if k % 2 else -1) for k in range(16)], start=12.0e-6)
    assert measure.sampled_ripple("\n".join(low + high)) == pytest.approx(0.005, rel=0.05)
    assert measure.sampled_ripple("\n".join(high + low)) == pytest.approx(0.005, rel=0.05)
    with pytest.raises(measure.MeasureError):
        measure.sampled_ripple("\n".join(low + ["ripple_window 1.3e-5 1.2e-5"]))


def test_sampled_ripple_takes_out_the_drift_of_the_half_means():
    # 1 mV of drift over a window of 32 edges, whose halves differ by 0.8 mV,
    # under 2 mV of alternating ripple
    values = [0.05 + 1e-3 * (k - 15.5) / 20 + 0.001 * (1 if k % 2 else -1) for k in range(32)]
    drifting = ripple_lines(values, halves=(0.0496, 0.0504))
    assert measure.sampled_ripple("\n".join(drifting)) == pytest.approx(0.002, rel=0.02)
    falling = ripple_lines([0.1 - value for value in values], halves=(0.0504, 0.0496))
    assert measure.sampled_ripple("\n".join(falling)) == pytest.approx(0.002, rel=0.02)
    # without the halves the drift adds to the ripple
    flat = ripple_lines(values)
    assert measure.sampled_ripple("\n".join(flat)) > 0.0028
    with pytest.raises(measure.MeasureError):
        measure.sampled_ripple("\n".join(line for line in drifting if not line.startswith("level_settle")))


def test_sampled_ripple_ignores_edges_outside_the_window():
    lines = ripple_lines([0.05] * 32)
    lines.append("edge 1.2e-5 0.2")
    assert measure.sampled_ripple("\n".join(lines)) == pytest.approx(0.0, abs=1e-12)


def test_sampled_ripple_rejects_missing_or_garbled_edges():
    with pytest.raises(measure.MeasureError):
        measure.sampled_ripple("\n".join(ripple_lines([0.05] * 10)))
    with pytest.raises(measure.MeasureError):
        measure.sampled_ripple("\n".join(ripple_lines([0.05] * 32)[1:]))
    garbled = ripple_lines([0.05] * 32)
    garbled[5] = "edge 2.0e-7 nan"
    with pytest.raises(measure.MeasureError):
        measure.sampled_ripple("\n".join(garbled))


def test_trim_figures_take_the_buffer_offset_out_of_the_lsb():
    # FOOT 6 mV below REP: the LSB is still 3 mV and the reads settled
    figures = measure.trim_figures(trim_log(base=-0.006))
    assert figures["lsb_mv"] == pytest.approx(3.0)
    assert figures["foot_offset_mv"] == pytest.approx(-6.0)
    assert figures["thr_settling_mv"] == pytest.approx(0.0, abs=1e-9)
    # codes 31 fail and 32 pass trip 30 mVpp at 90 mV; code 29 is 81 mV
    assert figures["trim_code"] == 32
    assert figures["untrimmed_error_mvpp"] == pytest.approx(-2.25)
    assert figures["comparator_offset_mv"] == pytest.approx(-6.0)
    figures = measure.trim_figures(trim_log(base=0.006, thr_error=0.0005))
    assert figures["foot_offset_mv"] == pytest.approx(6.0)
    assert figures["thr_settling_mv"] == pytest.approx(0.5)


def test_trim_figures_need_the_offset_on_the_levels_line():
    log = trim_log()
    line = next(line for line in log.splitlines() if line.startswith("levels"))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(log.replace(line, "levels 0.076 0.092 0.09"))


# ==============================================================================
# Start-up
# ==============================================================================

def start_up_log(levels, enable=0.1e-6, stated=3.1e-6, first=0.5e-6, step=0.2e-6):
    lines = [f"enable {enable}", f"stated {stated}", "gate vb1 0.440 0.441", "gate xcore.ra 0.651 0.648"]
    lines += [f"window {first + step * k:.4e} {level}" for k, level in enumerate(levels)]
    return "\n".join(lines) + "\n"


def test_start_up_error_at_the_stated_time():
    # windows end at 0.5, 0.7, ... us; the one at 3.1 us (index 13) is 2 % low
    levels = [0.1] * 40
    levels[:14] = [0.0] * 5 + [0.05] * 4 + [0.097, 0.097, 0.098, 0.098, 0.098]
    figures = measure.start_up_figures(start_up_log(levels))
    assert figures["error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["stated_us"] == pytest.approx(3.0, abs=1e-9)
    assert figures["ready_us"] == pytest.approx(3.2, abs=1e-9)
    assert figures["settled_mv"] == pytest.approx(100.0, abs=1e-9)
    assert figures["gates_error_mv"] == pytest.approx(3.0, abs=1e-9)


def test_start_up_error_counts_an_overshoot():
    levels = [0.1] * 40
    levels[13] = 0.103
    figures = measure.start_up_figures(start_up_log(levels))
    assert figures["error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["ready_us"] == pytest.approx(3.2, abs=1e-9)


def test_start_up_refuses_an_unsettled_end():
    for previous in (0.0997, 0.1003):
        levels = [0.1] * 40
        levels[-3] = previous
        with pytest.raises(measure.MeasureError):
            measure.start_up_figures(start_up_log(levels))


def test_start_up_refuses_missing_and_garbled_input():
    levels = [0.1] * 40
    with pytest.raises(measure.MeasureError):
        measure.start_up_figures(start_up_log(levels, stated=3.05e-6))
    with pytest.raises(measure.MeasureError):
        measure.start_up_figures(start_up_log(levels).replace("window 5.0000e-07 0.1", "window 5.0000e-07"))
    with pytest.raises(measure.MeasureError):
        measure.start_up_figures(start_up_log(levels) + "error a measure failed\n")
    with pytest.raises(measure.MeasureError):
        measure.start_up_figures(start_up_log(levels).replace("stated", "stamped"))
    with pytest.raises(measure.MeasureError):
        measure.start_up_figures(start_up_log(levels).replace("gate vb1 0.440 0.441", "gate vb1 0.440"))


# ==============================================================================
# Run log
# ==============================================================================

WHOLE_LOG = "window 1e-6 0.1\nNote: Simulation executed from .control section \n"


def test_read_log_takes_a_whole_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(WHOLE_LOG)
    assert measure.read_log(log) == WHOLE_LOG


def test_read_log_refuses_an_error_line(tmp_path):
    log = tmp_path / "run.log"
    for line in ("error a measure failed\n", "Error: unknown subckt: xdut\n"):
        log.write_text(line + WHOLE_LOG)
        with pytest.raises(measure.MeasureError):
            measure.read_log(log)


def test_read_log_refuses_a_truncated_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(WHOLE_LOG.split("Note:")[0])
    with pytest.raises(measure.MeasureError):
        measure.read_log(log)
    log.write_text(WHOLE_LOG.rstrip("\n"))
    with pytest.raises(measure.MeasureError):
        measure.read_log(log)


def test_read_log_refuses_non_utf8_and_missing_logs(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"window 1e-6 \xff\xfe\n" + WHOLE_LOG.encode())
    with pytest.raises(measure.MeasureError):
        measure.read_log(log)
    with pytest.raises(measure.MeasureError):
        measure.read_log(tmp_path / "absent.log")
