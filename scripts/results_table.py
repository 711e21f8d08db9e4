#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py : results table from sign-off's spec records
# ------------------------------------------------------------------------------
"""Usage: results_table.py [--markdown] CONFIG RUN_FOLDER [CONFIG RUN_FOLDER ...]

Reads each configuration's [[spec]] rows (with its include) and the
spec/values.csv and spec/table.md that `signoff run` left in RUN_FOLDER, and
prints one reStructuredText (or Markdown) table: every value at each corner as it was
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
MODEL_BENCHES = ("model",)


class TableError(Exception):
    pass


def deck_cells(deck, seen=None):
    """Names of the cell files a deck includes, through the cells' own includes."""
    deck = pathlib.Path(deck)
    seen = set() if seen is None else seen
    if deck in seen:
        return set()
    seen.add(deck)
    if not deck.is_file():
        raise TableError(f"no deck {deck}")
    cells = set()
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (deck.parent / words[1]).resolve()
            if target.parent.name == "cells":
                cells.add(target.stem)
            cells |= deck_cells(target, seen)
    return cells


def circuit_text(config, row):
    """What a row's figure was simulated on: extracted, schematic, model or logic."""
    bench_name = row["figure"].split(".")[0]
    library = config.get("library", {})
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        return "layout" if bench_name in drawn else "schematic"
    bench = benches[bench_name]
    if "no_corners" in bench:
        return "logic"
    if bench_name in MODEL_BENCHES:
        return "model"
    if "command" in bench:
        listed = bench.get("cell", [])
        cells = set([listed] if isinstance(listed, str) else listed)
    else:
        cells = deck_cells(bench["deck"])
    reached = sorted(cells & drawn)
    if reached:
        return "extracted " + ", ".join(reached) + (", other blocks schematic" if cells - drawn else "")
    return "schematic"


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


def table_rows(pairs):
    """Header and one list of cells for each row of each configuration."""
    rows = [["Row", "Limit", "Unit", *CORNERS, "Simulated", "Netlist", "Status"]]
    for config_path, folder in pairs:
        config = tomllib.loads(pathlib.Path(config_path).read_text())
        spec = pathlib.Path(folder) / "spec"
        values = read_values((spec / "values.csv").read_text())
        status = read_status((spec / "table.md").read_text())
        for row in spec_rows(config_path):
            found = values.get(row["name"], {})
            netlists = sorted({netlist for entries in found.values() for _, netlist in entries})
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            rows.append([name, limit_text(row), row.get("unit", ""),
                         *[cell_text(found.get(corner, [])) for corner in CORNERS],
                         circuit_text(config, row), ", ".join(netlists), status.get(row.get("about", ""), "not in the run")])
    return rows


def table(pairs):
    rows = table_rows(pairs)
    lines = [".. Generated by scripts/results_table.py from sign-off's spec records; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for cells in rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def markdown(pairs):
    rows = table_rows(pairs)
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    arguments = argv[1:]
    write = table
    if arguments[:1] == ["--markdown"]:
        arguments, write = arguments[1:], markdown
    if len(arguments) < 2 or len(arguments) % 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    pairs = list(zip(arguments[::2], arguments[1::2]))
    try:
        text = write(pairs)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
