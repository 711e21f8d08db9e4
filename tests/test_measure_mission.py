# ------------------------------------------------------------------------------
# test_measure_mission.py : figures of the mission bench
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

POINTS = [("-40", "1.62"), ("-40", "1.98"), ("125", "1.62"), ("125", "1.98")]


def point_lines(temperature, rail, threshold_rep, code=30, wrong_pass=0, wrong_fail=0, moved=0.0,
                high_level=0.150, low_level=0.110, reads=16):
    lines = [f"point {temperature} {rail} 0.9"]
    lines.append(f"level {temperature} {rail} 2.0e-6 2.4e-6 2.8e-6 {high_level + moved} {high_level}")
    lines.append(f"level {temperature} {rail} 4.0e-6 4.4e-6 4.8e-6 {low_level} {low_level}")
    lines.append(f"window {temperature} {rail} 2.0e-6 2.8e-6 fail")
    lines.append(f"window {temperature} {rail} 4.0e-6 4.8e-6 pass")
    for start, failing, wrong in ((2.0e-6, True, wrong_fail), (4.0e-6, False, wrong_pass)):
        for index in range(reads):
            right = 1.8 if failing else 0.0
            value = (1.8 - right) if index < wrong else right
            time = start + 50e-9 * index
            lines.append(f"read {temperature} {rail} {time:.4e} {value} {code} 0 {threshold_rep}")
    return lines


def mission_log(thresholds=(0.130, 0.134, 0.126, 0.140), changes=None):
    lines = ["search 30 0 1 0"]
    for (temperature, rail), threshold in zip(POINTS, thresholds):
        options = (changes or {}).get((temperature, rail), {})
        lines += point_lines(temperature, rail, threshold, **options)
    return "\n".join(lines)


def test_mission_known_answer():
    figures = measure.mission_figures(mission_log())
    assert figures["stored_code"] == 30
    assert figures["trip_cold_1v62_mvpp"] == pytest.approx(30.0, abs=1e-9)
    assert figures["trip_cold_1v98_mvpp"] == pytest.approx(30.4, abs=1e-9)
    assert figures["trip_hot_1v62_mvpp"] == pytest.approx(29.6, abs=1e-9)
    assert figures["trip_hot_1v98_mvpp"] == pytest.approx(31.0, abs=1e-9)
    assert figures["trip_error_mvpp"] == pytest.approx(1.0, abs=1e-9)
    assert figures["wrong_reads"] == 0


def test_mission_trip_below_target_and_the_worst_in_either_order():
    # a trip 1.2 mVpp low counts as much as one 1.2 mVpp high
    first = measure.mission_figures(mission_log(thresholds=(0.118, 0.134, 0.126, 0.131)))
    last = measure.mission_figures(mission_log(thresholds=(0.131, 0.134, 0.126, 0.118)))
    assert first["trip_cold_1v62_mvpp"] == pytest.approx(28.8, abs=1e-9)
    assert first["trip_error_mvpp"] == pytest.approx(1.2, abs=1e-9)
    assert last["trip_error_mvpp"] == pytest.approx(1.2, abs=1e-9)


def test_mission_counts_wrong_reads_of_both_kinds():
    figures = measure.mission_figures(mission_log(changes={
        ("-40", "1.62"): {"wrong_pass": 2},
        ("125", "1.98"): {"wrong_fail": 3}}))
    assert figures["wrong_cold_1v62"] == 2
    assert figures["wrong_hot_1v98"] == 3
    assert figures["wrong_cold_1v98"] == 0
    assert figures["wrong_reads"] == 5


def test_mission_refuses_an_unsettled_level():
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.mission_figures(mission_log(changes={("125", "1.62"): {"moved": 0.0015}}))


def test_mission_refuses_reads_at_another_code():
    with pytest.raises(measure.MeasureError, match="stored code"):
        measure.mission_figures(mission_log(changes={("-40", "1.98"): {"code": 29}}))


def test_mission_refuses_swapped_levels():
    with pytest.raises(measure.MeasureError, match="not above"):
        measure.mission_figures(mission_log(changes={("-40", "1.98"): {
            "high_level": 0.110, "low_level": 0.150}}))


def test_mission_refuses_missing_and_garbled_input():
    lines = mission_log().splitlines()
    with pytest.raises(measure.MeasureError):
        measure.mission_figures("\n".join(line for line in lines if not line.startswith("search")))
    with pytest.raises(measure.MeasureError):
        measure.mission_figures("\n".join(line for line in lines if not line.startswith("point 125 1.98")))
    with pytest.raises(measure.MeasureError):
        measure.mission_figures("\n".join(line for line in lines if not line.startswith("level -40 1.62")))
    with pytest.raises(measure.MeasureError):
        measure.mission_figures("\n".join(lines + ["read -40 1.62 2.9e-6 0.0 30 0"]))
    with pytest.raises(measure.MeasureError):
        measure.mission_figures("\n".join(lines + ["read 27 1.8 2.9e-6 0.0 30 0 0.13"]))
    with pytest.raises(measure.MeasureError):
        measure.mission_figures("\n".join(lines + ["error a measure failed"]))
    with pytest.raises(measure.MeasureError, match="only"):
        measure.mission_figures(mission_log(changes={("-40", "1.62"): {"reads": 12}}))
    with pytest.raises(measure.MeasureError, match="had not finished"):
        measure.mission_figures(mission_log().replace("search 30 0 1 0", "search 30 1 0 0"))
