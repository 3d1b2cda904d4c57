#!/usr/bin/env python3
# ============================================================================
# build_tables.py  sg13_hv gm/ID tables from ngspice sweeps
# ============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Sweep settings
# ----------------------------------------------------------------------------

DEVICES      = ("sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS_UM   = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)
WIDTHS_UM    = (1.0, 2.0, 3.0, 5.0, 10.0)
VDS_V        = 0.6
VGS_STOP_V   = 2.4
VGS_STEP_V   = 0.005
CORNER       = "mos_tt"
TEMP_C       = 27.0
COLUMNS      = ("w_um", "l_um", "vgs_v", "id_w_a_per_um", "gm_id_per_v",
                "gds_id_per_v", "vdsat_v", "cgg_w_f_per_um")
OSDI_MODELS  = ("psp103.osdi", "r3_cmc.osdi")


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("build_tables: PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = tech / "models" / "cornerMOShv.lib"
    if not library.is_file():
        sys.exit(f"build_tables: model library missing: {library}")
    return tech, library


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Every finger width and length is one instance on a shared gate, so one DC
# sweep covers the whole table. PMOS bias is mirrored to negative voltages
# with source and bulk at ground.

def geometries():
    return [(width, length) for width in WIDTHS_UM for length in LENGTHS_UM]


def write_deck(folder, device, library):
    sign = -1.0 if device.endswith("pmos") else 1.0
    lines = [f"{device} gm/ID sweep",
             f".lib {library} {CORNER}",
             f".temp {TEMP_C:g}",
             f"vds drain 0 {sign * VDS_V:g}",
             "vgs gate 0 0"]
    probes = []
    for index, (width, length) in enumerate(geometries()):
        lines.append(f"x{index} drain gate 0 0 {device} w={width:g}u "
                     f"l={length:g}u ng=1")
        for quantity in ("ids", "gm", "gds", "vdss", "cgg"):
            probes.append(f"@n.x{index}.n{device}[{quantity}]")
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(probes),
              f"dc vgs 0 {sign * VGS_STOP_V:g} {sign * VGS_STEP_V:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(probes),
              ".endc",
              ".end"]
    (folder / f"{device}.sp").write_text("\n".join(lines) + "\n")


def read_sweep(path, device):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"build_tables: unreadable sweep output {path}")
    column = {name: data[:, i] for i, name in enumerate(names)}
    vgs = np.abs(data[:, 0])
    rows = []
    for index, (width, length) in enumerate(geometries()):
        def get(quantity):
            return np.abs(column[f"@n.x{index}.n{device}[{quantity}]"])
        ids, gm, gds, vdsat, cgg = (get(q) for q in ("ids", "gm", "gds", "vdss", "cgg"))
        keep = ids > 1e-15
        for k in np.flatnonzero(keep):
            rows.append((width, length, vgs[k], ids[k] / width, gm[k] / ids[k],
                         gds[k] / ids[k], vdsat[k], cgg[k] / width * 1e15))
    return rows


def write_table(path, device, rows):
    header = [f"# {device} gm/ID table",
              f"# models    cornerMOShv.lib {CORNER}",
              f"# temp      {TEMP_C:g} C",
              f"# vds       {VDS_V:g} V (magnitude)",
              "# vsb       0 V",
              "# width     per finger, ng 1",
              "# source    design/gmid/build_tables.py",
              "  ".join(COLUMNS)]
    body = ["  ".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(header + body) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Build sg13_hv gm/ID tables in ngspice.")
    parser.add_argument("--out", default="build/gmid", help="table folder")
    args = parser.parse_args()

    tech, library = kit_paths()
    out = Path(args.out)
    jobs = []
    for device in DEVICES:
        folder = out / "run" / device
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            "".join(f"osdi '{tech / 'osdi' / name}'\n" for name in OSDI_MODELS))
        write_deck(folder, device, library)
        (folder / "sweep.txt").unlink(missing_ok=True)
        log = open(folder / "ngspice.log", "w")
        jobs.append((device, folder, log,
                     subprocess.Popen(["ngspice", "-b", f"{device}.sp"], cwd=folder,
                                      stdout=log, stderr=subprocess.STDOUT)))

    failed = False
    for device, folder, log, process in jobs:
        code = process.wait()
        log.close()
        text = (folder / "ngspice.log").read_text(errors="replace")
        sweep = folder / "sweep.txt"
        if code != 0 or "error" in text.lower() or not sweep.is_file():
            print(f"build_tables: ngspice failed for {device}, see {folder / 'ngspice.log'}",
                  file=sys.stderr)
            failed = True
            continue
        rows = read_sweep(sweep, device)
        write_table(out / f"{device}.tsv", device, rows)
        print(f"{out / (device + '.tsv')}: {len(rows)} rows, W = "
              + " ".join(f"{width:g}" for width in WIDTHS_UM) + " um, L = "
              + " ".join(f"{length:g}" for length in LENGTHS_UM) + " um")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
