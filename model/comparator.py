# ------------------------------------------------------------------------------
# comparator.py : offset and noise of the latch comparator
# ------------------------------------------------------------------------------

import math

import numpy as np

from .fit import integrate_density
from .spice import SpiceError, run, table


# ==============================================================================
# Bench settings
# ==============================================================================

CLOCK_PERIOD   = 50e-9
CLOCK_DELAY    = 20e-9
CLOCK_EDGE     = 0.2e-9
CLOCK_HIGH     = 24.8e-9
STEP_DELAY     = 2e-9
STEP_EDGE      = 1e-9
SAMPLE_AHEAD   = 1e-9

SOURCE_OHMS    = 1e3
DET_LOAD       = 2.5e-12
FAIL_LOAD      = 50e-15

# THR comes from the chip's own string, switch tree, 0.6 pF filter and
# buffer loop at the default code, and REP from a DC source through the
# replica's second pole (R2 about 92 kohm, C2 about 2.5 pF).
CODE           = 29
DAC_BIAS       = 4e-6
REFERENCE_V    = 0.6
REP_OHMS       = 92e3
REP_LOAD       = 2.5e-12
WIRE_LOADS     = (("rep", 30e-15), ("thr", 20e-15), ("foot", 20e-15), ("inp", 30e-15))

# The ramp is centred on THR.  The offset at a corner is about 2 mV and its
# mismatch sigma about 2.4 mV, so the ramp spans 6 mV each way and runs
# again over 14 mV when the trip lies outside.
SPAN_MV        = 6.0
WIDE_SPAN_MV   = 14.0
STEP_MV        = 0.5
CHATTER_LIMIT_MV = 2.0
LEAD_CYCLES    = 4

NOISE_LOW_HZ   = 1e3

LATCH_NMOS     = ("xmnp", "xmnn")
PAIR_DEVICES   = ("XMinp", "XMinn", "XMtail")


# ==============================================================================
# Ramp and decisions
# ==============================================================================

class TripOutsideRamp(SpiceError):
    """Every read of a ramp decided the same way."""


def ramp_levels(span, step, rising):
    """Differential input of each decision in mV, lead cycles excluded.

    Falling levels sit half a step off the rising ones, so the two trips
    are read on interleaved grids.
    """
    if span <= 0 or step <= 0 or step > span:
        raise ValueError(f"bad ramp: span {span} mV, step {step} mV")
    count = int(round(2 * span / step)) + 1
    levels = -span + step * np.arange(count)
    if rising:
        return levels
    return levels[::-1] + step / 2


def edge_instants(cycles):
    """Rising and falling CLK edges of the first CYCLES cycles."""
    rising = CLOCK_DELAY + CLOCK_PERIOD * np.arange(cycles)
    return rising, rising + CLOCK_EDGE + CLOCK_HIGH


def sample(time, values, instants):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise SpiceError("waveform missing or garbled")
    if np.any(np.diff(time) < 0):
        raise SpiceError("waveform time not increasing")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise SpiceError(f"sample at {instants.max():.4g} s outside the run, which ends at {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def decisions(levels, rail):
    """FAIL levels read as booleans. A level between the rails fails."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise SpiceError("FAIL reads missing or not finite")
    high = levels > 0.8 * rail
    low = levels < 0.2 * rail
    unsettled = ~(high | low)
    if np.any(unsettled):
        index = int(np.flatnonzero(unsettled)[0])
        raise SpiceError(f"FAIL at {levels[index]:.3f} V in read {index}, neither high nor low")
    return high


def trip_point(differential, decided, rising):
    """Differential (mV) at which FAIL changes, midway between the two reads.

    A rising ramp must go from pass to fail and a falling one from fail to
    pass.  Near the trip the latch can decide both ways on neighbouring
    reads (seen at ff_hot); such chatter is averaged when it spans at most
    CHATTER_LIMIT_MV, and fails the run when it spans more.
    """
    differential = np.asarray(differential, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if differential.size < 2 or differential.shape != decided.shape:
        raise SpiceError("ramp reads missing or garbled")
    if not np.all(np.isfinite(differential)):
        raise SpiceError("ramp input not finite")
    slope = np.diff(differential)
    if (rising and not np.all(slope > 0)) or (not rising and not np.all(slope < 0)):
        raise SpiceError(f"{'rising' if rising else 'falling'} ramp input is not monotonic")

    changes = np.flatnonzero(decided[1:] != decided[:-1])
    if changes.size == 0:
        raise TripOutsideRamp(f"no trip within {differential.min():.2f} to {differential.max():.2f} mV")
    if decided[0] == rising or decided[-1] != rising:
        raise SpiceError("FAIL changes against the ramp direction")
    middles = 0.5 * (differential[changes] + differential[changes + 1])
    if abs(middles[-1] - middles[0]) > CHATTER_LIMIT_MV:
        raise SpiceError(f"FAIL changes {changes.size} times over {abs(middles[-1] - middles[0]):.2f} mV")
    return float(middles.mean())


def combine_directions(trip_rising, trip_falling, step):
    """Offset as the mean of both trips, hysteresis and the reading resolution.

    Lag of the input and hysteresis shift the two trips in opposite
    directions, so they cancel in the mean. Each trip is known to half a
    step, which bounds the mean as well.
    """
    for value in (trip_rising, trip_falling, step):
        if value is None or not math.isfinite(value):
            raise SpiceError("trip point missing")
    if step <= 0:
        raise ValueError(f"bad step {step}")
    return {
        "offset_mv": 0.5 * (trip_rising + trip_falling),
        "hysteresis_mv": trip_rising - trip_falling,
        "resolution_mv": 0.5 * step,
    }


# ==============================================================================
# Integration window
# ==============================================================================

def first_crossing(time, values, level, start, stop):
    """Interpolated time at which VALUES first rises through LEVEL in [start, stop]."""
    window = np.flatnonzero((time >= start) & (time <= stop))
    if window.size < 2:
        raise SpiceError(f"no waveform points between {start:.4g} and {stop:.4g} s")
    above = values[window] >= level
    if above[0]:
        raise SpiceError(f"already above {level:.3f} at {start:.4g} s")
    hits = np.flatnonzero(above)
    if hits.size == 0:
        raise SpiceError(f"no crossing of {level:.3f} between {start:.4g} and {stop:.4g} s")
    after = window[hits[0]]
    before = after - 1
    fraction = (level - values[before]) / (values[after] - values[before])
    return time[before] + fraction * (time[after] - time[before])


def integration_windows(time, evaluate, margin, rail, edges, limit=10e-9):
    """Start and length of each evaluation's integration phase.

    It starts when the evaluation clock crosses half the rail and ends when
    MARGIN (output minus drain common mode, less the latch NMOS threshold)
    reaches zero, that is when the cross-coupled NMOS begins to conduct.
    """
    time = np.asarray(time, dtype=float)
    evaluate = np.asarray(evaluate, dtype=float)
    margin = np.asarray(margin, dtype=float)
    if time.size < 2 or evaluate.shape != time.shape or margin.shape != time.shape:
        raise SpiceError("integration waveforms missing or garbled")
    starts, lengths = [], []
    for edge in edges:
        start = first_crossing(time, evaluate, 0.5 * rail, edge, edge + limit)
        end = first_crossing(time, margin, 0.0, start, edge + limit)
        starts.append(start)
        lengths.append(end - start)
    return np.array(starts), np.array(lengths)


# ==============================================================================
# Ramp bench
# ==============================================================================

def staircase(levels, scale, base):
    """PWL pairs holding level k over the decision at rising edge k."""
    rising, _ = edge_instants(len(levels))
    points = [(0.0, base + scale * levels[0])]
    for index in range(1, len(levels)):
        change = rising[index] - CLOCK_PERIOD / 2 + STEP_DELAY
        points.append((change, base + scale * levels[index - 1]))
        points.append((change + STEP_EDGE, base + scale * levels[index]))
    return " ".join(f"{when:.6e} {value:.9f}" for when, value in points)


def cells_needed(corner):
    """Include lines for the threshold cells that the run's netlist lacks.

    The model bench lists the cells it simulates; the string and reference
    are taken from the schematics when they are not among them.
    """
    netlist = corner.netlist.read_text().lower()
    lines = []
    for cell in ("dac_reference", "dac_string"):
        if f".subckt {cell} " not in netlist:
            lines.append(f".include {corner.root / 'cells' / (cell + '.sp')}")
    return "\n".join(lines)


def code_sources(corner, code):
    if not 0 <= code <= 63:
        raise ValueError(f"bad code {code}")
    lines = []
    for bit in range(5, -1, -1):
        level = corner.vdig if (code >> bit) & 1 else 0.0
        lines.append(f"Vc{bit}    cs{bit}    0      {level}")
        lines.append(f"Rc{bit}    cs{bit}    code{bit}  {SOURCE_OHMS}")
    return "\n".join(lines)


def ramp_body(corner, rep_level, levels, data, code=CODE):
    cycles = len(levels)
    stop = CLOCK_DELAY + CLOCK_PERIOD * cycles
    latch_vth = [f"@m.xcmp.{name}.msky130_fd_pr__nfet_01v8[vth]" for name in LATCH_NMOS]
    wires = "\n".join(f"CW{node:<5} {node:<6} 0      {value}" for node, value in WIRE_LOADS)
    return f"""\
{cells_needed(corner)}
.option method=gear

* rail, clock, enable and DAC bias
Vrail  rails  0      {corner.vdd}
Rrail  rails  vdd    1
Vclk   clks   0      pulse(0 {corner.vdig} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} {CLOCK_HIGH} {CLOCK_PERIOD})
Rclk   clks   clk    {SOURCE_OHMS}
Ven    ens    0      {corner.vdig}
Ren    ens    en     {SOURCE_OHMS}
Iib    ibdac  0      {DAC_BIAS}
Vref   vrefs  0      {REFERENCE_V}
Rref   vrefs  vref   {SOURCE_OHMS}
{code_sources(corner, code)}
Vtrim  trims  0      0
Rtrim  trims  trim   {SOURCE_OHMS}

* replica output
Vrep   reps   0      {rep_level}
Rrep   reps   rep    {REP_OHMS}
Crep   rep    0      {REP_LOAD}

* threshold network of the chip
XREF   vref   ibdac  isrc   rep    foot   en     vdd    0      dac_reference
XDAC   isrc   foot   thr    code5  code4  code3  code2  code1  code0  trim   vdd    0      dac_string
{wires}

* DET with the detector filter, stepped about THR
Vcen   cen    0      0
Vinp   inps   cen    pwl({staircase(levels, 1e-3, 0.0)})
Rinp   inps   inp    {SOURCE_OHMS}
Cdet   inp    0      {DET_LOAD}

XCMP   inp    thr    clk    en     fail   vdd    0      latch_comparator
Cfail  fail   0      {FAIL_LOAD}

.save v(inp) v(thr) v(fail) v(xcmp.eval) v(xcmp.drain_p) v(xcmp.drain_n) v(xcmp.out_p) v(xcmp.out_n) {" ".join(latch_vth)}

.control
set num_threads=1
op
let centre = v(thr)
echo "result threshold_v $&centre"
alter vcen dc = $&centre
tran 0.1n {stop:.6e}
let fail_level = v(fail)
let det = v(inp)
let threshold = v(thr)
let common = (v(inp) + v(thr)) / 2
let evaluate = v(xcmp.eval)
let drain = (v(xcmp.drain_p) + v(xcmp.drain_n)) / 2
let margin = (v(xcmp.out_p) + v(xcmp.out_n)) / 2 - drain - ({latch_vth[0]} + {latch_vth[1]}) / 2
set wr_singlescale
set wr_vecnames
wrdata {data} fail_level det threshold common evaluate drain margin
let last = time[length(time) - 1]
echo "result last_time $&last"
.endc
"""


def trip_against_threshold(det, threshold, decided, rising, step):
    """Trip as DET - THR (mV): the trip on the DET ramp less THR near it.

    THR moves by a fraction of a step with the decisions, so the trip is
    found on the monotonic DET ramp and THR is averaged over the reads
    within two steps of it.
    """
    det = np.asarray(det, dtype=float)
    threshold = np.asarray(threshold, dtype=float)
    if threshold.shape != det.shape or not np.all(np.isfinite(threshold)):
        raise SpiceError("threshold reads missing or garbled")
    trip = trip_point(det, decided, rising)
    near = np.abs(det - trip) <= 2 * step
    if not np.any(near):
        raise SpiceError("no read near the trip")
    return trip - float(threshold[near].mean())


def ramp_run(corner, rep_level, rising, span=SPAN_MV, step=STEP_MV, code=CODE):
    """One ramp deck: its trip point and the integration windows it saw."""
    kept = ramp_levels(span, step, rising)
    levels = np.concatenate((np.full(LEAD_CYCLES, kept[0]), kept))
    name = "comparator_rise" if rising else "comparator_fall"
    folder, results = run(corner, name, ramp_body(corner, rep_level, levels, "ramp.txt", code))
    columns = ("time", "fail_level", "det", "threshold", "common", "evaluate", "drain", "margin")
    waves = table(folder / "ramp.txt", columns)
    time = waves["time"]
    stop = CLOCK_DELAY + CLOCK_PERIOD * len(levels)
    if "last_time" not in results or results["last_time"] < stop * (1 - 1e-6) or time[-1] < stop * (1 - 1e-6):
        raise SpiceError(f"{name}: transient ended at {time[-1]:.4g} s, not {stop:.4g} s")

    rising_edges, falling_edges = edge_instants(len(levels))
    rising_edges = rising_edges[LEAD_CYCLES:]
    falling_edges = falling_edges[LEAD_CYCLES:]
    det = 1e3 * sample(time, waves["det"], rising_edges - SAMPLE_AHEAD)
    threshold = 1e3 * sample(time, waves["threshold"], rising_edges - SAMPLE_AHEAD)
    decided = decisions(sample(time, waves["fail_level"], falling_edges), corner.vdd)
    try:
        trip = trip_against_threshold(det, threshold, decided, rising, step)
    except SpiceError as error:
        raise type(error)(f"{name}: {error}") from None

    # input steps as read at the pin
    error = np.max(np.abs(np.abs(np.diff(det)) - step))
    if error > 0.1 * step:
        raise SpiceError(f"{name}: input steps off by up to {error:.3f} mV against {step} mV")

    starts, lengths = integration_windows(time, waves["evaluate"], waves["margin"], corner.vdd, rising_edges)
    middle = starts + lengths / 2
    bias = {key: sample(time, waves[key], middle) for key in ("common", "evaluate", "drain")}
    return {
        "trip": trip,
        "lengths": lengths,
        "bias": bias,
        "threshold_v": results.get("threshold_v"),
    }


# ==============================================================================
# Noise bench
# ==============================================================================

def device_lines(netlist, cell, names):
    """Model and parameters of named instances in CELL, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if not inside or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and lines:
            lines[-1] += " " + raw.strip()[1:]
        else:
            lines.append(raw.strip())
    found = {}
    for line in lines:
        words = line.split()
        if words[0].lower() in (name.lower() for name in names):
            found[words[0].lower()] = " ".join(words[5:])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"{cell}: no {', '.join(missing)} in the netlist")
    return [found[name.lower()] for name in names]


def noise_body(corner, bias, data):
    pair_p, pair_n, tail = device_lines(corner.netlist.read_text(), "latch_comparator", PAIR_DEVICES)
    return f"""\
.option sparse

* gates, evaluation clock and drains held as seen mid-integration
Vcm    cm       0        {bias['common']:.6f}
Vdiff  gate     cm       dc 0 ac 1
Veval  eval     0        {bias['evaluate']:.6f}
Vdp    drain_p  0        {bias['drain']:.6f}
Vdn    drain_n  0        {bias['drain']:.6f}

XNinp  drain_p  gate     tail     0        {pair_p}
XNinn  drain_n  cm       tail     0        {pair_n}
XNtail tail     eval     0        0        {tail}

* drain currents read through noiseless current-controlled sources
Hp     sense_p  0        Vdp      1k
Hn     sense_n  0        Vdn      1k

.control
set num_threads=1
op
let pair_current = -i(vdp)
echo "result pair_current $&pair_current"
noise v(sense_p, sense_n) Vdiff dec 20 100 100G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {data} inoise_spectrum
.endc
"""


# ==============================================================================
# Block runs
# ==============================================================================

def ramp_pair(corner, rep_level, span, step, wide_span):
    """Rising and falling ramps over SPAN, or both over WIDE_SPAN when either finds no trip.

    Returns (rise, fall, span used).
    """
    try:
        return ramp_run(corner, rep_level, True, span, step), ramp_run(corner, rep_level, False, span, step), span
    except TripOutsideRamp:
        if wide_span <= span:
            raise
    rise = ramp_run(corner, rep_level, True, wide_span, step)
    fall = ramp_run(corner, rep_level, False, wide_span, step)
    return rise, fall, wide_span


def comparator_runs(corner, rep_level, span=SPAN_MV, step=STEP_MV, wide_span=WIDE_SPAN_MV):
    """Offset in the chip's THR network from two DET ramps, and a noise estimate."""
    rise, fall, span = ramp_pair(corner, rep_level, span, step, wide_span)
    figures = combine_directions(rise["trip"], fall["trip"], step)

    lengths = np.concatenate((rise["lengths"], fall["lengths"]))
    integration = float(np.median(lengths))
    bias = {key: float(np.median(np.concatenate((rise["bias"][key], fall["bias"][key]))))
            for key in rise["bias"]}
    if not 0 < integration < 5e-9:
        raise SpiceError(f"integration time {integration:.4g} s out of range")

    folder, results = run(corner, "comparator_noise", noise_body(corner, bias, "noise.txt"))
    if "pair_current" not in results:
        raise SpiceError("comparator_noise: no pair current")
    if results["pair_current"] <= 0:
        raise SpiceError(f"comparator_noise: pair current {results['pair_current']:.3g} A")
    spectrum = table(folder / "noise.txt", ("frequency", "inoise_spectrum"))
    high = 1 / (2 * integration)
    noise = integrate_density(spectrum["frequency"], spectrum["inoise_spectrum"], NOISE_LOW_HZ, high)

    figures.update({
        "trip_rising_mv": rise["trip"],
        "trip_falling_mv": fall["trip"],
        "noise_mv_rms": 1e3 * noise,
        "t_int_ns": 1e9 * integration,
        "t_int_spread_ns": 1e9 * float(lengths.max() - lengths.min()),
        "pair_current_ua": 1e6 * results["pair_current"],
        "noise_low_hz": NOISE_LOW_HZ,
        "noise_high_hz": high,
        "rep_v": rep_level,
        "threshold_v": rise["threshold_v"],
        "common_mode_v": bias["common"],
        "code": CODE,
        "ramp_span_mv": span,
    })
    figures["noise_method"] = (
        "Estimate, not a periodic noise analysis. The input-referred .noise density of a copy "
        "of the input pair and tail device (XMinp, XMinn, XMtail), with gates, evaluation "
        "clock and drains held at the median levels seen halfway through the integration "
        f"phase of the ramp runs, integrated from {NOISE_LOW_HZ:.0f} Hz to 1/(2 t_int) = "
        f"{high / 1e9:.3f} GHz. t_int = {1e9 * integration:.3f} ns is the median time from the "
        "evaluation clock crossing half the rail to the latch NMOS turning on (output minus drain "
        "common mode reaching its threshold). Noise of the latch, precharge and output stages "
        "is left out."
    )
    return figures
