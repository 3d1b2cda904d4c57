# ============================================================================
# lookup.py  device sizing from sg13_hv gm/ID tables
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TABLE_DIR        = Path(__file__).resolve().parents[2] / "build" / "gmid"
BUILD_COMMAND    = "build/venv/bin/python design/gmid/build_tables.py"
COLUMNS          = ("w_um", "l_um", "vgs_v", "id_w_a_per_um", "gm_id_per_v",
                    "gds_id_per_v", "vdsat_v", "cgg_w_f_per_um")
HEADER_KEYS      = ("models", "temp", "vds", "vsb", "width", "source")
FINGER_MAX_UM    = 10.0
TOLERANCE        = 1e-6
ITERATIONS       = 100


class TableError(RuntimeError):
    """A gm/ID table is missing or cannot be read."""


class RangeError(ValueError):
    """A request falls outside what a table covers."""


@dataclass
class Sizing:
    device:   str
    l_um:     float
    gm_id:    float
    id_a:     float
    w_um:     float
    ng:       int
    vgs_v:    float
    gds_id:   float
    vdsat_v:  float
    cgg_f:    float


# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------

class Table:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"gm/ID table missing: {self.path} "
                             f"(build it with {BUILD_COMMAND})")
        self.header = {}
        rows = []
        columns = None
        for number, line in enumerate(self.path.read_text(errors="replace").splitlines(), 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                parts = text[1:].split(None, 1)
                if len(parts) == 2:
                    self.header[parts[0]] = parts[1].strip()
                continue
            if columns is None:
                columns = tuple(text.split())
                if columns != COLUMNS:
                    self._garbled(number, f"column names {' '.join(columns)}, "
                                          f"expected {' '.join(COLUMNS)}")
                continue
            fields = text.split()
            if len(fields) != len(COLUMNS):
                self._garbled(number, f"{len(fields)} fields, expected {len(COLUMNS)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                self._garbled(number, f"not a number in '{text}'")
            if not all(math.isfinite(value) for value in values):
                self._garbled(number, f"non-finite value in '{text}'")
            rows.append(values)
        missing = [key for key in HEADER_KEYS if key not in self.header]
        if missing:
            self._garbled(0, "header lacks " + ", ".join(missing))
        if columns is None or not rows:
            self._garbled(0, "no data rows")
        self.device = self.path.stem
        self.vds_v = self._header_number("vds")

        data = np.array(rows)
        self.curves = {}
        for width, length in sorted({(row[0], row[1]) for row in rows}):
            block = data[(data[:, 0] == width) & (data[:, 1] == length)]
            where = f"W = {width:g} um, L = {length:g} um"
            if len(block) < 10 or np.any(np.diff(block[:, 2]) <= 0):
                self._garbled(0, f"{where} has too few or unsorted Vgs points")
            if np.any(block[:, 3] <= 0):
                self._garbled(0, f"{where} has a non-positive ID/W")
            self.curves[(width, length)] = {name: block[:, i] for i, name in enumerate(COLUMNS)}
        self.widths = sorted({width for width, _ in self.curves})
        self.lengths = sorted({length for _, length in self.curves})

    def _garbled(self, number, reason):
        where = f" line {number}" if number else ""
        raise TableError(f"gm/ID table garbled: {self.path}{where}: {reason}")

    def _header_number(self, key):
        try:
            return float(self.header[key].split()[0])
        except (KeyError, ValueError, IndexError):
            self._garbled(0, f"header '{key}' has no number")

    def length(self, l_um):
        for length in self.lengths:
            if abs(length - l_um) <= TOLERANCE * max(1.0, l_um):
                return length
        present = " ".join(f"{length:g}" for length in self.lengths)
        raise RangeError(f"L = {l_um:g} um is not in the gm/ID table {self.path} "
                         f"(lengths {present} um)")

    def curve(self, width, l_um):
        key = (width, self.length(l_um))
        if key not in self.curves:
            self._garbled(0, f"no sweep for W = {width:g} um, L = {l_um:g} um")
        return self.curves[key]


_cache = {}


def load(device, table_dir=None):
    path = Path(table_dir or TABLE_DIR) / f"{device}.tsv"
    key = (str(path), path.stat().st_mtime_ns if path.is_file() else None)
    if key not in _cache:
        _cache[key] = Table(path)
    return _cache[key]


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------
# Only the branch from the gm/ID peak upward in Vgs is used, because below the
# peak gate leakage and junction currents fold the curve back. Points where
# the table's own Vds would leave the device in triode are dropped too.

def _point(table, width, l_um, gm_id):
    curve = table.curve(width, l_um)
    peak = int(np.argmax(curve["gm_id_per_v"]))
    saturated = np.flatnonzero(curve["vdsat_v"][peak:] < table.vds_v)
    end = peak + (int(saturated[-1]) + 1 if len(saturated) else 1)
    branch = {name: values[peak:end] for name, values in curve.items()}
    gm_id_curve = branch["gm_id_per_v"]
    low, high = float(gm_id_curve.min()), float(gm_id_curve.max())
    if not low <= gm_id <= high:
        raise RangeError(f"gm/ID {gm_id:g} /V outside the table for {table.device} at "
                         f"L = {l_um:g} um and finger width {width:g} um "
                         f"({low:.3g} to {high:.3g} /V)")

    # gm/ID falls with Vgs on this branch, so interpolate on the reversed curve
    reverse = slice(None, None, -1)
    point = {}
    for name in ("vgs_v", "gds_id_per_v", "vdsat_v", "cgg_w_f_per_um"):
        point[name] = float(np.interp(gm_id, gm_id_curve[reverse], branch[name][reverse]))
    point["id_w_a_per_um"] = math.exp(float(np.interp(
        gm_id, gm_id_curve[reverse], np.log(branch["id_w_a_per_um"][reverse]))))
    return point


def _at_width(table, finger_um, l_um, gm_id):
    """Point at a finger width between two tabulated widths, linear in 1/W."""
    widths = table.widths
    if not widths[0] * (1 - TOLERANCE) <= finger_um <= widths[-1] * (1 + TOLERANCE):
        raise RangeError(f"finger width {finger_um:.3g} um outside the table for "
                         f"{table.device} ({widths[0]:g} to {widths[-1]:g} um)")
    upper = min(len(widths) - 1, max(1, int(np.searchsorted(widths, finger_um))))
    narrow, wide = widths[upper - 1], widths[upper]
    near = _point(table, narrow, l_um, gm_id)
    far = _point(table, wide, l_um, gm_id)
    weight = (1 / narrow - 1 / finger_um) / (1 / narrow - 1 / wide)
    weight = min(1.0, max(0.0, weight))
    return {name: near[name] + weight * (far[name] - near[name]) for name in near}


def size(device, gm_id, id_a, l_um, table_dir=None):
    """W, fingers and Vgs of a device that carries id_a at gm_id with length l_um."""
    if id_a <= 0:
        raise RangeError(f"drain current {id_a:g} A must be positive")
    table = load(device, table_dir)

    # the fewest fingers of at most 10 um, each finger width solved in turn
    for ng in range(1, 1000):
        finger = table.widths[-1]
        for _ in range(ITERATIONS):
            point = _at_width(table, finger, l_um, gm_id)
            wanted = id_a / point["id_w_a_per_um"] / ng
            if wanted > FINGER_MAX_UM * (1 + TOLERANCE) or abs(wanted - finger) <= TOLERANCE * finger:
                break
            if wanted < table.widths[0]:
                raise RangeError(f"{device} at {id_a:g} A and gm/ID {gm_id:g} /V needs a "
                                 f"finger narrower than the table's {table.widths[0]:g} um")
            finger = wanted
        else:
            raise RangeError(f"{device} width did not settle for gm/ID {gm_id:g} /V")
        if wanted <= FINGER_MAX_UM * (1 + TOLERANCE):
            break
    w_um = wanted * ng
    return Sizing(device=device, l_um=l_um, gm_id=gm_id, id_a=id_a, w_um=w_um, ng=ng,
                  vgs_v=point["vgs_v"], gds_id=point["gds_id_per_v"],
                  vdsat_v=point["vdsat_v"], cgg_f=point["cgg_w_f_per_um"] * w_um * 1e-15)
