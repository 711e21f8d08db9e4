# ------------------------------------------------------------------------------
# test_flow_figures.py : cases for the trim flow figures
# ------------------------------------------------------------------------------
import decimal
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow_reports"

sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def slacks(setup, hold):
    return {"setup": decimal.Decimal(setup), "hold": decimal.Decimal(hold)}


# ==============================================================================
# Routing
# ==============================================================================

def test_drc_report_known_answer():
    assert flow_figures.drc_count(case("route_drc_30.rpt")) == 30
    assert flow_figures.drc_count(case("route_drc_clean.rpt")) == 0


def test_violations_add_antenna_nets_after_routing():
    assert flow_figures.violations(case("route_drc_clean.rpt"), case("route_metrics_clean.json")) == 0
    assert flow_figures.violations(case("route_drc_30.rpt"), case("route_metrics_30.json")) == 32


def test_report_and_metrics_must_agree():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.violations(case("route_drc_clean.rpt"), case("route_metrics_30.json"))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.violations(case("route_drc_30.rpt"), case("route_metrics_clean.json"))


def test_garbled_routing_input_fails():
    cut = case("route_drc_30.rpt").rsplit("\tbbox", 1)[0]
    with pytest.raises(flow_figures.FigureError):
        flow_figures.drc_count(cut)
    with pytest.raises(flow_figures.FigureError):
        flow_figures.drc_count("Number of violations = 0\n")
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_metrics(case("route_metrics_clean.json")[:200])
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_metrics('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_metrics(
            '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1}')


# ==============================================================================
# Timing
# ==============================================================================

def test_corner_slacks_known_answer():
    slow = flow_figures.corner_slacks(case("timing_slow.log"), "slow")
    fast = flow_figures.corner_slacks(case("timing_fast.log"), "fast")
    assert slow == slacks("13.683378", "0.545564")
    assert fast == slacks("14.345338", "0.138676")


def test_negative_slack_keeps_its_sign():
    text = "worst_slack slow max -1.250000\nworst_slack slow min -0.000004\n"
    assert flow_figures.corner_slacks(text, "slow") == slacks("-1.25", "-0.000004")
    assert flow_figures.rounded_down(decimal.Decimal("-1.25")) == decimal.Decimal("-1.250")
    assert flow_figures.rounded_down(decimal.Decimal("-0.000004")) == decimal.Decimal("-0.001")
    assert flow_figures.rounded_down(decimal.Decimal("0.138676")) == decimal.Decimal("0.138")


@pytest.mark.parametrize("slow, fast, expected", [
    (slacks("13.7", "0.55"), slacks("14.3", "0.14"), ("13.7", "0.14")),
    (slacks("14.3", "0.14"), slacks("13.7", "0.55"), ("13.7", "0.14")),
    (slacks("-0.2", "0.3"), slacks("0.4", "-0.1"), ("-0.2", "-0.1")),
    (slacks("0.4", "-0.1"), slacks("-0.2", "0.3"), ("-0.2", "-0.1")),
])
def test_worst_over_corners_either_order(slow, fast, expected):
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow_figures.worst(corners) == tuple(decimal.Decimal(v) for v in expected)


@pytest.mark.parametrize("text", [
    "",
    "worst_slack slow max 13.683378\n",
    "worst_slack slow max 13.683378\nworst_slack slow min 0.5\nworst_slack slow min 0.4\n",
    "worst_slack slow max 1e+30\nworst_slack slow min 0.5\n",
    "worst_slack slow max nan\nworst_slack slow min 0.5\n",
    "worst_slack slow max 13,68\nworst_slack slow min 0.5\n",
    "worst_slack slow max\nworst_slack slow min 0.5\n",
    "worst_slack fast max 13.7\nworst_slack fast min 0.5\n",
])
def test_garbled_timing_input_fails(text):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.corner_slacks(text, "slow")


def test_no_corner_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.worst({})


# ==============================================================================
# Command line
# ==============================================================================

def run(capsys, *arguments):
    status = flow_figures.main(["flow_figures.py", *map(str, arguments)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_main_prints_three_figures(capsys):
    status, out, err = run(capsys, CASES / "route_drc_clean.rpt", CASES / "route_metrics_clean.json",
                           f"slow={CASES / 'timing_slow.log'}", f"fast={CASES / 'timing_fast.log'}")
    assert status == 0
    assert out.splitlines() == ["violations = 0", "setup_slack_ns = 13.683", "hold_slack_ns = 0.138"]


def test_main_fails_without_figures(capsys, tmp_path):
    common = [CASES / "route_drc_clean.rpt", CASES / "route_metrics_clean.json"]
    attempts = [
        [*common, f"slow={CASES / 'timing_slow.log'}", f"fast={tmp_path / 'fast.log'}"],
        [CASES / "route_drc_clean.rpt", tmp_path / "5_2_route.json", f"slow={CASES / 'timing_slow.log'}"],
        [*common, f"slow={CASES / 'timing_fast.log'}"],
        [*common, f"slow={CASES / 'timing_slow.log'}", f"slow={CASES / 'timing_slow.log'}"],
        [*common, str(CASES / "timing_slow.log")],
    ]
    for arguments in attempts:
        status, out, err = run(capsys, *arguments)
        assert status == 1
        assert out == ""
        assert err.startswith("error: ")
