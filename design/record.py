#!/usr/bin/env python3
# ============================================================================
# record.py  OTA and bias operating point into the design record
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "kerint.limits.toml"
BENCH     = ROOT / "benches" / "ota_dc.sp"
CELLS     = ("kerint_bias", "kerint_ota", "kerint_tswitch", "kerint_rangeswitch", "kerint_core",
             "kerint_trimdac", "kerint_follower")
RECORD    = ROOT / "doc" / "design_record.rst"
TARGET_V  = 1.1
QUANTITIES = ("ids", "gm", "gds", "vds", "vdss", "vgs", "vth")

# Instance paths of the recorded cells in the ota_dc bench
HIERARCHY = {"kerint_ota": "xcore.xota", "kerint_bias": "xbias"}

# Replicas of the stages that the bias block feeds, judged by the row
# bias_copy_error_pct of signoff/kerint_bias.toml (benches/bias_copy.sp):
# stage, replica device, bias line, design current, drain voltage
BIAS_REPLICAS = (
    ("OTA tail",          "PMOS 9.6u/2u",        "vbp",  "12 uA",  "pair common source, and vdd - 0.45 V"),
    ("OTA sinks",         "NMOS 19u/6u, ng 2",   "vbn",  "8.5 uA", "folding nodes"),
    ("OTA NMOS cascodes", "NMOS 27u/4u, ng 3",   "vbnc", "2.1 uA", "OTA output 0.44 to 1.6 V"),
    ("follower source",   "PMOS 16u/2u, ng 4",   "vbp",  "20 uA",  "aout 1.1 to 2.6 V"),
)
BIAS_COPY_LIMIT_PCT = 10

# Roles of the OTA devices for the summary
PAIR   = "xinp"
SINKS  = ("xsinkp", "xsinkn")
TOPS   = ("xtopp", "xtopn")
TAIL   = "xtail"
BRANCH = "xcaspn"


def fail(message):
    sys.exit(f"record: {message}")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_corner(name):
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read corners from {LIMITS}: {error}")
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            return corner
    fail(f"corner {name} is not in {LIMITS}")


def read_devices(cell):
    """Instances of kit MOS devices in a hand-written cell, joined over '+' lines."""
    path = ROOT / "cells" / f"{cell}.spice"
    if not path.is_file():
        fail(f"cell missing: {path}")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    devices = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            devices.append({"name": fields[0].lower(), "model": fields[5],
                            "w": params.get("w", "?"), "l": params.get("l", "?"),
                            "ng": params.get("ng", "1")})
    if not devices:
        fail(f"no sg13_hv devices found in {path}")
    return devices


def bench_body():
    """The ota_dc circuit without its title line and control block."""
    if not BENCH.is_file():
        fail(f"bench missing: {BENCH}")
    text = BENCH.read_text()
    body = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", text.split("\n", 1)[1])
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    # the cells come from CELLS, so the bench's own includes of them go
    body = re.sub(r"(?m)^\.include \$ROOT/cells/\S+\s*$", "", body)
    if "vtarget" not in body:
        fail(f"{BENCH} has no vtarget source")
    return body


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def probe(cell, device, quantity):
    return f"@n.{HIERARCHY[cell]}.{device['name']}.n{device['model']}[{quantity}]"


def simulate(corner, devices, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    tech = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = tech / "models"
    spread = {"res": "typ", "cap": "typ"}
    spread.update({key: corner[key] for key in ("res", "cap") if key in corner})
    params = {"vdd": corner["vdd"], **corner.get("params", {})}

    deck = [f"kerint OTA operating point, {corner['name']}",
            f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}",
            f".lib {models / 'cornerRES.lib'} res_{spread['res']}",
            f".lib {models / 'cornerCAP.lib'} cap_{spread['cap']}",
            f".temp {corner['temp']}",
            ".option method=gear reltol=1e-4"]
    deck += [f".param {key}={value}" for key, value in params.items()]
    deck += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    deck.append(bench_body())
    deck += [".control", "set num_threads=1", f"alter vtarget dc = {TARGET_V}", "op",
             "print v(out) v(vbp) v(vbpc) v(vbn) v(vbnc) v(foldp) v(foldn)"
             " v(xcore.xota.tail) v(xcore.xota.mirror) v(ibias)",
             "print i(vvdd)"]
    for cell, device in devices:
        deck.append("print " + " ".join(probe(cell, device, q) for q in QUANTITIES))
    deck += [".endc", ".end"]

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"osdi '{tech / 'osdi' / 'psp103.osdi'}'\nosdi '{tech / 'osdi' / 'r3_cmc.osdi'}'\n")
    (folder / "record.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "record.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?i)\berror\b", log):
        fail(f"ngspice failed, see {folder / 'record.log'}")

    values = {}
    for match in re.finditer(r"^(\S+)\s+=\s+(\S+)$", log, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def collect(devices, values):
    rows = []
    for cell, device in devices:
        row = {"cell": cell, **device}
        for quantity in QUANTITIES:
            key = probe(cell, device, quantity).lower()
            if key not in values:
                fail(f"no operating point printed for {key}")
            row[quantity] = values[key]
        row["ids"] = abs(row["ids"])
        row["gm_id"] = row["gm"] / row["ids"] if row["ids"] > 0 else 0.0
        rows.append(row)
    return rows


def summary(rows, values):
    ota = {row["name"]: row for row in rows if row["cell"] == "kerint_ota"}
    gm1 = ota[PAIR]["gm"]
    return {"gm1_us":      gm1 * 1e6,
            "noise_ratio": (ota[SINKS[0]]["gm"] + ota[TOPS[0]]["gm"]) / gm1,
            "tail_ua":     ota[TAIL]["ids"] * 1e6,
            "sink_ua":     ota[SINKS[0]]["ids"] * 1e6,
            "branch_ua":   ota[BRANCH]["ids"] * 1e6,
            "bias_ua":     sum(row["ids"] for row in rows
                               if row["cell"] == "kerint_bias"
                               and row["name"] in ("xpb", "xpc", "xpd", "xpe")) * 1e6
                           + 5.0,
            "vbp":  values["v(vbp)"],  "vbpc": values["v(vbpc)"],
            "vbn":  values["v(vbn)"],  "vbnc": values["v(vbnc)"],
            "foldp": values["v(foldp)"], "foldn": values["v(foldn)"],
            "tail": values["v(xcore.xota.tail)"], "out": values["v(out)"]}


def print_figures(corner, rows, figures):
    print(f"corner {corner['name']}: " + ", ".join(
        f"{key} {value:.4g}" for key, value in figures.items()))
    for row in rows:
        print(f"  {row['cell']:12s} {row['name']:8s} W {row['w']:>6s} L {row['l']:>4s} "
              f"ID {row['ids'] * 1e6:7.3f} uA  gm/ID {row['gm_id']:5.2f}  "
              f"|VDS| {abs(row['vds']):.3f}  VDSAT {abs(row['vdss']):.3f}  "
              f"|VGS| {abs(row['vgs']):.3f}")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

ROLES = {
    "xtail": "tail source", "xinp": "input device, inp", "xinn": "input device, inn",
    "xsinkp": "sink, foldp", "xsinkn": "sink, foldn",
    "xcasnp": "NMOS cascode, mirror side", "xcasnn": "NMOS cascode, output side",
    "xtopp": "mirror top, diode side", "xtopn": "mirror top, output side",
    "xcaspp": "PMOS cascode, diode side", "xcaspn": "PMOS cascode, output side",
    "xna1": "reference diode", "xna2": "stacked cascode diode",
    "xnb1": "vbp branch mirror", "xnb2": "vbp branch cascode",
    "xpb": "vbp diode (unit)", "xpbc": "vbp diode cascode",
    "xnd1": "vbpc branch mirror", "xnd2": "vbpc branch cascode",
    "xpd": "vbpc diode", "xpc": "vbnc branch source", "xpcc": "vbnc branch cascode",
    "xnc": "vbnc diode", "xpe": "vbn branch source", "xpec": "vbn branch cascode",
    "xnec": "vbn diode cascode", "xne": "vbn diode",
}


def table(rows):
    header = ("Device", "Role", "Type", "W (um)", "L (um)", "ng",
              "ID (uA)", "gm/ID (1/V)", "VDS (V)", "VDSAT (V)")
    body = [(row["name"], ROLES.get(row["name"], ""), row["model"][-4:].upper(),
             row["w"].rstrip("u"), row["l"].rstrip("u"), row["ng"],
             f"{row['ids'] * 1e6:.2f}", f"{row['gm_id']:.1f}",
             f"{abs(row['vds']):.2f}", f"{abs(row['vdss']):.2f}") for row in rows]
    return simple_table(header, body)


def simple_table(header, body):
    """A reStructuredText simple table of the header and body rows."""
    widths = [max(len(line[i]) for line in (header, *body)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *(line(cells) for cells in body), rule]


def write_record(corner, rows, figures):
    ota = [row for row in rows if row["cell"] == "kerint_ota"]
    bias = [row for row in rows if row["cell"] == "kerint_bias"]
    where = (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C")
    text = [
        ".. " + "=" * 76,
        ".. design_record.rst  operating point of the OTA and bias",
        ".. " + "=" * 76,
        "",
        "kerint design record",
        "====================",
        "",
        "1 Operating point",
        "-----------------",
        "",
        "The figures in this record come from one operating-point simulation of the",
        f"schematic at the typical corner ({where}), made by design/record.py.",
        "The OTA sits in the conditions of the ota_dc bench: kerint_core with S1 open",
        "and S2 closed, kerint_bias fed by 5 uA, the trim DAC at code 32, the",
        f"follower with its 5 pF load, and the servo holding the output at {TARGET_V:g} V.",
        "No extracted layout was simulated for this record.",
        "",
        "The OTA figures that the architecture budgets are listed below.",
        "",
        "=========================================  ==========",
        "Figure                                     Typical",
        "=========================================  ==========",
        f"Tail current                               {figures['tail_ua']:.2f} uA",
        f"Sink current, each side                    {figures['sink_ua']:.2f} uA",
        f"Output branch current                      {figures['branch_ua']:.2f} uA",
        f"Input pair transconductance gm1            {figures['gm1_us']:.1f} uS",
        f"(gm_sink + gm_top)/gm1                     {figures['noise_ratio']:.2f}",
        f"Folding nodes foldp, foldn                 {figures['foldp']:.3f} V, {figures['foldn']:.3f} V",
        f"Common source of the pair                  {figures['tail']:.3f} V",
        "=========================================  ==========",
        "",
        "2 OTA devices",
        "-------------",
        "",
        "The table gives each OTA device with its size and its operating point.",
        "The sizes come from the gm/ID lookup of design/gmid/size_ota.py on the",
        "sg13_hv tables that design/gmid/build_tables.py builds, and the gm/ID",
        "column shows where each device sits in the circuit. Voltages are given",
        "as magnitudes.",
        "",
        *table(ota),
        "",
        "3 Bias devices",
        "--------------",
        "",
        "The bias block sinks the 5 uA bench current and draws four further",
        f"branches of 5 uA from vdd, {figures['bias_ua']:.1f} uA in all. Its output voltages",
        "are given below.",
        "",
        "======  ==========",
        "Net     Typical",
        "======  ==========",
        f"vbp     {figures['vbp']:.3f} V",
        f"vbpc    {figures['vbpc']:.3f} V",
        f"vbn     {figures['vbn']:.3f} V",
        f"vbnc    {figures['vbnc']:.3f} V",
        "======  ==========",
        "",
        "The bias devices and their operating points are listed below.",
        "",
        *table(bias),
        "",
        "4 Budgets of the bias replicas",
        "------------------------------",
        "",
        "The drawn bias block has its own configuration, signoff/kerint_bias.toml,",
        "whose row bias_copy_error_pct loads the block with replicas of the stages",
        "that it feeds, at the voltages that they see in the channel, and takes the",
        "worst distance of a replica's current from its design value. Its limit is",
        f"{BIAS_COPY_LIMIT_PCT} %, the budget of architecture section 10, for every replica at every",
        "corner. The replicas and their budgets are listed below, and the README",
        "gives the measured figures.",
        "",
        *simple_table(("Stage", "Replica", "Bias line", "Design current", "Drain voltage"), BIAS_REPLICAS),
        "",
    ]
    RECORD.write_text("\n".join(text))
    print(f"record: wrote {RECORD.relative_to(ROOT)}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="OTA operating point and design record.")
    parser.add_argument("--corner", default="typical",
                        help="corner of signoff/kerint.limits.toml; only typical writes the record")
    parser.add_argument("--run", default=str(ROOT / "build" / "record"), help="run folder")
    args = parser.parse_args()

    corner = read_corner(args.corner)
    devices = [(cell, device) for cell in HIERARCHY for device in read_devices(cell)]
    values = simulate(corner, devices, Path(args.run) / args.corner)
    rows = collect(devices, values)
    figures = summary(rows, values)
    print_figures(corner, rows, figures)
    if args.corner == "typical":
        write_record(corner, rows, figures)


if __name__ == "__main__":
    main()
