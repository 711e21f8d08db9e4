# ------------------------------------------------------------------------------
# test_model_blocks.py : settled transistor transfer of the model bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model import blocks, spice


def low_law(amplitude):
    return 4.0 * amplitude - 0.036


def high_law(amplitude):
    return 0.8 * amplitude - 0.030


def transfer_log(moved=None, drop=None):
    """Run log with every point settled, one point's first window moved by MOVED (index, volts)."""
    lines = ["Circuit: transfer"]
    for index, (name, amplitude) in enumerate(blocks.transfer_schedule()):
        if index == drop:
            continue
        output = {"zero": lambda a: 0.0003, "low": low_law, "high": high_law}[name](amplitude)
        first = output + (moved[1] if moved and moved[0] == index else 0.0)
        lines.append(f"point {index} {amplitude:g} {2.1 + 3.0 * index:.1f}e-6 {first:.7g} {output:.7g}")
    return "\n".join(lines)


# ==============================================================================
# Schedule
# ==============================================================================

def test_schedule_steps_upwards_within_each_range():
    schedule = blocks.transfer_schedule()
    assert schedule[0] == ("zero", 0.0)
    for name in ("low", "high"):
        amplitudes = [amplitude for kind, amplitude in schedule if kind == name]
        assert amplitudes == sorted(amplitudes) == list(blocks.AMPLITUDES[name])
    assert [kind for kind, _ in schedule].index("high") == 1 + len(blocks.AMPLITUDES["low"])


def test_settle_tolerance_is_the_larger_of_share_and_floor():
    assert blocks.settle_tolerance(0.2) == pytest.approx(0.4e-3)
    assert blocks.settle_tolerance(-0.2) == pytest.approx(0.4e-3)
    assert blocks.settle_tolerance(0.01) == pytest.approx(0.1e-3)


def test_control_changes_range_once_and_holds_every_point():
    control = blocks.transfer_control(1.6)
    assert control.count("alter vrgs dc = 1.6") == 1
    assert "compose amps   values 0 0.01 0.02 0.03 0.04 0.05 0.05 0.1 0.15 0.2 0.25" in control
    assert "compose ranges values 0 0 0 0 0 0 1 1 1 1 1" in control


# ==============================================================================
# Settled outputs
# ==============================================================================

def test_settled_outputs_known_answer_in_millivolts():
    outputs, checks = blocks.settled_outputs(transfer_log())
    assert outputs["low"] == pytest.approx([4.0, 44.0, 84.0, 124.0, 164.0])
    assert outputs["high"] == pytest.approx([10.0, 50.0, 90.0, 130.0, 170.0])
    assert np.polyfit([10, 20, 30, 40, 50], outputs["low"], 1)[0] == pytest.approx(4.0)
    assert len(checks) == 11
    assert checks[0][0] == "zero"


def test_settled_outputs_read_the_later_window():
    outputs, checks = blocks.settled_outputs(transfer_log(moved=(5, 0.0003)))
    assert outputs["low"][4] == pytest.approx(164.0)
    name, amplitude, _, first, second, tolerance = checks[5]
    assert (name, amplitude) == ("low", 0.05)
    assert first - second == pytest.approx(0.0003)
    assert tolerance == pytest.approx(0.000328)


@pytest.mark.parametrize("moved", [(3, 0.0002), (3, -0.0002), (6, 0.00011), (6, -0.00011), (0, 0.00011)])
def test_settled_outputs_refuse_an_unsettled_point_either_way(moved):
    with pytest.raises(spice.SpiceError, match="not settled"):
        blocks.settled_outputs(transfer_log(moved=moved))


def test_settled_outputs_refuse_missing_garbled_or_repeated_points():
    with pytest.raises(spice.SpiceError, match="no point 10"):
        blocks.settled_outputs(transfer_log(drop=10))
    with pytest.raises(spice.SpiceError, match="no point 0"):
        blocks.settled_outputs(transfer_log(drop=0))
    with pytest.raises(spice.SpiceError, match="garbled"):
        blocks.settled_outputs(transfer_log() + "\npoint 3 0.03 1e-5 0.084")
    with pytest.raises(spice.SpiceError, match="garbled"):
        blocks.settled_outputs(transfer_log(drop=3) + "\npoint 3 0.03 1e-5 x 0.084")
    with pytest.raises(spice.SpiceError, match="unexpected"):
        blocks.settled_outputs(transfer_log() + "\npoint 3 0.03 1e-5 0.084 0.084")
    with pytest.raises(spice.SpiceError, match="expected"):
        blocks.settled_outputs(transfer_log(drop=3) + "\npoint 3 0.06 1e-5 0.084 0.084")
    with pytest.raises(spice.SpiceError, match="not finite"):
        blocks.settled_outputs(transfer_log(drop=3) + "\npoint 3 0.03 1e-5 nan 0.084")
