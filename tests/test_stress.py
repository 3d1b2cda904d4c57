# ============================================================================
# test_stress.py  tests of the oxide stress script
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "stress.py"
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402
from readout import BenchError  # noqa: E402


def write_raw(path, names, rows, points=None, cut=0):
    """A binary raw file of one real transient, as ngspice writes it."""
    rows = np.asarray(rows, dtype="<f8")
    lines = ["Title: * case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = rows.tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])


def device(kind, length, drain, gate, source):
    return (kind, length, drain, gate, source)


# ----------------------------------------------------------------------------
# Listing
# ----------------------------------------------------------------------------

def test_listing_keeps_channel_mos_only():
    devices = stress.read_devices((CASES / "stress_listing.txt").read_text())
    assert sorted(devices) == ["n.xdut.xcore.xswitch.xs1a.nsg13_hv_pmos",
                               "n.xdut.xcore.xswitch.xs1b.nsg13_hv_pmos",
                               "n.xdut.xcore.xswitch.xs2.nsg13_hv_pmos",
                               "n.xdut.xtrim.xin0.nsg13_hv_nmos"]
    kind, length, drain, gate, source = devices["n.xdut.xcore.xswitch.xs1b.nsg13_hv_pmos"]
    assert (kind, drain, gate, source) == ("pmos", "xdut.out", "xdut.sw_b", "xdut.xcore.xswitch.mid")
    assert length == pytest.approx(0.5e-6)
    assert devices["n.xdut.xtrim.xin0.nsg13_hv_nmos"][:2] == ("nmos", pytest.approx(0.45e-6))


def test_nodes_leave_ground_out():
    devices = stress.read_devices((CASES / "stress_listing.txt").read_text())
    nodes = stress.nodes_of(devices)
    assert "0" not in nodes
    assert {"iin", "xdut.out", "xdut.sw_b", "xdut.sh_b", "vref", "xdut.xtrim.tb0", "t0"} <= set(nodes)


def test_listing_without_channel_devices_fails():
    with pytest.raises(BenchError, match="no MOS device"):
        stress.read_devices("   292 : n.xbron.xn0.nsg13_lv_nmos a b 0 0 xbron.xn0:sg13g2_lv_nmos_psp w= 1e-6 l= 1.3e-7\n")


def test_low_voltage_device_in_the_channel_fails():
    line = "   292 : n.xdut.xn0.nsg13_lv_nmos a b 0 0 xdut.xn0:sg13g2_lv_nmos_psp w= 1e-6 l= 1.3e-7\n"
    with pytest.raises(BenchError, match="low-voltage"):
        stress.read_devices(line)


def test_device_without_length_fails():
    line = "   952 : n.xdut.xs1.nsg13_hv_pmos a b c c xdut.xs1:sg13g2_hv_pmos_psp w= 3e-6\n"
    with pytest.raises(BenchError, match="no length"):
        stress.read_devices(line)


def test_unknown_model_in_the_channel_fails():
    line = "   952 : n.xdut.xv1.nvar a b c d xdut.xv1:sg13g2_hv_svaricap w= 3e-6 l= 1e-6\n"
    with pytest.raises(BenchError, match="no sg13g2 MOS"):
        stress.read_devices(line)


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def test_gate_to_source_and_gate_to_drain():
    vectors = {"g": np.array([0.0, 3.0, 3.0]), "d": np.array([0.0, 1.0, 2.5]), "s": np.array([0.0, 0.5, 0.2])}
    result = stress.stress({"m1": device("nmos", 1e-6, "d", "g", "s")}, vectors)
    assert result["m1"] == pytest.approx(2.8)
    vectors["d"] = np.array([0.0, -0.4, 0.0])
    result = stress.stress({"m1": device("nmos", 1e-6, "d", "g", "s")}, vectors)
    assert result["m1"] == pytest.approx(3.4)


def test_sign_and_terminal_order_do_not_matter():
    vectors = {"g": np.array([0.0, 0.1]), "x": np.array([0.0, 3.5]), "y": np.array([0.0, 1.0])}
    forward = stress.stress({"m1": device("pmos", 1e-6, "x", "g", "y")}, vectors)["m1"]
    reverse = stress.stress({"m1": device("pmos", 1e-6, "y", "g", "x")}, vectors)["m1"]
    assert forward == reverse == pytest.approx(3.4)


def test_ground_terminal_reads_zero():
    vectors = {"g": np.array([0.0, 3.2]), "d": np.array([3.2, 3.2])}
    assert stress.stress({"m1": device("nmos", 1e-6, "d", "g", "0")}, vectors)["m1"] == pytest.approx(3.2)


def test_missing_node_fails():
    with pytest.raises(BenchError, match="lacks node"):
        stress.stress({"m1": device("nmos", 1e-6, "d", "g", "s")}, {"g": np.zeros(3), "d": np.zeros(3)})


@pytest.mark.parametrize("first, second", [(3.6, 2.0), (2.0, 3.6)])
def test_worst_device_in_either_order(first, second):
    devices = {"a": device("nmos", 1e-6, "0", "ga", "0"), "b": device("pmos", 0.4e-6, "0", "gb", "0")}
    vectors = {"ga": np.array([0.0, first]), "gb": np.array([0.0, second])}
    result, worst = stress.figures(devices, stress.stress(devices, vectors))
    assert result["stress_v"] == pytest.approx(3.6)
    assert worst == ("a" if first > second else "b")
    assert result["stress_short_v"] == pytest.approx(second)
    assert result["short_devices"] == 1 and result["devices"] == 2


@pytest.mark.parametrize("kind, length, short", [
    ("nmos", 0.45e-6, True), ("nmos", 0.5e-6, True), ("nmos", 0.6e-6, False),
    ("pmos", 0.45e-6, True), ("pmos", 0.5e-6, False), ("pmos", 0.6e-6, False)])
def test_rated_lengths(kind, length, short):
    assert stress.is_short(kind, length) is short


def test_no_short_device_gives_zero_short_stress():
    devices = {"a": device("nmos", 1e-6, "0", "g", "0")}
    result, _ = stress.figures(devices, {"a": 2.0})
    assert result["stress_short_v"] == 0 and result["short_devices"] == 0


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def test_raw_reads_back(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(xdut.out)", "v(g)"], [[0, 1.6, 0], [1e-6, 0.05, 3.6]])
    vectors = stress.read_raw(tmp_path / "a.raw")
    assert vectors["xdut.out"] == pytest.approx([1.6, 0.05])
    assert vectors["g"] == pytest.approx([0, 3.6])


def test_cut_raw_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0, 1], [1, 2]], cut=8)
    with pytest.raises(BenchError, match="bytes of data"):
        stress.read_raw(tmp_path / "a.raw")


def test_raw_with_wrong_count_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0, 1], [1, 2]], points=3)
    with pytest.raises(BenchError, match="bytes of data"):
        stress.read_raw(tmp_path / "a.raw")


def test_missing_or_text_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        stress.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0 1\n")
    with pytest.raises(BenchError, match="no binary raw"):
        stress.read_raw(tmp_path / "text.raw")


def test_script_without_signoff_environment_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, cwd=tmp_path,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1 and "is not set" in done.stderr


# ----------------------------------------------------------------------------
# Deck in each range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("range_name, full_scale, over_range, level", [
    ("1p", "1e-08", "2e-08", "0"), ("10p", "1e-07", "2e-07", "1.2"),
])
def test_deck_of_each_range(range_name, full_scale, over_range, level):
    text = stress.deck("header", "netlist", "root", "pdk", 3.3, 1.2, "", range_name)
    assert f"36u {full_scale} 150u {full_scale} 151u {over_range})" in text
    assert f"31u {level})" in text


def test_unknown_range_fails():
    with pytest.raises(KeyError):
        stress.deck("header", "netlist", "root", "pdk", 3.3, 1.2, "", "5p")
