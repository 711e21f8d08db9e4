# ------------------------------------------------------------------------------
# test_measure_mission.py : figures of the mission bench
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

POINTS = [("-40", "1.62"), ("-40", "1.98"), ("125", "1.62"), ("125", "1.98")]
READ_POINTS = [(-40, 1.62), (-40, 1.98), (125, 1.62), (125, 1.98)]


def point_lines(temperature, rail, threshold_rep, code=30, wrong_pass=0, wrong_fail=0, moved=0.0,
                high_level=0.150, low_level=0.110, reads=16, read_code=None):
    # DET - REP is 110 mV at 28 mVpp and 150 mV at 32 mVpp: 10 mV per mVpp
    read_code = code if read_code is None else read_code
    lines = [f"point {temperature} {rail} {code} 0.9"]
    lines.append(f"level {temperature} {rail} {code} 2.0e-6 2.4e-6 2.8e-6 {high_level + moved} {high_level}")
    lines.append(f"level {temperature} {rail} {code} 4.0e-6 4.4e-6 4.8e-6 {low_level} {low_level}")
    lines.append(f"window {temperature} {rail} {code} 2.0e-6 2.8e-6 fail")
    lines.append(f"window {temperature} {rail} {code} 4.0e-6 4.8e-6 pass")
    for start, failing, wrong in ((2.0e-6, True, wrong_fail), (4.0e-6, False, wrong_pass)):
        for index in range(reads):
            right = 1.8 if failing else 0.0
            value = (1.8 - right) if index < wrong else right
            time = start + 50e-9 * index
            lines.append(f"read {temperature} {rail} {code} {time:.4e} {value} {read_code} 0 {threshold_rep}")
    return lines


def mission_log(thresholds=(0.130, 0.134, 0.126, 0.140), changes=None, trim=(0.129, 0.135)):
    # the trim point reads code 30 at 29.9 mVpp and code 31 at 30.5 mVpp
    lines = ["search 30 0 1 0"]
    lines += point_lines("27", "1.8", trim[0])
    lines += point_lines("27", "1.8", trim[1], code=31)
    for (temperature, rail), threshold in zip(POINTS, thresholds):
        options = (changes or {}).get((temperature, rail), {})
        lines += point_lines(temperature, rail, threshold, **options)
    return "\n".join(lines)


def figures_of(text):
    return measure.mission_figures(text, points=READ_POINTS)


def test_mission_known_answer():
    figures = figures_of(mission_log())
    assert figures["stored_code"] == 30
    assert figures["trip_cold_1v62_mvpp"] == pytest.approx(30.0, abs=1e-9)
    assert figures["trip_cold_1v98_mvpp"] == pytest.approx(30.4, abs=1e-9)
    assert figures["trip_hot_1v62_mvpp"] == pytest.approx(29.6, abs=1e-9)
    assert figures["trip_hot_1v98_mvpp"] == pytest.approx(31.0, abs=1e-9)
    assert figures["trip_error_mvpp"] == pytest.approx(1.0, abs=1e-9)
    assert figures["wrong_reads"] == 0
    assert figures["trip_trim_mvpp"] == pytest.approx(29.9, abs=1e-9)
    assert figures["code_step_mvpp"] == pytest.approx(0.6, abs=1e-9)
    assert figures["drift_cold_1v62_mvpp"] == pytest.approx(0.1, abs=1e-9)
    assert figures["drift_hot_1v62_mvpp"] == pytest.approx(-0.3, abs=1e-9)
    assert figures["drift_hot_1v98_mvpp"] == pytest.approx(1.1, abs=1e-9)
    # the largest drift, 1.1 mVpp, plus half the 0.6 mVpp step
    assert figures["drift_mvpp"] == pytest.approx(1.1, abs=1e-9)
    assert figures["drift_half_code_mvpp"] == pytest.approx(1.4, abs=1e-9)


def test_mission_trip_below_target_and_the_worst_in_either_order():
    # a trip 1.2 mVpp low counts as much as one 1.2 mVpp high
    first = figures_of(mission_log(thresholds=(0.118, 0.134, 0.126, 0.131)))
    last = figures_of(mission_log(thresholds=(0.131, 0.134, 0.126, 0.118)))
    assert first["trip_cold_1v62_mvpp"] == pytest.approx(28.8, abs=1e-9)
    assert first["trip_error_mvpp"] == pytest.approx(1.2, abs=1e-9)
    assert last["trip_error_mvpp"] == pytest.approx(1.2, abs=1e-9)


def test_mission_counts_wrong_reads_of_both_kinds():
    figures = figures_of(mission_log(changes={
        ("-40", "1.62"): {"wrong_pass": 2},
        ("125", "1.98"): {"wrong_fail": 3}}))
    assert figures["wrong_cold_1v62"] == 2
    assert figures["wrong_hot_1v98"] == 3
    assert figures["wrong_cold_1v98"] == 0
    assert figures["wrong_reads"] == 5


def test_mission_refuses_an_unsettled_level():
    with pytest.raises(measure.MeasureError, match="still moves"):
        figures_of(mission_log(changes={("125", "1.62"): {"moved": 0.0015}}))


def test_mission_refuses_reads_at_another_code():
    with pytest.raises(measure.MeasureError, match="stored code"):
        figures_of(mission_log(changes={("-40", "1.98"): {"read_code": 29}}))


def test_mission_refuses_swapped_levels():
    with pytest.raises(measure.MeasureError, match="not above"):
        figures_of(mission_log(changes={("-40", "1.98"): {
            "high_level": 0.110, "low_level": 0.150}}))


def test_mission_refuses_missing_and_garbled_input():
    lines = mission_log().splitlines()
    with pytest.raises(measure.MeasureError):
        figures_of("\n".join(line for line in lines if not line.startswith("search")))
    with pytest.raises(measure.MeasureError):
        figures_of("\n".join(line for line in lines if not line.startswith("point 125 1.98")))
    with pytest.raises(measure.MeasureError):
        figures_of("\n".join(line for line in lines if not line.startswith("level -40 1.62")))
    with pytest.raises(measure.MeasureError):
        figures_of("\n".join(lines + ["read -40 1.62 2.9e-6 0.0 30 0"]))
    with pytest.raises(measure.MeasureError):
        figures_of("\n".join(lines + ["read 60 1.8 30 2.9e-6 0.0 30 0 0.13"]))
    with pytest.raises(measure.MeasureError):
        figures_of("\n".join(lines + ["error a measure failed"]))
    with pytest.raises(measure.MeasureError, match="only"):
        figures_of(mission_log(changes={("-40", "1.62"): {"reads": 12}}))
    with pytest.raises(measure.MeasureError, match="had not finished"):
        figures_of(mission_log().replace("search 30 0 1 0", "search 30 1 0 0"))


def test_mission_drift_below_the_trim_point_counts_in_either_order():
    # a drift of -1.3 mVpp counts as much as +1.3 mVpp, wherever it stands
    first = figures_of(mission_log(thresholds=(0.116, 0.134, 0.126, 0.131)))
    last = figures_of(mission_log(thresholds=(0.131, 0.134, 0.126, 0.116)))
    assert first["drift_cold_1v62_mvpp"] == pytest.approx(-1.3, abs=1e-9)
    assert first["drift_mvpp"] == pytest.approx(1.3, abs=1e-9)
    assert last["drift_mvpp"] == pytest.approx(1.3, abs=1e-9)


def test_mission_refuses_a_missing_neighbour_or_a_step_downwards():
    lines = mission_log().splitlines()
    with pytest.raises(measure.MeasureError, match="expected reads"):
        figures_of("\n".join(line for line in lines if not line.startswith(("point 27 1.8 31", "level 27 1.8 31",
                                                                            "window 27 1.8 31", "read 27 1.8 31"))))
    with pytest.raises(measure.MeasureError, match="next code up"):
        figures_of(mission_log(trim=(0.135, 0.129)))


def round_up_log(trim_codes, hot_code, hot_threshold=0.140, next_threshold=0.146, next_options=None, **options):
    lines = ["search 32 0 1 0"]
    for code, threshold in trim_codes.items():
        lines += point_lines("27", "1.8", threshold, code=code)
    lines += point_lines("125", "1.62", hot_threshold, code=hot_code, **options)
    lines += point_lines("125", "1.62", next_threshold, code=hot_code + 1, **(next_options or {}))
    return "\n".join(lines)


def test_round_up_known_answer_from_either_side():
    # code 32 trips 29.9 and code 33 trips 30.5 mVpp at the trim point; code 33 at 31.0 hot
    above = measure.mission_round_up_figures(round_up_log({32: 0.129, 33: 0.135}, 33))
    assert above["round_up_code"] == 33
    assert above["trip_trim_mvpp"] == pytest.approx(30.5, abs=1e-9)
    assert above["trip_trim_below_mvpp"] == pytest.approx(29.9, abs=1e-9)
    assert above["code_step_mvpp"] == pytest.approx(0.6, abs=1e-9)
    assert above["trip_hot_1v62_mvpp"] == pytest.approx(31.0, abs=1e-9)
    assert above["drift_hot_1v62_mvpp"] == pytest.approx(0.5, abs=1e-9)
    assert above["trip_hot_1v62_next_mvpp"] == pytest.approx(31.6, abs=1e-9)
    assert above["wrong_reads"] == 0
    # the stored code itself above the crossing, its neighbour below
    below = measure.mission_round_up_figures(round_up_log({31: 0.124, 32: 0.131}, 32).replace(
        "search 32", "search 32"))
    assert below["round_up_code"] == 32
    assert below["trip_trim_mvpp"] == pytest.approx(30.1, abs=1e-9)


def test_round_up_counts_wrong_reads_at_the_hot_point():
    figures = measure.mission_round_up_figures(round_up_log({32: 0.129, 33: 0.135}, 33, wrong_fail=5))
    assert (figures["wrong_round_up"], figures["wrong_next"], figures["wrong_reads"]) == (5, 0, 5)
    figures = measure.mission_round_up_figures(round_up_log({32: 0.129, 33: 0.135}, 33, wrong_pass=1,
                                                            next_options={"wrong_fail": 3}))
    assert (figures["wrong_round_up"], figures["wrong_next"], figures["wrong_reads"]) == (1, 3, 4)


def test_round_up_refuses_reads_that_do_not_bracket_or_a_missing_hot_read():
    with pytest.raises(measure.MeasureError, match="bracket"):
        measure.mission_round_up_figures(round_up_log({32: 0.131, 33: 0.135}, 33))
    lines = round_up_log({32: 0.129, 33: 0.135}, 33).splitlines()
    with pytest.raises(measure.MeasureError):
        measure.mission_round_up_figures("\n".join(line for line in lines if " 125 " not in f" {line} "))
    with pytest.raises(measure.MeasureError, match="expected reads"):
        measure.mission_round_up_figures(round_up_log({32: 0.129, 33: 0.135}, 32))


def test_mission_bench_refuses_a_neighbour_outside_the_dac():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
    import mission  # noqa: E402
    assert mission.checked(0) == 0 and mission.checked(63) == 63
    for code in (-1, 64):
        with pytest.raises(measure.MeasureError, match="outside"):
            mission.checked(code)
