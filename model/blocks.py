# ------------------------------------------------------------------------------
# blocks.py : block runs of the sense chain for the model
# ------------------------------------------------------------------------------

import re

import numpy as np

from model import spice

AMPLITUDES = {"low": (0.010, 0.020, 0.030, 0.040, 0.050), "high": (0.050, 0.100, 0.150, 0.200, 0.250)}
RIPPLE_HZ = 20e6
STAGES = ("gate", "stage1", "coupled1", "stage2", "rectifier")


# ==============================================================================
# Net names inside the core
# ==============================================================================

class Nets:
    """Hierarchical names of the core's inner nets, drawn or schematic.

    The extracted core is flat and keeps the schematic's path joined with
    underscores (xsig_filt), while the schematic keeps it dotted (xsig.filt).
    """

    def __init__(self, netlist_text):
        body = re.search(r"^\.subckt\s+sense_core\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
        if body is None:
            raise spice.SpiceError("no sense_core in the netlist")
        self.flat = "xsig_filt" in body.group(1).lower()

    def __call__(self, *path):
        joiner = "_" if self.flat else "."
        return "xcore." + joiner.join(path)

    def pairs(self):
        return {
            "gate": ("xcore.ga", "xcore.gb"),
            "stage1": (self("xamp", "o1a"), self("xamp", "o1b")),
            "coupled1": (self("xamp", "g2a"), self("xamp", "g2b")),
            "stage2": (self("xamp", "o2a"), self("xamp", "o2b")),
            "rectifier": ("xcore.ra", "xcore.rb"),
        }


# ==============================================================================
# Bias and core, as in the chip
# ==============================================================================
# The bench current, bias_tree and sense_core with their loads are the
# crossing bench's own fixture.

RAIL_AC = "Vrail  vsrc   0      dc {vdd} ac 1"
RAIL_RIPPLE = (
    "Brail  vsrc   0      V = {vdd} + 0.5 * v(amp) * sin(6.283185307179586 * {hertz} * time)\n"
    "Vamp   amp    0      {amplitude}"
)

FIXTURE = """
{rail}
Rrail  vsrc   vdd    1
Vens   ens    0      {enable}
Ren    ens    en     1k
Vrgs   rgs    0      {range_source}
Rrg    rgs    range  1k
.include {core}
"""

CONTROL_HEAD = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def fixture(corner, range_name="low", rail=None, enable=None, range_source=None):
    if range_source is None:
        range_source = corner.vdig if range_name == "high" else 0.0
    return FIXTURE.format(
        rail=rail if rail is not None else RAIL_AC.format(vdd=corner.vdd),
        enable=enable if enable is not None else corner.vdig,
        range_source=range_source,
        core=corner.root / "benches" / "core_fixture.sp",
    )


# The drive of a forced run holds both rectifier gates about VR, as the
# amplifier's re-bias resistors do, and overrides the amplifier.
FORCED_DRIVE = """
Vdrive drive  0      {drive}
Bra    xcore.ra 0    V = v(xcore.vr) + 0.5 * v(drive)
Brb    xcore.rb 0    V = v(xcore.vr) - 0.5 * v(drive)
"""


def measured(name, expression, scale=1.0):
    """Control lines that print RESULT NAME, failing the run if the measure failed."""
    return (
        f"let {name} = -1e30\n"
        f"{expression}\n"
        f"if {name} = -1e30\n"
        f"  echo \"error measure {name} failed\"\n"
        f"else\n"
        f"  let {name}_out = {scale} * {name}\n"
        f"  echo \"result {name} $&{name}_out\"\n"
        f"end\n"
    )


# ==============================================================================
# Rest levels, small-signal gains and noise
# ==============================================================================

def linear(corner, nets):
    """Rest levels, AC from the rail to each stage on both ranges, and .noise."""
    pairs = nets.pairs()
    lets = "\n".join(f"let {name} = v({a}) - v({b})" for name, (a, b) in pairs.items())
    columns = " ".join(f"real({name}) imag({name})" for name in pairs)
    body = (
        ".option sparse\n"
        + fixture(corner)
        + CONTROL_HEAD
        + f"""
op
let det_v = v(det)
let rep_v = v(rep)
let vr_v = v(xcore.vr)
let offset_mv = 1000 * (v(det) - v(rep))
echo "result det_v $&det_v"
echo "result rep_v $&rep_v"
echo "result vr_v $&vr_v"
echo "result offset_mv $&offset_mv"

ac dec 20 10k 2g
{lets}
wrdata ac_low.dat {columns}

noise v(det, rep) vrail dec 20 10k 1g
setplot noise1
wrdata detector_noise.dat onoise_spectrum
noise v(xcore.ra, xcore.rb) vrail dec 20 10k 1g
setplot noise3
wrdata amplifier_noise.dat inoise_spectrum

alter vrgs dc = {corner.vdig}
op
ac dec 20 10k 2g
{lets}
wrdata ac_high.dat {columns}
.endc
"""
    )
    folder, values = spice.run(corner, "linear", body)
    gains = {}
    for name in ("low", "high"):
        data = spice.table(folder / f"ac_{name}.dat", ["frequency"] + [f"real({s})" for s in pairs] + [f"imag({s})" for s in pairs])
        gains[name] = {"frequency": data["frequency"]}
        for stage in pairs:
            gains[name][stage] = data[f"real({stage})"] + 1j * data[f"imag({stage})"]
    detector = spice.table(folder / "detector_noise.dat", ["frequency", "onoise_spectrum"])
    amplifier = spice.table(folder / "amplifier_noise.dat", ["frequency", "inoise_spectrum"])
    for key in ("det_v", "rep_v", "vr_v", "offset_mv"):
        if key not in values:
            raise spice.SpiceError(f"linear: no {key}")
    return {"levels": values, "gains": gains, "detector_noise": detector, "amplifier_noise": amplifier}


# ==============================================================================
# Rectifier law and filter diode
# ==============================================================================

# The largest peak drive at full scale is about 0.36 V after compression.
# Beyond 0.6 V the mirror into the filter leaves saturation at ss_cold,
# which no reading reaches.
LAW_SPAN = 0.6
LAW_STEP = 0.02


def law(corner, nets):
    """DET against a forced differential drive, and against current added at the filter.

    Each drive sweep starts from zero, where the operating point is the
    chip's own, so that a large drive cannot lead the solver to another
    state.  A point whose REP has left its rest level is such a state, and
    is dropped.
    """
    filt = nets("xsig", "filt")
    body = (
        fixture(corner)
        + FORCED_DRIVE.format(drive=0)
        + f"Iadd   0      {filt}  0\n"
        + CONTROL_HEAD
        + f"""
dc vdrive 0 {LAW_SPAN} {LAW_STEP}
let det = v(det)
let rep = v(rep)
let vr = v(xcore.vr)
wrdata law_up.dat det rep vr
dc vdrive 0 {-LAW_SPAN} {-LAW_STEP}
let det = v(det)
let rep = v(rep)
let vr = v(xcore.vr)
wrdata law_down.dat det rep vr
dc iadd 0 20u 0.25u
let det = v(det)
let rep = v(rep)
wrdata diode_up.dat det rep
dc iadd 0 -3u -0.25u
let det = v(det)
let rep = v(rep)
wrdata diode_down.dat det rep
.endc
"""
    )
    folder, _ = spice.run(corner, "law", body)
    up = spice.table(folder / "law_up.dat", ["v-sweep", "det", "rep", "vr"])
    down = spice.table(folder / "law_down.dat", ["v-sweep", "det", "rep", "vr"])
    rising = spice.table(folder / "diode_up.dat", ["i-sweep", "det", "rep"])
    falling = spice.table(folder / "diode_down.dat", ["i-sweep", "det", "rep"])
    drive = {key: np.concatenate((down[key][::-1], up[key][1:])) for key in up}
    diode = {key: np.concatenate((falling[key][::-1], rising[key][1:])) for key in rising}
    keep_drive = valid_points(drive["rep"], "law")
    keep_diode = valid_points(diode["rep"], "diode")
    return {
        "drive": drive["v-sweep"][keep_drive], "det": drive["det"][keep_drive],
        "rep": drive["rep"][keep_drive], "vr": drive["vr"][keep_drive],
        "added": diode["i-sweep"][keep_diode], "diode_det": diode["det"][keep_diode],
        "diode_rep": diode["rep"][keep_diode],
    }


def valid_points(replica, name, tolerance=1e-3, share=0.8):
    """Points whose REP stays within TOLERANCE of its median; too few fails the run."""
    replica = np.asarray(replica, dtype=float)
    keep = np.abs(replica - np.median(replica)) <= tolerance
    if keep.sum() < share * len(replica):
        raise spice.SpiceError(f"{name}: only {keep.sum()} of {len(replica)} sweep points kept the chip's state")
    return keep


# ==============================================================================
# Filter poles
# ==============================================================================

STEP_START = 100e-9
STEP_STOP = 3.0e-6


def step(corner, drive):
    """DET after a step of the forced drive from zero to DRIVE volts."""
    body = (
        fixture(corner)
        + FORCED_DRIVE.format(drive=f"pwl(0 0 {STEP_START:.4g} 0 {STEP_START + 0.2e-9:.6g} {drive:.6g})")
        + CONTROL_HEAD
        + f"""
save det rep
tran 2n {STEP_STOP:.4g} 0 1n
let det = v(det)
let rep = v(rep)
linearize det rep
wrdata step.dat det rep
.endc
"""
    )
    folder, _ = spice.run(corner, "step", body)
    data = spice.table(folder / "step.dat", ["time", "det", "rep"])
    return {"time": data["time"], "det": data["det"], "rep": data["rep"], "start": STEP_START}


# ==============================================================================
# Amplifier at large drive
# ==============================================================================

DRIVE_HOLD = 0.6e-6
DRIVE_READ = 0.3e-6


def drive(corner, range_name, amplitudes):
    """RMS differential drive at the rectifier gates at 20 MHz ripple."""
    points = []
    time = 0.0
    for amplitude in amplitudes:
        points.append(f"{time:.6g} {amplitude:.6g}")
        time += DRIVE_HOLD
        points.append(f"{time - 1e-12:.6g} {amplitude:.6g}")
    rail = RAIL_RIPPLE.format(vdd=corner.vdd, hertz=RIPPLE_HZ, amplitude=f"pwl({' '.join(points)})")
    reads = ""
    for index in range(len(amplitudes)):
        stop = (index + 1) * DRIVE_HOLD
        reads += measured(f"rms{index}", f"meas tran rms{index} rms vd from={stop - DRIVE_READ:.6g} to={stop:.6g}")
    body = (
        fixture(corner, range_name, rail=rail)
        + CONTROL_HEAD
        + f"""
save xcore.ra xcore.rb
tran 1n {len(amplitudes) * DRIVE_HOLD:.6g} 0 0.25n
let vd = v(xcore.ra) - v(xcore.rb)
{reads}
.endc
"""
    )
    _, values = spice.run(corner, f"drive_{range_name}", body)
    found = []
    for index in range(len(amplitudes)):
        key = f"rms{index}"
        if key not in values:
            raise spice.SpiceError(f"drive_{range_name}: no {key}")
        found.append(values[key])
    return np.array(amplitudes), np.array(found)


# ==============================================================================
# Transistor transfer for the comparison
# ==============================================================================
# Zero ripple from EN, five low-range amplitudes, the range change and five
# high-range amplitudes, as in the transfer bench.  Each condition is held
# until the means of DET - REP over its last two 0.4 us windows agree within
# settle_tolerance, checked every 0.2 us from FIRST_CHECK after the start and
# LATER_CHECK after each step.  The amplitude steps through a 1 ns RC.  A
# 2 ns step reads as the crossing bench found, within 0.25 % of 0.5 ns.

SETTLE_WINDOW = 0.4e-6
SETTLE_INTERVAL = 0.2e-6
FIRST_CHECK = 2.1e-6
LATER_CHECK = 1.2e-6
MOST_CHECKS = 55
TRANSFER_STOP = 200e-6
TRANSFER_STEP = 2e-9

RAIL_STEPPED = (
    "Brail  vsrc   0      V = {vdd} + 0.5 * v(amp) * sin(6.283185307179586 * {hertz} * time)\n"
    "Vamps  amps   0      0\n"
    "Ramp   amps   amp    1k\n"
    "Camp   amp    0      1p"
)


def settle_tolerance(output, share=0.002, floor=1e-4):
    """Allowed difference of two successive window means: 0.2 % of OUTPUT or 0.1 mV (volts)."""
    return max(share * abs(output), floor)


def transfer_schedule():
    """(range name, amplitude) of each held condition in order."""
    return [("zero", 0.0)] + [(name, amplitude) for name in ("low", "high") for amplitude in AMPLITUDES[name]]


def transfer_control(vdig):
    """Control lines that hold each condition of transfer_schedule until it settles."""
    schedule = transfer_schedule()
    amplitudes = " ".join(f"{amplitude:.6g}" for _, amplitude in schedule)
    ranges = " ".join("1" if name == "high" else "0" for name, _ in schedule)
    last = len(schedule) - 1
    return f"""
save det rep
compose amps   values {amplitudes}
compose ranges values {ranges}
let point = 0
let bad = 0
let t = {FIRST_CHECK:.6g}
stop when time > $&t
tran 10n {TRANSFER_STOP:.6g} 0 {TRANSFER_STEP:.6g}
while point < length(amps)
  let a = amps[point]
  let checks = 0
  let settled = 0
  while settled = 0
    let d_first = -99
    let d_second = -99
    let tm = t - {SETTLE_WINDOW:.6g}
    let ts = t - {2 * SETTLE_WINDOW:.6g}
    let d = v(det) - v(rep)
    meas tran d_first avg d from=$&ts to=$&tm
    meas tran d_second avg d from=$&tm to=$&t
    if d_first = -99 | d_second = -99
      let bad = 1
      break
    end
    let tolerance = 0.002 * abs(d_second)
    if tolerance < 1e-4
      let tolerance = 1e-4
    end
    if abs(d_second - d_first) <= tolerance
      let settled = 1
    else
      let checks = checks + 1
      if checks > {MOST_CHECKS}
        break
      end
      let t = t + {SETTLE_INTERVAL:.6g}
      delete all
      stop when time > $&t
      resume
    end
  end
  if bad = 1
    echo "error measure of point $&point failed"
    break
  end
  echo "point $&point $&a $&t $&d_first $&d_second"
  if settled = 0 | point = {last}
    break
  end
  let point = point + 1
  let a = amps[point]
  alter vamps dc = $&a
  if ranges[point] > ranges[point - 1]
    alter vrgs dc = {vdig}
  end
  let t = t + {LATER_CHECK:.6g}
  delete all
  stop when time > $&t
  resume
end
"""


def settled_outputs(text):
    """Outputs (mV) of each range and the settle check of each point from the run's 'point' lines.

    A point whose two windows differ by more than settle_tolerance, a
    missing point and a garbled line each fail the run.
    """
    schedule = transfer_schedule()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "point":
            continue
        if len(words) != 6:
            raise spice.SpiceError(f"transfer: garbled point line {line!r}")
        try:
            index = int(words[1])
            amplitude, end, first, second = (float(word) for word in words[2:])
        except ValueError:
            raise spice.SpiceError(f"transfer: garbled point line {line!r}") from None
        if not (0 <= index < len(schedule)) or index in found:
            raise spice.SpiceError(f"transfer: unexpected point {index}")
        if not all(np.isfinite((amplitude, end, first, second))):
            raise spice.SpiceError(f"transfer: point {index} is not finite")
        name, expected = schedule[index]
        if abs(amplitude - expected) > 1e-9:
            raise spice.SpiceError(f"transfer: point {index} at {amplitude} V, expected {expected} V")
        tolerance = settle_tolerance(second)
        if abs(second - first) > tolerance:
            raise spice.SpiceError(f"transfer: {name} {expected * 1000:.0f} mVpp has not settled, "
                                   f"{abs(second - first) * 1000:.3f} mV between its last two windows")
        found[index] = (name, expected, end, first, second, tolerance)
    missing = [index for index in range(len(schedule)) if index not in found]
    if missing:
        raise spice.SpiceError(f"transfer: no point {missing[0]}")
    outputs = {name: np.array([1000.0 * found[index][4] for index in range(len(schedule)) if found[index][0] == name])
               for name in ("low", "high")}
    checks = [found[index] for index in range(len(schedule))]
    return outputs, checks


def transfer(corner):
    """Settled mean DET - REP (mV) at the five amplitudes of each range, and the settle checks."""
    rail = RAIL_STEPPED.format(vdd=corner.vdd, hertz=RIPPLE_HZ)
    enable = f"pwl(0 0 0.1u 0 0.1002u {corner.vdig})"
    body = fixture(corner, rail=rail, enable=enable, range_source=0.0) + CONTROL_HEAD + transfer_control(corner.vdig) + ".endc\n"
    folder, _ = spice.run(corner, "transfer", body)
    return settled_outputs((folder / "transfer.log").read_text(errors="replace"))
