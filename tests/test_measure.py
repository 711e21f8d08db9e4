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


def test_transfer_figures_from_points():
    lines = [f"point low {a / 1000:.3f} {(4.0 * a - 36.0) / 1000:.6f}" for a in (10, 20, 30, 40, 50)]
    lines += [f"point high {a / 1000:.3f} {(0.8 * a - 30.0) / 1000:.6f}" for a in (50, 100, 150, 200, 250)]
    figures = measure.transfer_figures("\n".join(lines))
    assert figures["slope_low"] == pytest.approx(4.0, rel=1e-6)
    assert figures["slope_high"] == pytest.approx(0.8, rel=1e-6)
    assert figures["intercept_low_mv"] == pytest.approx(-36.0, abs=1e-3)
    assert figures["lowest_high_mv"] == pytest.approx(10.0, abs=1e-3)


def test_transfer_figures_reject_missing_and_garbled_points():
    lines = [f"point low {a / 1000:.3f} 0.1" for a in (10, 20, 30, 40)]
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures("point low 0.01 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures("point low 0.01 garbage\n")


# ==============================================================================
# Flatness
# ==============================================================================

def test_flatness_sign_and_size():
    assert measure.flatness_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.flatness_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.flatness_db(-0.1, 1.0)


def test_flatness_figures_need_every_point():
    text = "point low 5e6 0.1\npoint low 50e6 0.05\npoint high 5e6 0.1\npoint high 50e6 0.1\n"
    with pytest.raises(measure.MeasureError):
        measure.flatness_figures(text)
    figures = measure.flatness_figures(text + "point low 100e6 0.025\n")
    assert figures["flatness_low_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["flatness_100_low_db"] == pytest.approx(-12.041, abs=1e-3)
    assert figures["flatness_high_db"] == pytest.approx(0.0, abs=1e-9)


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
    lines = ["threshold 0.9", "segment 0 2e-6 pass", "segment 2e-6 4e-6 fail"]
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


def test_chain_figures_leave_out_ready_when_never_settled(capsys):
    figures = measure.chain_figures(chain_log(stray_read=39))
    assert "ready_ns" not in figures
    assert figures["wrong_reads"] == 1
    assert "ready_ns not printed" in capsys.readouterr().err


# ==============================================================================
# Crossing
# ==============================================================================

def crossing_log(points):
    return "\n".join(f"point low {a / 1000:.3f} {y / 1000:.6f}" for a, y in points)


def test_crossing_slope_known_answer():
    figures = measure.crossing_figures(crossing_log([(10, 4.0), (30, 84.0), (50, 164.0)]))
    assert figures["slope_low"] == pytest.approx(4.0, rel=1e-6)
    assert figures["intercept_low_mv"] == pytest.approx(-36.0, abs=1e-3)


def test_crossing_slope_sign_follows_the_output():
    figures = measure.crossing_figures(crossing_log([(10, 164.0), (30, 84.0), (50, 4.0)]))
    assert figures["slope_low"] == pytest.approx(-4.0, rel=1e-6)


def test_crossing_figures_reject_missing_garbled_or_failed_input():
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures(crossing_log([(10, 4.0), (30, 84.0)]))
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures("point low 0.010 0.004\npoint low 0.030 x\npoint low 0.050 0.164")
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures("point high 0.010 0.004\npoint low 0.030 0.084\npoint low 0.050 0.164")
    with pytest.raises(measure.MeasureError):
        measure.crossing_figures(crossing_log([(10, 4.0), (30, 84.0), (50, 164.0)]) + "\nerror a measure failed")


# ==============================================================================
# Trim error and command line
# ==============================================================================

def test_untrimmed_error_known_answer():
    # 4 mV/mVpp through 76 mV at 28 mVpp, threshold 87 mV trips at 30.75 mVpp
    assert measure.untrimmed_error(76.0, 92.0, 87.0) == pytest.approx(0.75)
    with pytest.raises(measure.MeasureError):
        measure.untrimmed_error(92.0, 76.0, 87.0)


def test_main_fails_without_run_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "transfer"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2


# ==============================================================================
# Trim
# ==============================================================================

def ripple_lines(values, start=0.0, step=50e-9):
    lines = [f"ripple_window {start} {start + len(values) * step}"]
    lines += [f"edge {start + k * step:.6e} {value}" for k, value in enumerate(values)]
    return lines


def trim_log(fail_after_step=True, search_done=True, lsb=0.003, code=30, thr_error=0.0,
             hold=5, base=0.0):
    lines = ["threshold 0.9", "step 2.0e-6", "search_end 1.0e-6",
             f"levels 0.076 0.092 {base + code * lsb} {base}",
             "segment 1.0e-6 1.5e-6 pass", "tight 1.5e-6 2.0e-6 fail",
             "rep_span 0.8 0.8004 0.7999"]
    lines += ripple_lines([0.05 + 0.001 * (k % 4) for k in range(32)])
    trial = [32] * hold + [16] * hold
    read = 2 * hold - 2
    for k in range(60):
        time = k * 50e-9
        if k < 2 * hold:
            value, trimming = trial[k], 1
            thr = base + (value + 0.5) * lsb + (thr_error if k == read else 0.0)
            fail = 0.0
        else:
            value, trimming, thr = code, 0 if search_done else 1, base + code * lsb
            fail = 1.8 if (1.5e-6 <= time < 2.0e-6 or (time >= 2.2e-6 and fail_after_step)) else 0.0
        lines.append(f"sample {time:.6e} {fail} {value} {thr} {trimming} 0")
    return "\n".join(lines)


def test_trim_figures_known_answer():
    figures = measure.trim_figures(trim_log())
    assert figures["wrong_reads"] == 0
    assert figures["wrong_reads_tight"] == 0
    assert figures["trim_code"] == 30
    assert figures["lsb_mv"] == pytest.approx(3.0)
    assert figures["detect_ns"] == pytest.approx(200.0)
    # trip at 28 + (87 - 76) / 4 = 30.75 mVpp
    assert figures["untrimmed_error_mvpp"] == pytest.approx(0.75)
    assert figures["thr_settling_mv"] == pytest.approx(0.0, abs=1e-9)


def test_trim_settling_error_picks_the_worst_read():
    assert measure.trim_figures(trim_log(thr_error=0.0012))["thr_settling_mv"] == pytest.approx(1.2)
    assert measure.trim_figures(trim_log(thr_error=-0.0007))["thr_settling_mv"] == pytest.approx(0.7)


def test_trim_figures_fail_on_unfinished_search_and_omit_missing_detection():
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_log(search_done=False))
    assert "detect_ns" not in measure.trim_figures(trim_log(fail_after_step=False))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(trim_log().replace("levels", "levelz"))


def test_trim_settling_error_follows_the_read_delay():
    # 9 samples a trial (8 cycles to the read): the read is the eighth
    log = trim_log(thr_error=0.0009, hold=9)
    assert measure.trim_figures(log)["thr_settling_mv"] == pytest.approx(0.9)
    # an error on the last sample of the trial, after the read, is not judged
    lines = trim_log(hold=9).splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(f"sample {17 * 50e-9:.6e} "))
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


def test_sampled_ripple_ignores_edges_outside_the_window():
    lines = ripple_lines([0.05] * 32)
    lines.append("edge 1.0e-5 0.2")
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
    # threshold at code 29 is 81 mV: trip at 28 + (81 - 76) / 4 = 29.25 mVpp
    assert figures["untrimmed_error_mvpp"] == pytest.approx(-0.75)
    figures = measure.trim_figures(trim_log(base=0.006, thr_error=0.0005))
    assert figures["foot_offset_mv"] == pytest.approx(6.0)
    assert figures["thr_settling_mv"] == pytest.approx(0.5)


def test_trim_figures_need_the_offset_on_the_levels_line():
    log = trim_log().replace("levels 0.076 0.092 0.09 0.0", "levels 0.076 0.092 0.09")
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(log)
