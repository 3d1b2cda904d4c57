# ============================================================================
# test_lef_cover.py  tests of the LEF cover script
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lef_cover.py"
CASES  = ROOT / "tests" / "cases"
LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(path, macro):
    """Run the script; return its process, figures and open-layer lines."""
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), macro], capture_output=True, text=True)
    figures, open_lines = {}, []
    for line in done.stdout.splitlines():
        if " open: " in line:
            open_lines.append(line)
        elif " = " in line:
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return done, figures, open_lines


def case(name, macro):
    return run(CASES / f"lef_cover_{name}.lef", macro)


def opened(figures):
    """Layers whose open area counts."""
    return [layer for layer in LAYERS if figures[f"open_{layer}_um2"] > 0.001]


# ----------------------------------------------------------------------------
# Cover
# ----------------------------------------------------------------------------

def test_macro_covered_on_every_layer_passes():
    done, figures, open_lines = case("covered", "cover")
    assert done.returncode == 0 and figures["lef_open_layers"] == 0 and not open_lines
    assert all(figures[f"open_{layer}_um2"] == 0 for layer in LAYERS)
    assert done.stdout.rstrip().splitlines()[-1] == "lef_open_layers = 0"


def test_missing_topmetal2_fails_naming_it():
    done, figures, open_lines = case("no_topmetal2", "cover")
    assert done.returncode == 1 and figures["lef_open_layers"] == 1 and opened(figures) == ["TopMetal2"]
    assert figures["open_TopMetal2_um2"] == pytest.approx(200, abs=1e-3)
    assert len(open_lines) == 1 and open_lines[0].startswith("TopMetal2 open: 200.000 um2")


def test_hole_between_two_rectangles_is_measured():
    # Metal3 is covered up to y = 8 and, overlapping, from y = 7 up to x = 9
    done, figures, open_lines = case("metal3_hole", "hole")
    assert done.returncode == 1 and opened(figures) == ["Metal3"]
    assert figures["open_Metal3_um2"] == pytest.approx(2, abs=1e-3)
    assert "within (9.000, 8.000) to (10.000, 10.000) um" in open_lines[0]


def test_origin_shifts_the_box():
    # ORIGIN 2 3 and SIZE 10 BY 12 put the box at (-2, -3) to (8, 9); Metal2
    # stops at x = 7. A box left at 0, or shifted the wrong way, or of SIZE
    # read as 12 BY 10, would open other layers and give Metal2 57, 90 or 30.
    done, figures, open_lines = case("origin", "shifted")
    assert done.returncode == 1 and opened(figures) == ["Metal2"]
    assert figures["open_Metal2_um2"] == pytest.approx(12, abs=1e-3)
    assert "box (-2.000, -3.000) to (8.000, 9.000) um" in done.stdout


def test_edge_pin_in_a_gap_of_its_clearance_passes():
    done, figures, open_lines = case("edge_pin_gap", "cover")
    assert done.returncode == 0 and figures["lef_open_layers"] == 0 and not open_lines


def test_edge_pin_gap_beyond_its_clearance_is_measured():
    # (1.6 - 0.81) by (2.21 - 0.79) um beyond the pin and its 0.21 um
    done, figures, open_lines = case("wide_pin_gap", "cover")
    assert done.returncode == 1 and opened(figures) == ["Metal2"]
    assert figures["open_Metal2_um2"] == pytest.approx(1.1218, abs=1e-3)


def test_gap_round_a_pin_inside_the_macro_fails():
    # a pin away from the edge excuses nothing: 1.02 by 1.42 um open
    done, figures, open_lines = case("inner_pin_gap", "cover")
    assert done.returncode == 1 and opened(figures) == ["Metal3"]
    assert figures["open_Metal3_um2"] == pytest.approx(1.4484, abs=1e-3)


def test_polygon_obstruction_is_read():
    # the polygon leaves a notch of 2 x 3 um at the top right of Metal1
    done, figures, open_lines = case("polygon", "notched")
    assert done.returncode == 1 and opened(figures) == ["Metal1"]
    assert figures["open_Metal1_um2"] == pytest.approx(6, abs=1e-3)


@pytest.mark.parametrize("macro, fails", [("second", True), ("first", False)])
def test_only_the_named_macro_of_two_is_checked(macro, fails):
    # first is covered on every layer; second, after it, lacks TopMetal2
    done, figures, open_lines = case("two_macros", macro)
    assert done.returncode == int(fails) and figures["lef_open_layers"] == int(fails)
    assert opened(figures) == (["TopMetal2"] if fails else [])
    assert f"macro {macro}," in done.stdout


# ----------------------------------------------------------------------------
# LEF that cannot be read
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, macro, message", [
    ("garbled_rect",   "garbled",  "line 18: RECT on Metal4"),
    ("garbled_number", "garbled",  "line 18: RECT on Metal4 holds '1O.000'"),
    ("no_size",        "sizeless", "has no SIZE"),
    ("layer_option",   "spaced",   "line 13: cannot read the layer statement"),
    ("path",           "pathed",   "cannot read 'PATH'"),
    ("covered",        "absent",   "holds no macro absent"),
])
def test_unreadable_lef_fails(name, macro, message):
    done, figures, open_lines = case(name, macro)
    assert done.returncode == 2 and message in done.stderr and not figures


def test_missing_file_fails(tmp_path):
    done, figures, open_lines = run(tmp_path / "absent.lef", "cover")
    assert done.returncode == 2 and "missing" in done.stderr and not figures


def test_file_ending_inside_the_macro_fails(tmp_path):
    text = (CASES / "lef_cover_covered.lef").read_text()
    path = tmp_path / "cut.lef"
    path.write_text(text[: text.index("END cover")])
    done, figures, open_lines = run(path, "cover")
    assert done.returncode == 2 and "ends inside" in done.stderr and not figures


def test_macro_given_twice_fails(tmp_path):
    text = (CASES / "lef_cover_covered.lef").read_text()
    body = text[text.index("MACRO cover"): text.index("END LIBRARY")]
    path = tmp_path / "twice.lef"
    path.write_text(text.replace("END LIBRARY", body + "END LIBRARY"))
    done, figures, open_lines = run(path, "cover")
    assert done.returncode == 2 and "a second macro cover" in done.stderr and not figures
