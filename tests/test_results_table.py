# ------------------------------------------------------------------------------
# test_results_table.py : cases for the results table
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import results_table  # noqa: E402

VALUES = """row,where,value,unit,netlist
slope,tt,4.2,mV/mVpp,schematic
slope,ss_cold temp=125 vdd=1.62,3.1,mV/mVpp,extracted
slope,ss_cold temp=-40 vdd=1.62,4.9,mV/mVpp,extracted
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low slope | at least 3, at most 5.5 | 3.1 | mV/mVpp | ss_cold | 3.1 | 4.9 | met on the extracted core |
"""


def test_values_grouped_by_corner_in_either_order():
    values = results_table.read_values(VALUES)
    assert values["slope"]["tt"] == [(4.2, "schematic")]
    assert results_table.cell_text(values["slope"]["ss_cold"]) == "3.1 to 4.9 (2 runs)"
    reordered = VALUES.splitlines()
    reordered = "\n".join([reordered[0], reordered[3], reordered[2], reordered[1]])
    assert results_table.cell_text(results_table.read_values(reordered)["slope"]["ss_cold"]) == "3.1 to 4.9 (2 runs)"


def test_status_and_limits():
    assert results_table.read_status(TABLE) == {"Low slope": "met on the extracted core"}
    assert results_table.limit_text({"min": 3.0, "max": 5.5}) == "3 to 5.5"
    assert results_table.limit_text({"max": 0}) == "at most 0"
    assert results_table.limit_text({}) == "none"


def test_whole_table(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "slope"\nfigure = "t.s"\nmin = 3.0\nmax = 5.5\nunit = "mV/mVpp"\nabout = "Low slope"\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[bench]]\nname = "t"\ndeck = "t.sp"\n')
    (tmp_path / "t.sp").write_text("t: bench\n.include cells/top.sp\n")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.sp").write_text("* top\n")
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(VALUES)
    (spec / "table.md").write_text(TABLE)
    text = results_table.table([("own.toml", "run")])
    assert "   * - slope\n     - 3 to 5.5\n     - mV/mVpp\n     - 4.2\n     - 3.1 to 4.9 (2 runs)\n     - \n" in text
    assert "     - schematic\n     - extracted, schematic\n     - met on the extracted core" in text
    rows = results_table.markdown([("own.toml", "run")]).splitlines()
    assert rows[2] == ("| slope | 3 to 5.5 | mV/mVpp | 4.2 | 3.1 to 4.9 (2 runs) |  | schematic "
                       "| extracted, schematic | met on the extracted core |")


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values("row,where,value,unit,netlist\nslope,tt,four,mV,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values("")
    with pytest.raises(results_table.TableError):
        results_table.read_status("nothing here\n")
    assert results_table.main(["results_table.py", "missing.toml", str(tmp_path)]) == 1
    assert results_table.main(["results_table.py", "--markdown", "missing.toml"]) == 2


def test_simulated_column_follows_the_drawn_cells(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "top.sp").write_text(".include core.sp\n.include bias.sp\n")
    (cells / "core.sp").write_text("* core\n")
    (cells / "bias.sp").write_text("* bias\n")
    (tmp_path / "chain.sp").write_text("chain: bench\n.include cells/top.sp\n")
    (tmp_path / "bias_only.sp").write_text("bias: bench\n.include cells/bias.sp\n")
    config = {
        "cell": [{"name": "core", "layout": "core.gds"}],
        "bench": [
            {"name": "chain", "deck": str(tmp_path / "chain.sp")},
            {"name": "loop", "deck": str(tmp_path / "bias_only.sp")},
            {"name": "model", "command": "run", "cell": ["core", "bias"]},
            {"name": "logic", "command": "run", "no_corners": "logic"},
        ],
    }
    assert results_table.circuit_text(config, {"figure": "chain.reads"}) == "extracted core, other blocks schematic"
    assert results_table.circuit_text(config, {"figure": "loop.margin"}) == "schematic"
    assert results_table.circuit_text(config, {"figure": "model.agreement"}) == "model"
    assert results_table.circuit_text(config, {"figure": "logic.failures"}) == "logic"
    assert results_table.circuit_text(config, {"figure": "core.area_um2"}) == "layout"
    config["bench"][0]["deck"] = str(tmp_path / "missing.sp")
    with pytest.raises(results_table.TableError):
        results_table.circuit_text(config, {"figure": "chain.reads"})
