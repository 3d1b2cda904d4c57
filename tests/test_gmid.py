# ============================================================================
# test_gmid.py  tests of the gm/ID tables and lookup
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
BUILDER = ROOT / "design" / "gmid" / "build_tables.py"
sys.path.insert(0, str(ROOT / "design" / "gmid"))

import lookup  # noqa: E402

TOLERANCE = 0.03


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """Tables built afresh from the kit models."""
    folder = tmp_path_factory.mktemp("gmid")
    done = subprocess.run([sys.executable, BUILDER, "--out", folder],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# ----------------------------------------------------------------------------
# Sized devices simulated afresh
# ----------------------------------------------------------------------------

def simulate(folder, sizing, vds):
    """Drain current and gm of one device at the sized Vgs and the table's Vds."""
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    sign = -1 if sizing.device.endswith("pmos") else 1
    deck = f"""sized {sizing.device}
.lib {tech / 'models' / 'cornerMOShv.lib'} mos_tt
.temp 27
vds drain 0 {sign * vds}
vgs gate  0 {sign * sizing.vgs_v}
x1 drain gate 0 0 {sizing.device} w={sizing.w_um:.4f}u l={sizing.l_um:g}u ng={sizing.ng}
.control
set num_threads=1
op
print @n.x1.n{sizing.device}[ids] @n.x1.n{sizing.device}[gm]
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"osdi '{tech / 'osdi' / 'psp103.osdi'}'\nosdi '{tech / 'osdi' / 'r3_cmc.osdi'}'\n")
    (folder / "sized.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "sized.sp"], cwd=folder,
                          capture_output=True, text=True)
    values = dict(re.findall(r"\[(ids|gm)\] = (\S+)", done.stdout))
    assert done.returncode == 0 and len(values) == 2, done.stdout + done.stderr
    return abs(float(values["ids"])), abs(float(values["gm"]))


@pytest.mark.parametrize("device, gm_id, id_a, l_um", [
    ("sg13_hv_pmos", 18.0, 6.0e-6, 1.0),      # input pair, ten fingers
    ("sg13_hv_pmos",  4.5, 2.0e-6, 4.0),      # mirror top, strong inversion
    ("sg13_hv_nmos",  7.5, 8.5e-6, 4.0),      # sink
    ("sg13_hv_nmos", 16.0, 2.0e-6, 4.0),      # cascode
    ("sg13_hv_nmos", 24.0, 0.5e-6, 1.0),      # weak inversion
    ("sg13_hv_nmos",  6.0, 20e-6,  0.5),      # short and narrow
    ("sg13_hv_pmos",  8.0, 3.0e-6, 2.0),      # between tabulated widths
])
def test_sized_device_lands_on_request(tables, tmp_path, device, gm_id, id_a, l_um):
    sizing = lookup.size(device, gm_id, id_a, l_um, table_dir=tables)
    table = lookup.load(device, tables)
    ids, gm = simulate(tmp_path, sizing, table.vds_v)
    assert ids == pytest.approx(id_a, rel=TOLERANCE)
    assert gm / ids == pytest.approx(gm_id, rel=TOLERANCE)


def test_width_scales_with_current(tables):
    one = lookup.size("sg13_hv_nmos", 10.0, 20e-6, 2.0, table_dir=tables)
    two = lookup.size("sg13_hv_nmos", 10.0, 40e-6, 2.0, table_dir=tables)
    assert (one.ng, two.ng) == (3, 6)
    assert two.w_um == pytest.approx(2 * one.w_um, rel=1e-9)
    assert two.vgs_v == pytest.approx(one.vgs_v, rel=1e-9)


def test_gm_id_orders_gate_voltage(tables):
    weak = lookup.size("sg13_hv_pmos", 20.0, 5e-6, 2.0, table_dir=tables)
    strong = lookup.size("sg13_hv_pmos", 5.0, 5e-6, 2.0, table_dir=tables)
    assert strong.vgs_v > weak.vgs_v + 0.2
    assert strong.w_um < weak.w_um / 10


def test_table_states_its_bias(tables):
    table = lookup.load("sg13_hv_nmos", tables)
    assert table.vds_v == pytest.approx(0.6)
    assert table.header["vsb"].startswith("0")
    assert table.header["temp"].startswith("27")


# ----------------------------------------------------------------------------
# Requests and tables that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gm_id", [40.0, 1.0])
def test_gm_id_outside_table_fails(tables, gm_id):
    with pytest.raises(lookup.RangeError, match="outside the table"):
        lookup.size("sg13_hv_nmos", gm_id, 1e-6, 2.0, table_dir=tables)


def test_length_not_in_table_fails(tables):
    with pytest.raises(lookup.RangeError, match="not in the gm/ID table"):
        lookup.size("sg13_hv_pmos", 10.0, 1e-6, 2.5, table_dir=tables)


def test_finger_narrower_than_table_fails(tables):
    with pytest.raises(lookup.RangeError, match="narrower than the table"):
        lookup.size("sg13_hv_nmos", 5.0, 0.2e-6, 2.0, table_dir=tables)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lookup.TableError, match="table missing"):
        lookup.size("sg13_hv_nmos", 10.0, 1e-6, 2.0, table_dir=tmp_path)


@pytest.mark.parametrize("case, reason", [
    ("gmid_not_number.tsv",    "not a number"),
    ("gmid_short_row.tsv",     "fields, expected"),
    ("gmid_wrong_columns.tsv", "column names"),
    ("gmid_no_header.tsv",     "header lacks"),
])
def test_garbled_table_fails(tmp_path, case, reason):
    shutil.copy(CASES / case, tmp_path / "sg13_hv_nmos.tsv")
    with pytest.raises(lookup.TableError, match=f"garbled.*{reason}"):
        lookup.size("sg13_hv_nmos", 10.0, 1e-6, 2.0, table_dir=tmp_path)


def test_builder_fails_without_kit(tmp_path):
    environment = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    done = subprocess.run([sys.executable, BUILDER, "--out", tmp_path / "gmid"],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode != 0
    assert "model library missing" in done.stderr
