# ============================================================================
# results.py  results tables from the values of one signoff run
# ============================================================================
# Reads spec/values.csv of one `signoff run signoff/kerint.toml`, the rows and
# limits of the configuration and signoff/pending, and writes the results
# table of the README (between its two marker lines) and of the datasheet
# (doc/datasheet_results.rst). Both say that they are generated. With
# --drawn it also reads report.json and spec/values.csv of the run of each
# drawn cell's own configuration and writes the table of the drawn cells.
#
#   results.py RUN [--readme README.md] [--rst doc/datasheet_results.rst]
#              [--mode-rst doc/datasheet_modes.rst]
#              [--drawn CELLRUN ... --drawn-rst doc/datasheet_drawn.rst]
#
# RUN is the run's folder, build/signoff/kerint after `make signoff`, and
# each CELLRUN that of one drawn cell, such as build/signoff/kerint_bias.

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from readout import BenchError, read_figures  # noqa: E402

CONFIG  = ROOT / "signoff/kerint.toml"
PENDING = ROOT / "signoff/pending"
CORNERS = ("typical", "slow", "slow_cold", "fast")

BEGIN = "<!-- results table: written by doc/results.py from one signoff run; edit the script, not the table -->"
END   = "<!-- end of results table -->"

MODE_BEGIN = "<!-- mode table: written by doc/results.py from one signoff run; edit the script, not the table -->"
MODE_END   = "<!-- end of mode table -->"

DRAWN_BEGIN = "<!-- drawn table: written by doc/results.py from the drawn cells' signoff runs; edit the script, not the table -->"
DRAWN_END   = "<!-- end of drawn table -->"

LVS_MATCH = re.compile(r"^(\d+) devices and (\d+) ports match$")

# The figures of each mode, printed by the benches of the same run: the mode,
# the figure's label and unit, its bench, the tokens of its run folder beside
# the corner, and the printed name. Figures without a row reach no
# values.csv, so they are read from the run folders' post.log.
MODE_FIGURES = (
    ("1 pF, single sample", "full-scale step", "V",  "channel",     (),                      "fs_step_v"),
    ("1 pF, single sample", "INL",             "mV", "channel",     (),                      "inl_mv"),
    ("1 pF, single sample", "pedestal",        "mV", "channel",     (),                      "pedestal_mv"),
    ("1 pF, single sample", "gain error",      "%",  "channel",     (),                      "gain_error_pct"),
    ("1 pF, single sample", "noise at 70 C",   "mV", "noise",       ("temp_70",),            "out_noise_mv"),
    ("1 pF, CDS",           "CDS step at 10 nA", "V", "channel",    (),                      "cds_step_v"),
    ("1 pF, CDS",           "INL",             "mV", "channel",     (),                      "cds_inl_mv"),
    ("1 pF, CDS",           "zero (cds_zero)", "mV", "channel",     (),                      "cds_zero_mv"),
    ("1 pF, CDS",           "gain error",      "%",  "channel",     (),                      "cds_gain_error_pct"),
    ("1 pF, CDS",           "noise at 70 C",   "mV", "noise",       ("temp_70",),            "cds_noise_mv"),
    ("10 pF, single sample", "full-scale step", "V", "channel_10p", (),                      "fs_step_v"),
    ("10 pF, single sample", "INL",            "mV", "channel_10p", (),                      "inl_mv"),
    ("10 pF, single sample", "pedestal",       "mV", "channel_10p", (),                      "pedestal_mv"),
    ("10 pF, single sample", "gain error",     "%",  "channel_10p", (),                      "gain_error_pct"),
    ("10 pF, single sample", "noise at 70 C",  "mV", "noise",       ("range10_1", "temp_70"), "out_noise_mv"),
)

# what each bench simulates, where it is not the channel's cells
SOURCES = {"logic": "RTL and model in Icarus", "flow": "routed sequencer", "model": "model and extracted blocks"}
# the drawn blocks of the channel
DRAWN   = ("kerint_bias", "kerint_core", "kerint_trimdac", "kerint_follower",
           "kerint_lvlshift_rest_high", "kerint_lvlshift_rest_low")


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
    """row name -> list of (corner, where, value, unit, netlist) from values.csv.

    netlist is signoff's label of the simulated view, "" where the file has
    no netlist column."""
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
            values.setdefault(line["row"], []).append((corner, line["where"], value, line["unit"],
                                                       line.get("netlist") or ""))
    return values


def pending_keys(path=PENDING):
    keys = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.add(words[0])
    return keys


EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic\s*$", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt (\w+)", re.M | re.I)


def netlist_of(run, bench):
    """What the bench's runs simulate: 'extracted' where every run's drawn
    blocks are all Magic's extraction, 'extracted core' where every run holds
    the core extracted, else 'schematic'."""
    if bench in SOURCES:
        return SOURCES[bench]
    netlists = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        return ""
    every_block, core = True, True
    for path in netlists:
        text = path.read_text(errors="replace")
        extracted = set(EXTRACTED.findall(text))
        blocks = {name for name in SUBCIRCUIT.findall(text) if name in DRAWN}
        every_block = every_block and bool(extracted) and blocks <= extracted
        core = core and "kerint_core" in extracted
    if every_block:
        return "extracted"
    if core:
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


def judged(row, found):
    """The worst value at each corner, every value and the unit of one row."""
    by_corner = {corner: worst(row, [value for where, _, value, _, _ in found if where == corner])
                 for corner in CORNERS}
    unit = row.get("unit") or (found[0][3] if found else "")
    return by_corner, [value for _, _, value, _, _ in found], unit


def table_rows(run, values, pending, rows):
    """One entry per row: name, unit, limit, figure per corner, source and status."""
    table = []
    for row in rows:
        name = row["name"]
        by_corner, every, unit = judged(row, values.get(name, []))
        samples = row.get("samples")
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


def printed(folder, name):
    """One figure of a run folder's post.log."""
    path = folder / "post.log"
    try:
        figures = read_figures(path)
    except BenchError as error:
        raise ResultsError(str(error)) from None
    if name not in figures:
        raise ResultsError(f"{path} prints {name} 0 times, not once")
    return figures[name]


def mode_folder(run, bench, corner, tokens):
    """The run folder of bench at corner whose name holds exactly these tokens."""
    wanted = "_".join((corner,) + tuple(tokens))
    folder = Path(run) / "spec" / bench / wanted
    if not folder.is_dir():
        raise ResultsError(f"{folder} is missing; the run has no {bench} run at {wanted}")
    return folder


def mode_rows(run):
    """One entry per mode figure, with its value at each corner."""
    return [{"mode": mode, "label": f"{label} ({unit})",
             "corners": {corner: printed(mode_folder(run, bench, corner, tokens), name) for corner in CORNERS}}
            for mode, label, unit, bench, tokens, name in MODE_FIGURES]


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path} cannot be read: {error}") from None


def drawn_cell(folder):
    """One drawn cell's own run: its figures and the rows of its configuration."""
    report = read_report(folder)
    name = report.get("name")
    if name != Path(folder).name:
        raise ResultsError(f"{folder}/report.json names the configuration {name!r}, not {Path(folder).name!r}")
    figures, checks = report.get("figures", {}), report.get("checks", {})
    area, wiring = figures.get(f"{name}.area_um2"), figures.get(f"{name}.wiring_fF")
    if area is None or wiring is None:
        raise ResultsError(f"{folder}/report.json lacks the area or the wiring of {name}")
    lvs = [item for item in checks.get("lvs", {}).get("items", []) if item.get("name") == name]
    match = LVS_MATCH.match(lvs[0].get("text", "")) if len(lvs) == 1 else None
    if match is None or lvs[0].get("status") != "pass":
        raise ResultsError(f"{folder}/report.json has no matching LVS item of {name}")
    drc = [item for item in checks.get("drc", {}).get("items", []) if item.get("name") == name]
    if len(drc) != 1:
        raise ResultsError(f"{folder}/report.json has no DRC item of {name}")
    values = read_values(Path(folder) / "spec/values.csv")
    rows = []
    for row in spec_rows(ROOT / "signoff" / f"{name}.toml"):
        found = values.get(row["name"], [])
        by_corner, every, unit = judged(row, found)
        status = "met" if every and all(holds(row, value) for value in every) else "missed" if every else "not measured"
        extracted = every and all(netlist == "layout" for _, _, _, _, netlist in found)
        rows.append({"name": row["name"], "unit": unit, "limit": limit_text(row), "corners": by_corner,
                     "samples": row.get("samples"), "source": "extracted" if extracted else "schematic",
                     "status": status})
    return {"cell": name, "area": area, "wiring": wiring, "devices": int(match.group(1)),
            "drc": drc[0].get("status"), "verdict": report.get("verdict"), "rows": rows}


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


def mode_markdown(modes):
    lines = [MODE_BEGIN, "", "| mode | figure | typical | slow | slow_cold | fast |", "|---|---|---|---|---|---|"]
    for entry in modes:
        cells = [f"{entry['corners'][corner]:.4g}" for corner in CORNERS]
        lines.append(f"| {entry['mode']} | {entry['label']} | " + " | ".join(cells) + " |")
    return "\n".join(lines + ["", MODE_END])


def mode_restructured(modes):
    lines = [".. This table is written by doc/results.py from one signoff run; edit the script, not the table.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Mode", "     - Figure", "     - typical", "     - slow", "     - slow_cold", "     - fast"]
    for entry in modes:
        lines += [f"   * - {entry['mode']}", f"     - {entry['label']}"]
        lines += [f"     - {entry['corners'][corner]:.4g}" for corner in CORNERS]
    return "\n".join(lines) + "\n"


def drawn_lines(cells):
    """(header, rows) of the drawn cells' table, the total area last."""
    header = ["cell", "area (um2)", "wiring (fF)", "LVS devices", "DRC", "row", "limit",
              "typical", "slow", "slow_cold", "fast", "simulated", "verdict"]
    lines = []
    for cell in cells:
        for k, row in enumerate(cell["rows"] or [None]):
            first = k == 0
            lines.append([cell["cell"] if first else "", f"{cell['area']:.0f}" if first else "",
                          f"{cell['wiring']:.0f}" if first else "", str(cell["devices"]) if first else "",
                          cell["drc"] if first else "",
                          label(row) if row else "", row["limit"] if row else "",
                          *[number(row["corners"][corner]) if row else "" for corner in CORNERS],
                          row["source"] if row else "", cell["verdict"] if first else ""])
    lines.append(["all drawn cells", f"{sum(cell['area'] for cell in cells):.0f}",
                  f"{sum(cell['wiring'] for cell in cells):.0f}", str(sum(cell["devices"] for cell in cells)),
                  "", "", "", "", "", "", "", "", ""])
    return header, lines


def drawn_markdown(cells):
    header, rows = drawn_lines(cells)
    lines = [DRAWN_BEGIN, "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines + ["", DRAWN_END])


def drawn_restructured(cells):
    header, rows = drawn_lines(cells)
    lines = [".. This table is written by doc/results.py from the drawn cells' signoff runs; "
             "edit the script, not the table.", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def replace_block(text, block, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"the README needs one {begin!r} and one {end!r} marker, in order")
    return text[:text.index(begin)] + block + text[text.index(end) + len(end):]


def main(argv):
    parser = argparse.ArgumentParser(description="results tables from one signoff run")
    parser.add_argument("run", help="the run's folder, such as build/signoff/kerint")
    parser.add_argument("--readme", help="README to update between its markers")
    parser.add_argument("--rst", help="reStructuredText table to write")
    parser.add_argument("--mode-rst", help="reStructuredText table of the figures of each mode to write")
    parser.add_argument("--drawn", nargs="+", default=[], metavar="CELLRUN",
                        help="run folders of the drawn cells' own configurations")
    parser.add_argument("--drawn-rst", help="reStructuredText table of the drawn cells to write")
    arguments = parser.parse_args(argv[1:])
    try:
        table = table_rows(arguments.run, read_values(Path(arguments.run) / "spec/values.csv"), pending_keys(),
                           spec_rows())
        modes = mode_rows(arguments.run)
        cells = [drawn_cell(folder) for folder in arguments.drawn]
        if arguments.drawn_rst and not cells:
            raise ResultsError("--drawn-rst needs the run folders of --drawn")
        if arguments.readme:
            path = Path(arguments.readme)
            text = replace_block(path.read_text(), markdown(table))
            text = replace_block(text, mode_markdown(modes), MODE_BEGIN, MODE_END)
            if cells:
                text = replace_block(text, drawn_markdown(cells), DRAWN_BEGIN, DRAWN_END)
            path.write_text(text)
        if arguments.drawn_rst:
            Path(arguments.drawn_rst).write_text(drawn_restructured(cells))
        if arguments.rst:
            Path(arguments.rst).write_text(restructured(table))
        if arguments.mode_rst:
            Path(arguments.mode_rst).write_text(mode_restructured(modes))
        if not arguments.readme and not arguments.rst and not arguments.mode_rst:
            print(markdown(table))
            print(mode_markdown(modes))
            if cells:
                print(drawn_markdown(cells))
    except ResultsError as error:
        print(f"results.py: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
