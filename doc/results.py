# ============================================================================
# results.py  results tables from the values of one signoff run
# ============================================================================
# Reads spec/values.csv of one `signoff run signoff/kerint.toml`, the rows and
# limits of the configuration and signoff/pending, and writes the results
# table of the README (between its two marker lines) and of the datasheet
# (doc/datasheet_results.rst). Both say that they are generated.
#
#   results.py RUN [--readme README.md] [--rst doc/datasheet_results.rst]
#
# RUN is the run's folder, build/signoff/kerint after `make signoff`.

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff/kerint.toml"
PENDING = ROOT / "signoff/pending"
CORNERS = ("typical", "slow", "slow_cold", "fast")

BEGIN = "<!-- results table: written by doc/results.py from one signoff run; edit the script, not the table -->"
END   = "<!-- end of results table -->"

# what each bench simulates, where it is not the channel's cells
SOURCES = {"logic": "RTL and model in Icarus", "flow": "routed sequencer", "model": "model and extracted core"}


class ResultsError(Exception):
    """A run folder or configuration that cannot be read."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def spec_rows(config=CONFIG):
    """The [[spec]] rows of the configuration and its included files, in order."""
    rows, seen = [], set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as file:
            data = tomllib.load(file)
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            load((ROOT / name).resolve())
        rows.extend(data.get("spec", []))

    load(Path(config).resolve())
    if not rows:
        raise ResultsError(f"{config} has no [[spec]] rows")
    return rows


def read_values(path):
    """row name -> list of (corner, where, value, unit) from values.csv."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ResultsError(f"{path} cannot be read: {error}") from None
    values = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} lacks the columns row, where, value and unit")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"]) if line["value"] != "" else None
            except ValueError:
                raise ResultsError(f"{path} line {number}: '{line['value']}' is not a number") from None
            if value is None:
                continue
            corner = line["where"].split()[0]
            values.setdefault(line["row"], []).append((corner, line["where"], value, line["unit"]))
    return values


def pending_keys(path=PENDING):
    keys = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.add(words[0])
    return keys


def netlist_of(run, bench):
    """'extracted core' if the bench's runs hold kerint_core extracted, else 'schematic'."""
    if bench in SOURCES:
        return SOURCES[bench]
    netlists = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        return ""
    if any("kerint_core, extracted" in path.read_text(errors="replace") for path in netlists):
        return "extracted core"
    return "schematic"


# ----------------------------------------------------------------------------
# Judging the table's cells
# ----------------------------------------------------------------------------

def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    """The value farthest on the wrong side: the largest under a lone max, the smallest under a lone min."""
    if not values:
        return None
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e4:
        return f"{int(value)}"
    return f"{value:.3g}"


def table_rows(run, values, pending, rows):
    """One entry per row: name, unit, limit, figure per corner, source and status."""
    table = []
    for row in rows:
        name = row["name"]
        found = values.get(name, [])
        by_corner = {corner: worst(row, [value for where, _, value, _ in found if where == corner])
                     for corner in CORNERS}
        unit = row.get("unit") or (found[0][3] if found else "")
        samples = row.get("samples")
        every = [value for _, _, value, _ in found]
        if not every:
            status = "pending" if f"kerint:spec:{name}" in pending else "not measured"
        elif all(holds(row, value) for value in every):
            status = "met"
        else:
            status = "missed, pending" if f"kerint:spec:{name}" in pending else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        table.append({"name": name, "unit": unit, "limit": limit_text(row), "corners": by_corner,
                      "source": netlist_of(run, row["figure"].split(".")[0]) if every else "",
                      "samples": samples, "status": status})
    return table


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def label(entry):
    text = entry["name"]
    if entry["unit"]:
        text += f" ({entry['unit']})"
    if entry["samples"]:
        text += f", worst of {entry['samples']} samples"
    return text


def markdown(table):
    lines = [BEGIN, "",
             "| row | limit | typical | slow | slow_cold | fast | simulated | status |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in table:
        cells = [number(entry["corners"][corner]) for corner in CORNERS]
        lines.append(f"| {label(entry)} | {entry['limit']} | " + " | ".join(cells)
                     + f" | {entry['source']} | {entry['status']} |")
    return "\n".join(lines + ["", END])


def restructured(table):
    lines = [".. This table is written by doc/results.py from one signoff run; edit the script, not the table.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - typical", "     - slow", "     - slow_cold", "     - fast",
             "     - Simulated", "     - Status"]
    for entry in table:
        lines.append(f"   * - {label(entry)}")
        lines.append(f"     - {entry['limit']}")
        lines += [f"     - {number(entry['corners'][corner])}" for corner in CORNERS]
        lines += [f"     - {entry['source']}", f"     - {entry['status']}"]
    return "\n".join(lines) + "\n"


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError("the README needs one begin and one end marker of the results table, in order")
    return text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):]


def main(argv):
    parser = argparse.ArgumentParser(description="results tables from one signoff run")
    parser.add_argument("run", help="the run's folder, such as build/signoff/kerint")
    parser.add_argument("--readme", help="README to update between its markers")
    parser.add_argument("--rst", help="reStructuredText table to write")
    arguments = parser.parse_args(argv[1:])
    try:
        table = table_rows(arguments.run, read_values(Path(arguments.run) / "spec/values.csv"), pending_keys(),
                           spec_rows())
        if arguments.readme:
            path = Path(arguments.readme)
            path.write_text(replace_block(path.read_text(), markdown(table)))
        if arguments.rst:
            Path(arguments.rst).write_text(restructured(table))
        if not arguments.readme and not arguments.rst:
            print(markdown(table))
    except ResultsError as error:
        print(f"results.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
