# ------------------------------------------------------------------------------
# test_mismatch_record.py : cases for the mismatch record
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import mismatch_record  # noqa: E402


def write_sample(root, name, code, error, wrong, tight=0):
    run = root / "spec" / "trim" / name
    run.mkdir(parents=True)
    run.joinpath("post.log").write_text(
        f"trim_code = {code}\nuntrimmed_error_mvpp = {error}\nwrong_reads = {wrong}\nwrong_reads_tight = {tight}\n")
    run.joinpath("run.log").write_text("levels 0.072 0.088 0.082 -0.005\n")


def test_spread_known_answer():
    mean, sigma, least, greatest = mismatch_record.spread([28.0, 30.0, 32.0])
    assert mean == pytest.approx(30.0)
    assert sigma == pytest.approx(2.0)
    assert (least, greatest) == (28.0, 32.0)


def test_spread_order_does_not_matter():
    assert mismatch_record.spread([3.0, -1.0, 7.0]) == mismatch_record.spread([7.0, 3.0, -1.0])


def test_record_lists_misses_and_failures(tmp_path):
    write_sample(tmp_path, "tt_sample_1", 31, 0.5, 0)
    write_sample(tmp_path, "tt_sample_2", 27, -1.5, 3)
    (tmp_path / "spec" / "trim" / "tt_sample_3").mkdir()
    (tmp_path / "spec" / "trim" / "tt").mkdir()
    samples = mismatch_record.collect(tmp_path)
    assert set(samples) == {"tt_sample_1", "tt_sample_2", "tt_sample_3"}
    assert samples["tt_sample_3"] is None
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "bias_tree.schematic.spice").write_text("* bias_tree\n")
    (netlists / "sense_core.spice").write_text("* sense_core, extracted by Magic\n")
    kinds = mismatch_record.netlist_kinds(tmp_path)
    assert kinds == ["bias_tree schematic", "sense_core extracted"]
    text = mismatch_record.record(samples, kinds)
    assert "with bias_tree schematic, sense_core extracted." in text
    assert "Samples with wrong reads: 1 (tt_sample_2)" in text
    assert "Samples that gave no figures: 1 (tt_sample_3)" in text
    assert "     - 29.000\n     - 2.828\n     - 27.000\n     - 31.000" in text


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.read_figures("trim_code = thirty\n")
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.collect(tmp_path)
    assert mismatch_record.main(["mismatch_record.py", str(tmp_path)]) == 1
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.netlist_kinds(tmp_path)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "odd.spice").write_text("* hand-made\n")
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.netlist_kinds(tmp_path)


def test_sample_csv_lists_every_sample(tmp_path):
    write_sample(tmp_path, "tt_sample_1", 33, -3.5, 0)
    write_sample(tmp_path, "tt_sample_2", 40, -9.25, 1)
    (tmp_path / "spec" / "trim" / "tt_sample_3").mkdir()
    text = mismatch_record.sample_csv(mismatch_record.collect(tmp_path))
    lines = text.splitlines()
    assert lines[0].startswith("#")
    assert lines[1] == "sample,trim_code,untrimmed_error_mvpp,wrong_reads,wrong_reads_tight"
    assert lines[2] == "tt_sample_1,33,-3.5,0,0"
    assert lines[3] == "tt_sample_2,40,-9.25,1,0"
    assert lines[4] == "tt_sample_3,failed,failed,failed,failed"


def test_trimmed_trip_known_answer():
    # THR - REP 10 mV above the 28 mVpp level on a 4 mV/mVpp slope
    assert mismatch_record.trimmed_trip("levels 0.072 0.088 0.082 -0.005\n") == pytest.approx(30.5)
    assert mismatch_record.trimmed_trip("levels 0.072 0.088 0.070 -0.005\n") == pytest.approx(27.5)


def test_trimmed_trip_refuses_missing_swapped_or_garbled_levels():
    for text in ("", "levels 0.072 0.088 0.082\n", "levels 0.088 0.072 0.082 0\n",
                 "levels 0.072 oops 0.082 0\n", "levels 0.072 0.088 0.08 0\nlevels 0.072 0.088 0.08 0\n"):
        with pytest.raises(mismatch_record.RecordError):
            mismatch_record.trimmed_trip(text)
