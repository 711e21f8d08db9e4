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
# Start-up, five low-range amplitudes, the range change, five high-range
# amplitudes.  Each is held 2 us and read over its last 0.4 us, so the slow
# filter pole (about 350 ns) has settled to within 1 % of the step.  The
# first high-range point follows a fall from full scale, through a filter
# diode whose current drops, and is held 4 us.

TRANSFER_START = 2.4e-6
TRANSFER_HOLD = 2.0e-6
TRANSFER_READ = 0.4e-6
TRANSFER_AFTER_CHANGE = 4.0e-6


def transfer_timing():
    """(PWL of the amplitude, range-change time, read windows, stop time)."""
    points = ["0 0", f"{TRANSFER_START:.6g} 0"]
    windows = {}
    time = TRANSFER_START
    for name in ("low", "high"):
        windows[name] = []
        for index, amplitude in enumerate(AMPLITUDES[name]):
            points.append(f"{time + 1e-9:.9g} {amplitude:.6g}")
            time += TRANSFER_AFTER_CHANGE if (name == "high" and index == 0) else TRANSFER_HOLD
            points.append(f"{time:.9g} {amplitude:.6g}")
            windows[name].append((time - TRANSFER_READ, time))
    change = TRANSFER_START + len(AMPLITUDES["low"]) * TRANSFER_HOLD
    return "pwl(" + " ".join(points) + ")", change, windows, time


def transfer(corner):
    """Settled mean DET - REP (mV) at the five amplitudes of each range, from the transistors."""
    amplitude, change, windows, stop = transfer_timing()
    rail = RAIL_RIPPLE.format(vdd=corner.vdd, hertz=RIPPLE_HZ, amplitude=amplitude)
    enable = f"pwl(0 0 0.1u 0 0.1002u {corner.vdig})"
    text = fixture(corner, rail=rail, enable=enable,
                   range_source=f"pwl(0 0 {change:.6g} 0 {change + 0.2e-9:.9g} {corner.vdig})")
    reads = ""
    for name in ("low", "high"):
        for index, (start, stop_read) in enumerate(windows[name]):
            reads += measured(f"{name}{index}", f"meas tran {name}{index} avg d from={start:.6g} to={stop_read:.6g}", 1000)
    body = text + CONTROL_HEAD + f"""
save det rep
tran 10n {stop:.6g} 0 0.5n
let d = v(det) - v(rep)
{reads}
.endc
"""
    _, values = spice.run(corner, "transfer", body)
    outputs = {}
    for name in ("low", "high"):
        found = []
        for index in range(len(AMPLITUDES[name])):
            key = f"{name}{index}"
            if key not in values:
                raise spice.SpiceError(f"transfer: no {key}")
            found.append(values[key])
        outputs[name] = np.array(found)
    return outputs
