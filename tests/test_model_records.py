# ------------------------------------------------------------------------------
# test_model_records.py : long records, their inputs and the plots' inputs
# ------------------------------------------------------------------------------

import json
import sys

import numpy as np
import pytest

from model import bench, records
from test_model_chain import wideband_chain

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[1] / "scripts"))
import plots  # noqa: E402


# ==============================================================================
# Statistics
# ==============================================================================

def test_statistics_known_answer():
    found = records.statistics([1.0, 2.0, 3.0, 6.0])
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx(np.sqrt(14.0 / 3.0))
    assert (found["least"], found["greatest"]) == (1.0, 6.0)
    assert records.statistics([6.0, 3.0, 2.0, 1.0]) == found


def test_statistics_refuse_short_or_garbled_input():
    with pytest.raises(records.RecordError):
        records.statistics([1.0])
    with pytest.raises(records.RecordError):
        records.statistics([1.0, float("nan")])


def test_histogram_counts_and_clips():
    edges = np.array([-1.0, 0.0, 1.0])
    assert list(records.histogram([-0.5, 0.5, 0.6, 5.0, -7.0], edges)) == [2, 3]


# ==============================================================================
# Mismatch sigmas and spread
# ==============================================================================

def test_sigmas_of_the_samples():
    samples = [wideband_chain(replica_offset_mv=offset, comparator_offset_mv=-offset / 2)
               for offset in (-2.0, 0.0, 2.0)]
    sigma = records.sigmas(samples)
    assert sigma["replica_offset_mv"] == pytest.approx(2.0)
    assert sigma["comparator_offset_mv"] == pytest.approx(1.0)
    assert sigma["gain_relative"] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(records.RecordError):
        records.sigmas(samples[:1])


def test_spread_without_mismatch_trims_within_half_an_lsb():
    chain = wideband_chain()
    sigma = {"replica_offset_mv": 0.0, "comparator_offset_mv": 0.0, "gain_relative": 0.0, "samples": 2}
    codes, untrimmed, trimmed = records.spread(chain, sigma, draws=20, seed=1)
    slope = chain.local_slope(0.030)
    assert np.all(codes == codes[0])
    assert np.all(np.abs(trimmed) <= 0.5 * chain.lsb_mv / slope + 0.05)


def test_spread_follows_an_offset_sign():
    # A positive replica offset makes DET read high, so the untrimmed trip
    # comes at a lower ripple.
    chain = wideband_chain()
    sigma = {"replica_offset_mv": 0.0, "comparator_offset_mv": 0.0, "gain_relative": 0.0, "samples": 2}
    _, base, _ = records.spread(chain, sigma, draws=2, seed=1)
    _, raised, _ = records.spread(wideband_chain(replica_offset_mv=6.0), sigma, draws=2, seed=1)
    assert raised[0] < base[0]


# ==============================================================================
# Inputs
# ==============================================================================

def test_transistor_record_skips_failed_samples_and_comments(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text("# generated\nsample,trim_code,untrimmed_error_mvpp,wrong_reads,wrong_reads_tight\n"
                    "tt_sample_1,33,-3.5,0,0\ntt_sample_2,failed,failed,failed,failed\ntt_sample_3,40,-9.0,0,1\n")
    rows = records.transistor_samples(path)
    assert [row["trim_code"] for row in rows] == [33.0, 40.0]


def test_transistor_record_refuses_garbled_or_missing_input(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text("sample,trim_code,untrimmed_error_mvpp,wrong_reads\ns1,33,abc,0\ns2,30,-1,0\n")
    with pytest.raises(records.RecordError):
        records.transistor_samples(path)
    with pytest.raises(records.RecordError):
        records.transistor_samples(tmp_path / "none.csv")


def test_chain_records_and_points(tmp_path):
    record = bench.chain_record(wideband_chain(), "tt")
    record["points"] = {name: {"amplitude_v": [0.01 * k for k in range(1, 6)],
                               "model_mv": [1.0] * 5, "transistor_mv": [2.0] * 5} for name in ("low", "high")}
    path = tmp_path / "chain.json"
    path.write_text(json.dumps(record))
    assert records.load_chain(path).output_mv(0.0) == pytest.approx(0.0)
    rows = records.bench_points(path)
    assert len(rows) == 10 and rows[0] == ("low", 10.0, 1.0, 2.0)
    record["points"]["high"]["model_mv"] = [1.0] * 4
    path.write_text(json.dumps(record))
    with pytest.raises(records.RecordError):
        records.bench_points(path)
    path.write_text("{garbled")
    with pytest.raises(records.RecordError):
        records.load_chain(path)


def test_flatness_is_relative_to_5_mhz():
    rows = records.flatness(wideband_chain(), [5e6, 50e6])
    assert rows[0][4] == pytest.approx(0.0, abs=1e-9)
    assert abs(rows[1][4]) < 0.1


# ==============================================================================
# Plot inputs
# ==============================================================================

def test_plot_rows_and_figures(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nflatness_low,tt,-1.8,dB,schematic\n"
                    "flatness_low,ff_hot,-2.6,dB,schematic\n")
    rows = plots.read_rows(path, ["value"])
    assert plots.signoff_figure(rows, "flatness_low", "ff_hot") == pytest.approx(-2.6)
    assert plots.signoff_figure(rows, "flatness_low", "tt") == pytest.approx(-1.8)
    with pytest.raises(plots.PlotError):
        plots.signoff_figure(rows, "flatness_high", "tt")
    path.write_text("row,where,value\nflatness_low,tt,abc\n")
    with pytest.raises(plots.PlotError):
        plots.read_rows(path, ["value"])
