#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mission.py : stored trim code read over temperature and rail
# ------------------------------------------------------------------------------
"""Mission-mode bench of the ripple monitor, run by signoff as a command bench.

    python3 benches/mission.py               search, trim point, four read points
    python3 benches/mission.py --round-up    search, trim point, the code that
                                             rounds up and the next one read at
                                             125 C and 1.62 V

One run trims at 27 C and 1.8 V.  Two runs read the stored code and the next
one up at that point, which gives the trip where the code was found and one
code's step, and four runs load the stored code at -40 and 125 C and 1.62
and 1.98 V.  The round-up run reads the code on each side of 30 mVpp at the
trim point and loads the upper one and the next one up at 125 C and 1.62 V:
the search's rounding gives a die either code beside the crossing, and the
comparator's offset in the chip and the tester's set-up move it by one more
(on the slow die, a search at 20 MHz locked to CLK ends one code higher than
this bench's), so each of those must read right too.  Icarus starts only once in an ngspice process, so every
run is a process of its own.  The figures come from measure.mission_figures
and measure.mission_round_up_figures.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import spice  # noqa: E402

SEARCH_POINT = measure.TRIM_POINT
READ_POINTS = [(-40, 1.62), (-40, 1.98), (125, 1.62), (125, 1.98)]
ROUND_UP_POINT = (125, 1.62)
RUN_US = {"search": 5.5, "read": 4.8}


# ==============================================================================
# Decks
# ==============================================================================

def circuit(root):
    """Top cell, rail fixture and mission sources, without the cells' includes.

    The netlist from signoff carries every block, extracted where drawn, so
    the top cell and the fixture are read without their include lines.
    """
    parts = []
    for path in ("cells/gotripplecheck.sp", "benches/fixture.sp", "benches/mission_fixture.sp"):
        text = (root / path).read_text()
        parts.append("\n".join(line for line in text.splitlines()
                               if not line.lower().startswith(".include")))
    return "\n".join(parts) + "\n"


def control_head(root, temperature, rail, changes):
    lines = [".control", "set num_threads=1", "set xtrtol=7", f"cd {root}/build"]
    lines += [f"alterparam {name}={value}" for name, value in changes]
    lines += [f"alterparam vdd={rail}", "reset", f"option temp={temperature}"]
    return "\n".join(lines) + "\n"


SEARCH_CONTROL = """save fail dhalf code5 code4 code3 code2 code1 code0 trim done out_of_range
tran 50n {stop}u 0 1n
let bit = v(dhalf)[0]
let last = length(time) - 1
let found = 32 * (v(code5)[last] gt bit) + 16 * (v(code4)[last] gt bit) + 8 * (v(code3)[last] gt bit) + 4 * (v(code2)[last] gt bit) + 2 * (v(code1)[last] gt bit) + (v(code0)[last] gt bit)
let searching = v(trim)[last] gt bit
let finished = v(done)[last] gt bit
let clipped = v(out_of_range)[last] gt bit
echo "search $&found $&searching $&finished $&clipped"
.endc
"""

READ_CONTROL = """save fail half dhalf code5 code4 code3 code2 code1 code0 trim gr xdut.thr xdut.rep xdut.det
tran 50n {stop}u 0 1n
let bit = v(dhalf)[0]
let read_threshold = v(half)[0]
let det_rep = v(xdut.det) - v(xdut.rep)
let thr_rep = v(xdut.thr) - v(xdut.rep)
echo "point {temp} {rail} {code} $&read_threshold"

* DET - REP over both halves of each judged window
compose window_starts values 2.0e-6 4.0e-6
let window_index = 0
while window_index < 2
  let window_start = window_starts[window_index]
  let window_middle = window_start + 0.4e-6
  let window_end = window_start + 0.8e-6
  let first_half = -99
  let second_half = -99
  meas tran first_half avg det_rep from=$&window_start to=$&window_middle
  meas tran second_half avg det_rep from=$&window_middle to=$&window_end
  if first_half = -99 | second_half = -99
    echo "error a measure failed"
  end
  echo "level {temp} {rail} {code} $&window_start $&window_middle $&window_end $&first_half $&second_half"
  let window_index = window_index + 1
end
echo "window {temp} {rail} {code} 2.0e-6 2.8e-6 fail"
echo "window {temp} {rail} {code} 4.0e-6 4.8e-6 pass"

* code, FAIL and THR - REP at every falling clock edge while CLK runs
let code = 32 * (v(code5) gt bit) + 16 * (v(code4) gt bit) + 8 * (v(code3) gt bit) + 4 * (v(code2) gt bit) + 2 * (v(code1) gt bit) + (v(code0) gt bit)
let trimming = v(trim) gt bit
linearize fail code trimming thr_rep gr
let k = 0
while k < length(fail)
  if gr[k] < 0.5
    let tk = time[k]
    let fk = fail[k]
    let ck = code[k]
    let sk = trimming[k]
    let rk = thr_rep[k]
    echo "read {temp} {rail} {code} $&tk $&fk $&ck $&sk $&rk"
  end
  let k = k + 1
end
.endc
"""


def search_deck(root):
    temperature, rail = SEARCH_POINT
    return (circuit(root) + control_head(root, temperature, rail, [])
            + SEARCH_CONTROL.format(stop=RUN_US["search"]))


def read_deck(root, code, temperature, rail):
    changes = [("search", 0), ("first_level", 0.032), ("second_level", 0.028), ("stored", code)]
    return (circuit(root) + control_head(root, temperature, rail, changes)
            + READ_CONTROL.format(stop=RUN_US["read"], temp=temperature, rail=rail, code=code))


# ==============================================================================
# Runs
# ==============================================================================

def run_deck(corner, name, body):
    folder, _ = spice.run(corner, name, body)
    return (folder / f"{name}.log").read_text(errors="replace")


def read(corner, code, temperature, rail):
    name = f"mission_read_{measure.mission_point_name(temperature, rail)}_{code}"
    return run_deck(corner, name, read_deck(corner.root, code, temperature, rail))


def trim_trip(log_text, code):
    return measure.trim_point_trip(measure.mission_reads(log_text)[0], code)


def checked(code):
    """A code the bench must read beside the stored one, refused outside the DAC's range."""
    if not 0 <= code <= 63:
        raise measure.MeasureError(f"code {code} lies outside 0 to 63")
    return code


def main(argv):
    if argv[1:] not in ([], ["--round-up"]):
        print("usage: mission.py [--round-up]", file=sys.stderr)
        return 2
    try:
        corner = spice.Corner.from_environment()
        search_log = run_deck(corner, "mission_search", search_deck(corner.root))
        code = measure.mission_search(search_log)
        logs = [search_log, read(corner, code, *SEARCH_POINT)]
        if argv[1:] == ["--round-up"]:
            # the neighbour toward 30 mVpp brackets the crossing
            trips = {code: trim_trip(logs[-1], code)}
            neighbour = code - 1 if trips[code] >= measure.TARGET_MVPP else code + 1
            logs.append(read(corner, checked(neighbour), *SEARCH_POINT))
            trips[neighbour] = trim_trip(logs[-1], neighbour)
            round_up = measure.round_up_code(trips)
            for stored in (round_up, checked(round_up + 1)):
                logs.append(read(corner, stored, *ROUND_UP_POINT))
            figures = measure.mission_round_up_figures("\n".join(logs), ROUND_UP_POINT)
        else:
            logs.append(read(corner, checked(code + 1), *SEARCH_POINT))
            for temperature, rail in READ_POINTS:
                logs.append(read(corner, code, temperature, rail))
            figures = measure.mission_figures("\n".join(logs), points=READ_POINTS)
    except (spice.SpiceError, measure.MeasureError, OSError) as error:
        print(f"mission: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
