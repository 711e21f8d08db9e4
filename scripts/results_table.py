#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py : results table from sign-off's spec records
# ------------------------------------------------------------------------------
"""Usage: results_table.py CONFIG RUN_FOLDER [CONFIG RUN_FOLDER ...]

Reads each configuration's [[spec]] rows (with its include) and the
spec/values.csv and spec/table.md that `signoff run` left in RUN_FOLDER, and
prints one reStructuredText table: every value at each corner as it was
printed, the netlist it came from, and sign-off's own status of the row.
A corner with several values (crossings or mismatch samples) shows their
range.
"""

import csv
import io
import pathlib
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")


class TableError(Exception):
    pass


def spec_rows(config_path):
    """[[spec]] rows of a configuration and the file it includes, in order."""
    config = tomllib.loads(pathlib.Path(config_path).read_text())
    rows = []
    include = config.get("include")
    if include:
        rows += tomllib.loads(pathlib.Path(include).read_text()).get("spec", [])
    rows += config.get("spec", [])
    if not rows:
        raise TableError(f"{config_path} has no [[spec]] rows")
    return rows


def read_values(text):
    """{row: {corner: [(value, netlist), ...]}} from values.csv."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise TableError("values.csv lacks its header")
    values = {}
    for record in reader:
        try:
            number = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"garbled value: {record}") from None
        corner = record["where"].split()[0] if record["where"] else ""
        values.setdefault(record["row"], {}).setdefault(corner, []).append((number, record["netlist"]))
    return values


def read_status(text):
    """{about: status} from table.md."""
    status = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "---"):
            continue
        status[cells[0]] = cells[7]
    if not status:
        raise TableError("table.md holds no rows")
    return status


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "none"


def cell_text(entries):
    if not entries:
        return ""
    numbers = sorted(value for value, _ in entries)
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{numbers[0]:.4g} to {numbers[-1]:.4g} ({len(numbers)} runs)"


def table(pairs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Netlist", "     - Status"]
    for config_path, folder in pairs:
        spec = pathlib.Path(folder) / "spec"
        values = read_values((spec / "values.csv").read_text())
        status = read_status((spec / "table.md").read_text())
        for row in spec_rows(config_path):
            found = values.get(row["name"], {})
            netlists = sorted({netlist for entries in found.values() for _, netlist in entries})
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines += [f"   * - {name}", f"     - {limit_text(row)}", f"     - {row.get('unit', '')}"]
            lines += [f"     - {cell_text(found.get(corner, []))}" for corner in CORNERS]
            lines += [f"     - {', '.join(netlists)}",
                      f"     - {status.get(row.get('about', ''), 'not in the run')}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    pairs = list(zip(argv[1::2], argv[2::2]))
    try:
        text = table(pairs)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
