# ------------------------------------------------------------------------------
# test_model_chain.py : chain equations, trim search and agreement figure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model import bench, fit, spice
from model.chain import Chain, ModelError

UT = fit.thermal_voltage(27.0)


def wideband_chain(**changes):
    """A chain with flat gain 16 on the low range and a pure square-law detector region."""
    values = dict(
        temp=27.0,
        attenuator=(0.0, 1.0, 4.0, 1.0, 0.0),
        stage1=(4.0, 1e15, 1e15, 1e16),
        coupling1=(1.0, 1e-3),
        stage2=(4.0, 1e15),
        coupling2=(1.0, 1e-3),
        saturation=1e3,
        rest=0.648,
        rectifier=(1.1e-6, 0.58, 1.1),
        diode=(3.5e-7, 0.5, 1.5),
        poles=(350e-9, 70e-9),
        replica_offset_mv=0.0,
    )
    values.update(changes)
    return Chain(**values)


# ==============================================================================
# Transfer
# ==============================================================================

def test_zero_ripple_reads_the_replica_offset():
    chain = wideband_chain(replica_offset_mv=-2.5)
    assert chain.output_mv(0.0) == pytest.approx(-2.5, abs=1e-9)


def test_gain_of_the_wideband_chain():
    chain = wideband_chain()
    assert abs(chain.gain(20e6, "low")) == pytest.approx(16.0, rel=1e-6)
    assert abs(chain.gain(20e6, "high")) == pytest.approx(16.0 / 5.0, rel=1e-6)


def test_output_grows_with_amplitude_on_both_ranges():
    chain = wideband_chain()
    for name, amplitudes in (("low", (0.01, 0.03, 0.05)), ("high", (0.05, 0.15, 0.25))):
        outputs = chain.transfer(amplitudes, range_name=name)
        assert np.all(np.diff(outputs) > 0)


def test_triangle_reads_two_thirds_of_sine_in_the_square_law_region():
    # Mean square of a triangle is 1/12 of its pp squared, of a sine 1/8.
    chain = wideband_chain()
    sine = chain.output_mv(0.002, shape="sine")
    triangle = chain.output_mv(0.002, shape="triangle")
    assert triangle / sine == pytest.approx(2.0 / 3.0, rel=0.03)


def test_unknown_shape_or_range_fails():
    chain = wideband_chain()
    with pytest.raises(ModelError):
        chain.output_mv(0.01, shape="square")
    with pytest.raises(ModelError):
        chain.output_mv(0.01, range_name="middle")


def test_step_response_of_the_two_poles():
    chain = wideband_chain()
    assert chain.step_response(0.0) == pytest.approx(0.0, abs=1e-12)
    assert chain.step_response(5e-6) == pytest.approx(1.0, abs=1e-6)
    assert 0.3 < chain.step_response(350e-9) < 0.63


# ==============================================================================
# Trim search
# ==============================================================================

def test_trim_code_rounds_to_the_nearest_code():
    chain = wideband_chain(lsb_mv=3.0)
    assert chain.trim_code(88.0) == 29       # 29.33 LSB
    assert chain.trim_code(89.6) == 30       # 29.87 LSB
    assert chain.trim_code(86.8) == 29       # 28.93 LSB


def test_trim_code_follows_the_comparator_offset_sign():
    assert wideband_chain(comparator_offset_mv=3.0).trim_code(88.0) == 28
    assert wideband_chain(comparator_offset_mv=-3.0).trim_code(88.0) == 30


def test_trim_code_ends_of_the_range():
    chain = wideband_chain()
    assert chain.trim_code(-5.0) == 0
    assert chain.trim_code(1.0) == 0
    assert chain.trim_code(2.0) == 1
    assert chain.trim_code(500.0) == 63


def test_trimmed_trip_lies_within_half_an_lsb():
    chain = wideband_chain()
    output = chain.output_mv(0.030)
    code = chain.trim_code(output)
    trip = chain.trip_amplitude(code)
    slope = chain.local_slope(0.030)
    assert abs(trip - 30.0) <= 0.5 * chain.lsb_mv / slope + 1e-6


def test_trip_outside_the_search_window_fails():
    with pytest.raises(ModelError):
        wideband_chain().trip_amplitude(63, shift_mv=1000.0)


# ==============================================================================
# Agreement figure
# ==============================================================================

AMPLITUDES = {"low": (0.01, 0.02, 0.03, 0.04, 0.05), "high": (0.05, 0.10, 0.15, 0.20, 0.25)}
TRANSISTORS = {"low": [13.0, 48.0, 95.0, 145.0, 200.0], "high": [15.0, 53.0, 103.0, 156.0, 205.0]}


def shifted(name, index, amount):
    model = {key: list(values) for key, values in TRANSISTORS.items()}
    model[name][index] += amount
    return model


def test_agreement_in_percent_of_the_top_output():
    assert bench.agreement_pct_fs(AMPLITUDES, shifted("low", 2, 5.0), TRANSISTORS) == pytest.approx(2.5)
    assert bench.agreement_pct_fs(AMPLITUDES, shifted("low", 2, -5.0), TRANSISTORS) == pytest.approx(2.5)


def test_agreement_takes_the_worse_range_in_either_order():
    low_worse = shifted("low", 1, 8.0)
    low_worse["high"][3] += 2.05
    assert bench.agreement_pct_fs(AMPLITUDES, low_worse, TRANSISTORS) == pytest.approx(4.0)
    high_worse = shifted("high", 3, 8.2)
    high_worse["low"][1] += 2.0
    assert bench.agreement_pct_fs(AMPLITUDES, high_worse, TRANSISTORS) == pytest.approx(4.0)


def test_agreement_refuses_missing_or_garbled_points():
    with pytest.raises(bench.BenchError):
        bench.agreement_pct_fs(AMPLITUDES, {"low": TRANSISTORS["low"]}, TRANSISTORS)
    with pytest.raises(bench.BenchError):
        bench.agreement_pct_fs(AMPLITUDES, {"low": TRANSISTORS["low"][:4], "high": TRANSISTORS["high"]}, TRANSISTORS)
    with pytest.raises(bench.BenchError):
        bench.agreement_pct_fs(AMPLITUDES, shifted("high", 0, float("nan")), TRANSISTORS)
    with pytest.raises(bench.BenchError):
        bench.agreement_pct_fs(AMPLITUDES, TRANSISTORS, shifted("low", 4, -300.0))


def test_chain_record_round_trip():
    chain = wideband_chain(replica_offset_mv=1.25)
    again = bench.chain_from_record(bench.chain_record(chain, "tt"))
    assert again.output_mv(0.03) == pytest.approx(chain.output_mv(0.03))
    record = bench.chain_record(chain, "tt")
    del record["rectifier"]
    with pytest.raises(bench.BenchError):
        bench.chain_from_record(record)


# ==============================================================================
# Block-run results
# ==============================================================================

def test_result_lines_are_read_and_checked():
    assert spice.results("result offset_mv -0.25\nother line\nresult vr_v 0.648\n") == {
        "offset_mv": -0.25, "vr_v": 0.648}
    for text in ("result offset_mv", "result offset_mv abc", "result a 1\nresult a 2", "result a nan"):
        with pytest.raises(spice.SpiceError):
            spice.results(text)


def test_data_table_needs_its_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency gate\n 1e6 0.5\n 2e6 0.6\n 3e6 0.7\n")
    data = spice.table(path, ["frequency", "gate"])
    assert data["gate"][1] == pytest.approx(0.6)
    with pytest.raises(spice.SpiceError):
        spice.table(path, ["rectifier"])
    path.write_text(" frequency gate\n 1e6 0.5\n 2e6\n 3e6 0.7\n")
    with pytest.raises(spice.SpiceError):
        spice.table(path, ["gate"])
    with pytest.raises(spice.SpiceError):
        spice.table(tmp_path / "missing.dat", ["gate"])
