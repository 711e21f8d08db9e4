# ------------------------------------------------------------------------------
# spice.py : block runs in ngspice and their printed results
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess

import numpy as np


class SpiceError(Exception):
    pass


# ==============================================================================
# Corner of a run
# ==============================================================================

class Corner:
    """Header, netlist and folder of the sign-off run that calls the model.

    signoff starts a command bench in the project's root, which holds the
    benches' shared fixtures.
    """

    def __init__(self, header, netlist, folder, name="", vdd=1.8, vdig=1.8, temp=27.0, root="."):
        self.root = pathlib.Path(root).resolve()
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        self.name = name
        self.vdd = vdd
        self.vdig = vdig
        self.temp = temp

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in needed if not environ.get(name)]
        if missing:
            raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(
            environ["SIGNOFF_HEADER"],
            environ["SIGNOFF_NETLIST"],
            environ["SIGNOFF_DIR"],
            name=environ.get("SIGNOFF_CORNER", ""),
            vdd=float(environ["SIGNOFF_VDD"]),
            vdig=float(environ.get("SIGNOFF_VDIG") or environ["SIGNOFF_VDD"]),
            temp=float(environ["SIGNOFF_TEMP"]),
            root=pathlib.Path.cwd(),
        )


# ==============================================================================
# Running a deck
# ==============================================================================

def run(corner, name, body, timeout=1800):
    """Write DECK NAME around BODY, run it, and return its 'result' lines.

    The deck reads the corner's header and netlist, so every block run sees
    the same models and the same (possibly extracted) cells as the sign-off.
    """
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"{name}: model block run\n"
        f".include {corner.header}\n"
        f".include {corner.netlist}\n"
        f"{body}\n"
        ".end\n"
    )
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        try:
            # Line-buffered, so that a message on stderr (a stop condition
            # met) never lands inside a printed result line.
            completed = subprocess.run(
                ["stdbuf", "-oL", "ngspice", "-b", deck.name],
                cwd=folder,
                stdout=output,
                stderr=subprocess.STDOUT,
                timeout=timeout,
            )
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice timed out") from None
    text = log.read_text(errors="replace")
    if completed.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {completed.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "singular matrix" in lowered or "timestep too small" in lowered:
            raise SpiceError(f"{name}: {line.strip()}")
    return folder, results(text, name)


def results(text, name="run"):
    """{key: float} from the deck's 'result KEY VALUE' lines; a garbled one fails."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        if len(words) != 3:
            raise SpiceError(f"{name}: garbled result line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise SpiceError(f"{name}: garbled result line {line!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name}: result not finite in {line!r}")
        if words[1] in values:
            raise SpiceError(f"{name}: result {words[1]} printed twice")
        values[words[1]] = value
    return values


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SpiceError(f"{path}: too few lines")
    header = lines[0].split()
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            raise SpiceError(f"{path}: garbled line {line!r}")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: values not finite")
    found = {}
    for column in columns:
        if column not in header:
            raise SpiceError(f"{path}: no column {column}")
        found[column] = data[:, header.index(column)]
    return found
