# ------------------------------------------------------------------------------
# test_model_comparator.py : known-answer cases for the comparator runs
# ------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import comparator  # noqa: E402
from model.spice import SpiceError  # noqa: E402


def ramp_reads(trip, rising, span=8.0, step=0.5):
    levels = comparator.ramp_levels(span, step, rising)
    return levels, levels > trip


# ==============================================================================
# Ramp levels and reads
# ==============================================================================

def test_ramp_levels_rising_and_falling_grids():
    rising = comparator.ramp_levels(8.0, 0.5, True)
    falling = comparator.ramp_levels(8.0, 0.5, False)
    assert rising.size == 33
    assert rising[0] == pytest.approx(-8.0)
    assert rising[-1] == pytest.approx(8.0)
    assert np.all(np.diff(rising) == pytest.approx(0.5))
    assert falling[0] == pytest.approx(8.25)
    assert falling[-1] == pytest.approx(-7.75)
    assert np.all(np.diff(falling) == pytest.approx(-0.5))


def test_ramp_levels_reject_bad_settings():
    for span, step in ((0.0, 0.5), (8.0, 0.0), (8.0, -0.5), (1.0, 2.0)):
        with pytest.raises(ValueError):
            comparator.ramp_levels(span, step, True)


def test_edges_fall_half_a_period_after_rising():
    rising, falling = comparator.edge_instants(3)
    assert rising == pytest.approx([20e-9, 70e-9, 120e-9])
    assert falling == pytest.approx([45e-9, 95e-9, 145e-9])


def test_sample_interpolates_and_refuses_outside_the_run():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 30.0])
    assert comparator.sample(time, values, [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(SpiceError):
        comparator.sample(time, values, [2.5])
    with pytest.raises(SpiceError):
        comparator.sample(time, values[:2], [0.5])


def test_decisions_read_against_the_rail():
    assert list(comparator.decisions([0.01, 1.79, 0.2, 1.5], 1.8)) == [False, True, False, True]


def test_decisions_refuse_a_level_between_the_rails_or_none():
    with pytest.raises(SpiceError):
        comparator.decisions([0.0, 0.9, 1.8], 1.8)
    with pytest.raises(SpiceError):
        comparator.decisions([], 1.8)
    with pytest.raises(SpiceError):
        comparator.decisions([0.0, float("nan")], 1.8)


# ==============================================================================
# Trip points
# ==============================================================================

def test_trip_rising_known_answer():
    differential = np.array([2.0, 2.5, 3.0, 3.5, 4.0, 4.5])
    decided = np.array([False, False, False, True, True, True])
    assert comparator.trip_point(differential, decided, True) == pytest.approx(3.25)


def test_trip_falling_known_answer():
    differential = np.array([4.5, 4.0, 3.5, 3.0, 2.5])
    decided = np.array([True, True, True, False, False])
    assert comparator.trip_point(differential, decided, False) == pytest.approx(3.25)


def test_trip_negative_keeps_its_sign():
    differential = np.array([-4.5, -4.0, -3.5, -3.0, -2.5])
    decided = np.array([False, False, False, True, True])
    assert comparator.trip_point(differential, decided, True) == pytest.approx(-3.25)


def test_trip_on_full_ramps():
    levels, decided = ramp_reads(3.3, True)
    assert comparator.trip_point(levels, decided, True) == pytest.approx(3.25)
    levels, decided = ramp_reads(3.3, False)
    assert comparator.trip_point(levels, decided, False) == pytest.approx(3.5)


def test_trip_refuses_reads_against_the_ramp():
    differential = np.array([2.0, 2.5, 3.0, 3.5])
    with pytest.raises(SpiceError):
        comparator.trip_point(differential, np.array([True, True, False, False]), True)
    with pytest.raises(SpiceError):
        comparator.trip_point(differential[::-1], np.array([False, False, True, True]), False)


def test_trip_refuses_wrong_direction_flag():
    differential = np.array([2.0, 2.5, 3.0, 3.5])
    decided = np.array([False, False, True, True])
    with pytest.raises(SpiceError):
        comparator.trip_point(differential, decided, False)


def test_trip_refuses_no_change_or_chatter():
    differential = np.array([2.0, 2.5, 3.0, 3.5, 4.0])
    with pytest.raises(SpiceError):
        comparator.trip_point(differential, np.zeros(5, dtype=bool), True)
    with pytest.raises(SpiceError):
        comparator.trip_point(differential, np.ones(5, dtype=bool), True)
    wide = np.arange(0.0, 6.0, 0.5)
    chatter = np.array([False, True, False, False, False, False, True, True, True, True, True, True])
    with pytest.raises(SpiceError):
        comparator.trip_point(wide, chatter, True)


def fake_ramps(trip, spans):
    """A ramp_run stand-in that trips at TRIP mV and records each span it ran."""
    def ramp(corner, rep_level, rising, span, step):
        spans.append((rising, span))
        levels, decided = ramp_reads(trip, rising, span, step)
        return {"trip": comparator.trip_point(levels, decided, rising)}
    return ramp


def test_ramp_pair_widens_only_when_a_trip_lies_outside(monkeypatch):
    spans = []
    monkeypatch.setattr(comparator, "ramp_run", fake_ramps(-9.0, spans))
    rise, fall, span = comparator.ramp_pair(None, 0.8, 6.0, 0.5, 14.0)
    assert span == 14.0
    assert spans == [(True, 6.0), (True, 14.0), (False, 14.0)]
    assert rise["trip"] == pytest.approx(-9.0, abs=0.5)
    assert fall["trip"] == pytest.approx(-9.0, abs=0.5)

    spans.clear()
    monkeypatch.setattr(comparator, "ramp_run", fake_ramps(2.0, spans))
    assert comparator.ramp_pair(None, 0.8, 6.0, 0.5, 14.0)[2] == 6.0
    assert spans == [(True, 6.0), (False, 6.0)]

    monkeypatch.setattr(comparator, "ramp_run", fake_ramps(20.0, []))
    with pytest.raises(comparator.TripOutsideRamp):
        comparator.ramp_pair(None, 0.8, 6.0, 0.5, 14.0)


def test_trip_averages_narrow_chatter():
    differential = np.array([2.0, 2.5, 3.0, 3.5, 4.0])
    decided = np.array([False, True, False, True, True])
    assert comparator.trip_point(differential, decided, True) == pytest.approx(2.75)
    falling = np.array([4.0, 3.5, 3.0, 2.5, 2.0])
    assert comparator.trip_point(falling, np.array([True, True, False, True, False]), False) == pytest.approx(2.75)


def test_trip_refuses_garbled_ramp():
    with pytest.raises(SpiceError):
        comparator.trip_point(np.array([2.0, 2.5, 2.5, 3.0]), np.array([False, False, True, True]), True)
    with pytest.raises(SpiceError):
        comparator.trip_point(np.array([2.0, 2.5, 3.0]), np.array([False, True]), True)
    with pytest.raises(SpiceError):
        comparator.trip_point(np.array([2.0, float("nan"), 3.0]), np.array([False, True, True]), True)


# ==============================================================================
# Both directions
# ==============================================================================

def test_directions_mean_and_hysteresis():
    figures = comparator.combine_directions(3.5, 3.0, 0.5)
    assert figures["offset_mv"] == pytest.approx(3.25)
    assert figures["hysteresis_mv"] == pytest.approx(0.5)
    assert figures["resolution_mv"] == pytest.approx(0.25)


def test_directions_swapped_change_only_the_hysteresis_sign():
    forward = comparator.combine_directions(-1.0, -2.5, 0.5)
    backward = comparator.combine_directions(-2.5, -1.0, 0.5)
    assert forward["offset_mv"] == pytest.approx(-1.75)
    assert backward["offset_mv"] == pytest.approx(-1.75)
    assert forward["hysteresis_mv"] == pytest.approx(1.5)
    assert backward["hysteresis_mv"] == pytest.approx(-1.5)


def test_directions_refuse_a_missing_trip():
    with pytest.raises(SpiceError):
        comparator.combine_directions(None, 3.0, 0.5)
    with pytest.raises(SpiceError):
        comparator.combine_directions(3.0, float("nan"), 0.5)


def test_full_ramps_cancel_a_lag():
    # a lag of 0.4 mV moves the rising trip up and the falling one down
    levels, decided = ramp_reads(3.25 + 0.4, True)
    rising = comparator.trip_point(levels, decided, True)
    levels, decided = ramp_reads(3.25 - 0.4, False)
    falling = comparator.trip_point(levels, decided, False)
    figures = comparator.combine_directions(rising, falling, 0.5)
    assert abs(figures["offset_mv"] - 3.25) <= figures["resolution_mv"]
    assert figures["hysteresis_mv"] > 0


# ==============================================================================
# Integration window
# ==============================================================================

def test_first_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert comparator.first_crossing(time, values, 0.25, 0.0, 3.0) == pytest.approx(1.25)


def test_first_crossing_refuses_none_or_already_above():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(SpiceError):
        comparator.first_crossing(time, np.zeros(4), 0.5, 0.0, 3.0)
    with pytest.raises(SpiceError):
        comparator.first_crossing(time, np.ones(4), 0.5, 0.0, 3.0)


def test_integration_windows_known_answer():
    # evaluation clock rises 0 to 1.8 V over 0.2 ns at 1 ns past each edge,
    # the margin rises through zero 0.3 ns after it crosses half the rail
    edges = np.array([20e-9, 70e-9])
    time = np.arange(0, 100e-9, 0.01e-9)
    evaluate = np.zeros_like(time)
    margin = np.full_like(time, -1.0)
    for edge in edges:
        rise = (time - edge - 1e-9) / 0.2e-9
        evaluate += 1.8 * np.clip(rise, 0, 1) * (time < edge + 20e-9)
        ramp = (time - edge - 1.1e-9 - 0.3e-9) / 0.1e-9
        margin = np.where((time >= edge) & (time < edge + 20e-9), np.clip(ramp, -1, 1), margin)
    starts, lengths = comparator.integration_windows(time, evaluate, margin, 1.8, edges)
    assert starts == pytest.approx(edges + 1.1e-9, abs=1e-12)
    assert lengths == pytest.approx([0.3e-9, 0.3e-9], abs=1e-12)


def test_integration_windows_refuse_a_missing_decision():
    time = np.arange(0, 50e-9, 0.1e-9)
    evaluate = 1.8 * (time > 21e-9)
    margin = np.full_like(time, -1.0)
    with pytest.raises(SpiceError):
        comparator.integration_windows(time, evaluate, margin, 1.8, [20e-9])


# ==============================================================================
# Decks
# ==============================================================================

def test_staircase_holds_each_level_over_its_edge():
    levels = np.array([-1.0, -0.5, 0.0])
    words = comparator.staircase(levels, 0.5e-3, 0.8).split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    rising, _ = comparator.edge_instants(3)
    values = np.interp(rising - comparator.SAMPLE_AHEAD, points[:, 0], points[:, 1])
    assert values == pytest.approx(0.8 + 0.5e-3 * levels, abs=1e-12)


NETLIST = """\
.subckt other A B
XMinp a b c d sky130_fd_pr__pfet_01v8 w=1 l=1
.ends other
.subckt latch_comparator INP INN CLK EN FAIL VDD VSS
* input pair
XMinp drain_p INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.4
+ ad=5.8 as=5.8
XMinn drain_n INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.4 ad=5.8 as=5.8
XMtail tail eval VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends latch_comparator
"""


def test_device_lines_from_the_cell_only():
    pair_p, pair_n, tail = comparator.device_lines(NETLIST, "latch_comparator", comparator.PAIR_DEVICES)
    assert pair_p == "sky130_fd_pr__nfet_01v8 w=20 l=0.4 ad=5.8 as=5.8"
    assert pair_n == "sky130_fd_pr__nfet_01v8 w=20 l=0.4 ad=5.8 as=5.8"
    assert tail == "sky130_fd_pr__nfet_01v8 w=2 l=0.15"


def test_device_lines_refuse_a_missing_device():
    with pytest.raises(SpiceError):
        comparator.device_lines(NETLIST.replace("XMtail", "XMfoot"), "latch_comparator", comparator.PAIR_DEVICES)
    with pytest.raises(SpiceError):
        comparator.device_lines(NETLIST, "sense_core", comparator.PAIR_DEVICES)


# ==============================================================================
# Threshold network
# ==============================================================================

class NetlistCorner:
    def __init__(self, folder, text, vdig=1.8):
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(text)
        self.root = pathlib.Path("/project")
        self.vdig = vdig


def test_code_sources_drive_each_bit():
    corner = NetlistCorner.__new__(NetlistCorner)
    corner.vdig = 1.6
    lines = comparator.code_sources(corner, 41).splitlines()
    levels = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("V")}
    # 41 = 101001
    assert levels == {"Vc5": 1.6, "Vc4": 0.0, "Vc3": 1.6, "Vc2": 0.0, "Vc1": 0.0, "Vc0": 1.6}
    with pytest.raises(ValueError):
        comparator.code_sources(corner, 64)


def test_cells_needed_adds_only_missing_threshold_cells(tmp_path):
    corner = NetlistCorner(tmp_path, ".subckt latch_comparator INP INN CLK EN FAIL VDD VSS\n.ends\n")
    lines = comparator.cells_needed(corner).splitlines()
    assert lines == [".include /project/cells/dac_reference.sp", ".include /project/cells/dac_string.sp"]
    corner = NetlistCorner(tmp_path, ".SUBCKT dac_string TOP FOOT THR\n.ends\n.subckt dac_reference VREF\n.ends\n")
    assert comparator.cells_needed(corner) == ""


def test_trip_against_threshold_keeps_its_sign():
    # DET stepped through THR at 900 mV; FAIL from 894.75 mV, so -5.25 mV
    det = 900.0 + np.arange(-8.0, 8.5, 0.5)
    threshold = np.full_like(det, 900.0)
    decided = det > 894.8
    assert comparator.trip_against_threshold(det, threshold, decided, True, 0.5) == pytest.approx(-5.25)
    decided = det > 905.2
    assert comparator.trip_against_threshold(det, threshold, decided, True, 0.5) == pytest.approx(5.25)


def test_trip_against_threshold_averages_threshold_near_the_trip_only():
    det = 900.0 + np.arange(-8.0, 8.5, 0.5)
    threshold = np.where(det < 897.0, 899.0, 901.0)
    threshold[np.abs(det - 898.25) <= 1.0] = 900.0
    decided = det > 898.3
    # THR 900 mV within two steps of the trip at 898.25 mV
    assert comparator.trip_against_threshold(det, threshold, decided, True, 0.5) == pytest.approx(-1.75)


def test_trip_against_threshold_refuses_garbled_threshold():
    det = 900.0 + np.arange(-2.0, 2.5, 0.5)
    decided = det > 900.1
    with pytest.raises(SpiceError):
        comparator.trip_against_threshold(det, np.full(3, 900.0), decided, True, 0.5)
    threshold = np.full_like(det, 900.0)
    threshold[4] = np.nan
    with pytest.raises(SpiceError):
        comparator.trip_against_threshold(det, threshold, decided, True, 0.5)


def test_ramp_body_takes_thr_from_the_string(tmp_path):
    corner = NetlistCorner(tmp_path, ".subckt latch_comparator INP INN CLK EN FAIL VDD VSS\n.ends\n")
    corner.vdd = 1.8
    levels = np.array([-1.0, -0.5, 0.0])
    body = comparator.ramp_body(corner, 0.8, levels, "ramp.txt", code=29)
    words = [line.split() for line in body.splitlines() if line.strip()]
    instances = {line[0]: line for line in words}
    assert instances["XCMP"][1:3] == ["inp", "thr"]
    assert instances["XDAC"][3] == "thr" and instances["XDAC"][-1] == "dac_string"
    assert instances["Vrep"][3] == "0.8"
    assert "Cthr" not in instances
    assert "alter vcen dc = $&centre" in body
    # the staircase steps DET alone, in volts about the centre
    pwl = body[body.index("pwl(") + 4:body.index(")", body.index("pwl("))].split()
    assert float(pwl[1]) == pytest.approx(-1e-3)
    assert float(pwl[-1]) == pytest.approx(0.0)
