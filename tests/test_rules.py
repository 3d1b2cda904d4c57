# ============================================================================
# test_rules.py  tests of the LU.b and wide-line space script
# ============================================================================
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"


# ----------------------------------------------------------------------------
# Layouts and runs
# ----------------------------------------------------------------------------
# Every layout is drawn here with klayout.db into a temporary folder.

# SG13G2 layer and datatype, typed again from the kit's layer table
ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
NSD          = (7, 0)
NSD_BLOCK    = (7, 21)
PSD          = (14, 0)
NWELL        = (31, 0)
PWELL        = (46, 0)
PWELL_BLOCK  = (46, 21)
METAL1       = (8, 0)
METAL2       = (10, 0)
METAL3       = (30, 0)
METAL4       = (50, 0)
METAL5       = (67, 0)
TOPMETAL2    = (134, 0)


def write_gds(path, shapes, cell="case", child=None):
    """Boxes in um by layer; child is (shapes, x offset in um) of a subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child is not None:
        child_shapes, offset = child
        inner = layout.create_cell("inner")
        for layer, boxes in child_shapes.items():
            for box in boxes:
                inner.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(offset, 0))))
    layout.write(str(path))
    return path


def run(path, *cell):
    """Run the script; return its process, figures and violation lines."""
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *cell], capture_output=True, text=True)
    figures, violations = {}, []
    for line in done.stdout.splitlines():
        if " violation: " in line:
            violations.append(line)
        elif " = " in line:
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return done, figures, violations


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# The tie is P+ Activ from 0 to 2 um with a contact; N+ Activ is Activ
# without pSD. Distances are from the tie edge to the far end of the N+.

TIE = {ACTIV: [(0, 0, 2, 2)], PSD: [(-0.1, -0.1, 2.1, 2.1)], CONT: [(0.92, 0.92, 1.08, 1.08)]}


def n_plus(x0, y0, x1, y1):
    return {ACTIV: [(x0, y0, x1, y1)]}


def lu_b(tmp_path, shapes, *cell):
    done, figures, violations = run(write_gds(tmp_path / "case.gds", shapes), *cell)
    assert "lu_b_violations" in figures, done.stderr
    return done, figures, [line for line in violations if line.startswith("LU.b")]


def test_n_plus_19_um_from_a_tie_passes(tmp_path):
    done, figures, found = lu_b(tmp_path, merge(TIE, n_plus(20, 0.5, 21, 1.5)))
    assert done.returncode == 0 and figures["lu_b_violations"] == 0 and not found
    assert figures["lu_b_n_plus_areas"] == 1 and figures["lu_b_ties"] == 1


def test_n_plus_21_um_from_a_tie_fails(tmp_path):
    done, figures, found = lu_b(tmp_path, merge(TIE, n_plus(22, 0.5, 23, 1.5)))
    assert done.returncode == 1 and figures["lu_b_violations"] == 1
    assert "(22.500, 1.000) um" in found[0]


@pytest.mark.parametrize("side, fails", [(14, False), (15, True)])
def test_diagonal_reach_is_a_circle(tmp_path, side, fails):
    # far corner 19.80 um or 21.21 um from the tie corner along the diagonal
    done, figures, found = lu_b(tmp_path, merge(TIE, n_plus(2 + side - 1, 2 + side - 1, 2 + side, 2 + side)))
    assert figures["lu_b_violations"] == int(fails) and done.returncode == int(fails)


def test_only_the_part_beyond_reach_is_reported(tmp_path):
    done, figures, found = lu_b(tmp_path, merge(TIE, n_plus(12, 0.5, 32, 1.5)))
    assert figures["lu_b_violations"] == 1 and len(found) == 1
    assert "(27.000, 1.000) um, 10.000 x 1.000 um" in found[0]


def test_two_far_areas_are_both_reported(tmp_path):
    done, figures, found = lu_b(tmp_path, merge(TIE, n_plus(30, 0, 31, 1), n_plus(-31, 0, -30, 1)))
    assert done.returncode == 1 and figures["lu_b_violations"] == 2 and len(found) == 2
    assert any("(30.500, 0.500)" in line for line in found)
    assert any("(-30.500, 0.500)" in line for line in found)


def test_n_plus_inside_an_n_well_needs_no_tie(tmp_path):
    shapes = merge(TIE, n_plus(60, 0, 61, 1), {NWELL: [(58, -2, 63, 3)]})
    done, figures, found = lu_b(tmp_path, shapes)
    assert done.returncode == 0 and figures["lu_b_violations"] == 0
    assert figures["lu_b_n_plus_areas"] == 0 and "no place to check" in done.stdout


def test_n_plus_under_pwell_block_needs_no_tie(tmp_path):
    shapes = merge(TIE, n_plus(60, 0, 61, 1), {PWELL_BLOCK: [(58, -2, 63, 3)]})
    done, figures, found = lu_b(tmp_path, shapes)
    assert done.returncode == 0 and figures["lu_b_n_plus_areas"] == 0


def test_drawn_pwell_inside_an_n_well_needs_a_tie(tmp_path):
    shapes = merge(TIE, n_plus(60, 0, 61, 1), {NWELL: [(58, -2, 63, 3)], PWELL: [(59, -1, 62, 2)]})
    done, figures, found = lu_b(tmp_path, shapes)
    assert done.returncode == 1 and figures["lu_b_violations"] == 1


def test_tie_without_contact_is_no_tie(tmp_path):
    tie = {ACTIV: TIE[ACTIV], PSD: TIE[PSD]}
    done, figures, found = lu_b(tmp_path, merge(tie, n_plus(20, 0.5, 21, 1.5)))
    assert done.returncode == 1 and figures["lu_b_violations"] == 1 and figures["lu_b_ties"] == 0


def test_tie_inside_an_n_well_is_no_tie(tmp_path):
    shapes = merge(TIE, n_plus(20, 0.5, 21, 1.5), {NWELL: [(-1, -1, 3, 3)]})
    done, figures, found = lu_b(tmp_path, shapes)
    assert done.returncode == 1 and figures["lu_b_violations"] == 1 and figures["lu_b_ties"] == 0


def test_p_plus_under_a_gate_is_no_tie(tmp_path):
    # P+ Activ runs to 30 um, but all of it past 1 um lies under GatPoly
    tie = {ACTIV: [(0, 0, 30, 2)], PSD: [(-0.1, -0.1, 30.1, 2.1)], CONT: [(0.42, 0.92, 0.58, 1.08)],
           GATPOLY: [(1, -0.5, 30, 2.5)]}
    done, figures, found = lu_b(tmp_path, merge(tie, n_plus(40, 0.5, 41, 1.5)))
    assert done.returncode == 1 and figures["lu_b_violations"] == 1


def test_guard_ring_keeps_its_hole(tmp_path):
    # ring of 60 um with a 2 um wall; the centre lies 28 um from the wall
    wall = [(0, 0, 60, 2), (0, 58, 60, 60), (0, 2, 2, 58), (58, 2, 60, 58)]
    ring = {ACTIV: wall, PSD: wall, CONT: [(0.92, 0.92, 1.08, 1.08)]}
    done, figures, found = lu_b(tmp_path, merge(ring, n_plus(29.5, 29.5, 30.5, 30.5)))
    assert done.returncode == 1 and figures["lu_b_violations"] == 1
    assert "(30.000, 30.000) um" in found[0]


@pytest.mark.parametrize("offset, fails", [(18, False), (20, True)])
def test_shapes_in_a_subcell_are_placed(tmp_path, offset, fails):
    path = write_gds(tmp_path / "case.gds", TIE, child=(n_plus(2, 0.5, 3, 1.5), offset))
    done, figures, found = run(path)
    assert figures["lu_b_violations"] == int(fails) and done.returncode == int(fails)


def test_activ_under_nsd_block_is_no_n_plus(tmp_path):
    shapes = merge(TIE, n_plus(22, 0.5, 23, 1.5), {NSD_BLOCK: [(21.5, 0, 23.5, 2)]})
    done, figures, found = lu_b(tmp_path, shapes)
    assert done.returncode == 0 and figures["lu_b_n_plus_areas"] == 0


def test_drawn_nsd_over_psd_is_n_plus(tmp_path):
    shapes = merge(TIE, n_plus(22, 0.5, 23, 1.5), {PSD: [(21.5, 0, 23.5, 2)], NSD: [(21.5, 0, 23.5, 2)]})
    done, figures, found = lu_b(tmp_path, shapes)
    assert done.returncode == 1 and figures["lu_b_violations"] == 1


def test_no_n_plus_passes_with_a_note(tmp_path):
    done, figures, found = lu_b(tmp_path, {METAL1: [(0, 0, 1, 1)]})
    assert done.returncode == 0 and figures["lu_b_violations"] == 0 and figures["lu_b_n_plus_areas"] == 0
    assert "no place to check" in done.stdout


# ----------------------------------------------------------------------------
# Space beside a wide line
# ----------------------------------------------------------------------------
# A wide line of width just over the limit runs beside a narrow line. The run
# is the length of the narrow line; the wide line overhangs it by 1 um.

#    rule      layer       width  run   space  narrow line (all um)
RULES = [
    ("M1.e",   METAL1,     0.30,  1.0,  0.22,  0.16),
    ("M1.f",   METAL1,    10.00, 10.0,  0.60,  0.16),
    ("M2.e",   METAL2,     0.39,  1.0,  0.24,  0.20),
    ("M2.f",   METAL2,    10.00, 10.0,  0.60,  0.20),
    ("M3.e",   METAL3,     0.39,  1.0,  0.24,  0.20),
    ("M4.e",   METAL4,     0.39,  1.0,  0.24,  0.20),
    ("M5.e",   METAL5,     0.39,  1.0,  0.24,  0.20),
    ("M5.f",   METAL5,    10.00, 10.0,  0.60,  0.20),
    ("TM2.bR", TOPMETAL2,  5.00, 50.0,  5.00,  2.00),
]
IDS = [rule[0] for rule in RULES]


def pair(layer, wide, narrow, space, run, side="right"):
    """A line of width wide and one of width narrow, run long, space apart."""
    lines = [(0, -1, wide, run + 1)]
    if side == "left":
        lines.append((-space - narrow, 0, -space, run))
    else:
        lines.append((wide + space, 0, wide + space + narrow, run))
    if side == "above":
        lines = [(y0, x0, y1, x1) for x0, y0, x1, y1 in lines]
    return {layer: lines}


def spacing(tmp_path, shapes):
    done, figures, violations = run(write_gds(tmp_path / "case.gds", shapes))
    assert "wide_space_violations" in figures, done.stderr
    return done, figures, violations


@pytest.mark.parametrize("side", ["right", "left", "above"])
@pytest.mark.parametrize("rule", RULES, ids=IDS)
def test_space_at_the_limit_passes(tmp_path, rule, side):
    name, layer, width, run_limit, space, narrow = rule
    done, figures, violations = spacing(tmp_path, pair(layer, width + 0.01, narrow, space, run_limit + 1, side))
    assert done.returncode == 0 and figures["wide_space_violations"] == 0 and not violations


@pytest.mark.parametrize("side", ["right", "left", "above"])
@pytest.mark.parametrize("rule", RULES, ids=IDS)
def test_space_under_the_limit_fails(tmp_path, rule, side):
    name, layer, width, run_limit, space, narrow = rule
    done, figures, violations = spacing(tmp_path, pair(layer, width + 0.01, narrow, space - 0.01, run_limit + 1, side))
    assert done.returncode == 1 and figures["wide_space_violations"] == 1
    assert violations[0].startswith(f"{name} violation:")
    assert f"space {space - 0.01:.3f} um" in violations[0]


@pytest.mark.parametrize("rule", RULES, ids=IDS)
def test_line_at_the_width_limit_is_narrow(tmp_path, rule):
    name, layer, width, run_limit, space, narrow = rule
    done, figures, violations = spacing(tmp_path, pair(layer, width, narrow, space - 0.01, run_limit + 1))
    assert done.returncode == 0 and figures["wide_space_violations"] == 0


@pytest.mark.parametrize("rule", RULES, ids=IDS)
def test_run_at_the_run_limit_passes(tmp_path, rule):
    name, layer, width, run_limit, space, narrow = rule
    done, figures, violations = spacing(tmp_path, pair(layer, width + 0.01, narrow, space - 0.01, run_limit))
    assert done.returncode == 0 and figures["wide_space_violations"] == 0


@pytest.mark.parametrize("rule", RULES, ids=IDS)
def test_run_just_over_the_run_limit_fails(tmp_path, rule):
    name, layer, width, run_limit, space, narrow = rule
    done, figures, violations = spacing(tmp_path, pair(layer, width + 0.01, narrow, space - 0.01, run_limit + 0.01))
    assert done.returncode == 1 and figures["wide_space_violations"] == 1


def test_narrow_pair_beside_a_distant_wide_line_passes(tmp_path):
    lines = {METAL2: [(0, 0, 0.39, 5), (0.62, 0, 0.82, 5), (20, 0, 25, 5)]}
    done, figures, violations = spacing(tmp_path, lines)
    assert done.returncode == 0 and figures["wide_space_violations"] == 0


def test_narrow_wire_out_of_a_wide_line_is_narrow(tmp_path):
    # a 0.2 um wire leaves a 2 um wide line flush with its right edge; a
    # second wire 0.23 um away passes beside the wire, fails beside the line
    lines = {METAL2: [(0, 0, 2, 2), (1.8, 2, 2, 6), (2.23, 2.5, 2.43, 5.5)]}
    done, figures, violations = spacing(tmp_path, lines)
    assert done.returncode == 0 and figures["wide_space_violations"] == 0
    lines[METAL2][2] = (2.23, 0.5, 2.43, 5.5)
    done, figures, violations = spacing(tmp_path, lines)
    assert done.returncode == 1 and figures["wide_space_violations"] == 1
    assert "(2.115, 1.250) um, space 0.230 um" in violations[0]


def test_metal2_space_between_the_two_limits_fails_the_wider_rule(tmp_path):
    # 0.3 um beside a 12 um wide line: over 0.24 (M2.e), under 0.6 (M2.f)
    done, figures, violations = spacing(tmp_path, pair(METAL2, 12, 0.2, 0.3, 20))
    assert done.returncode == 1 and figures["wide_space_violations"] == 1
    assert violations[0].startswith("M2.f violation:") and "space 0.300 um" in violations[0]


def test_narrow_lines_on_both_sides_are_both_reported(tmp_path):
    lines = {METAL2: [(0, -1, 0.4, 3), (0.63, 0, 0.83, 2), (-0.43, 0, -0.23, 2)]}
    done, figures, violations = spacing(tmp_path, lines)
    assert done.returncode == 1 and figures["wide_space_violations"] == 2 and len(violations) == 2
    assert any("(0.515, 1.000) um" in line for line in violations)
    assert any("(-0.115, 1.000) um" in line for line in violations)


def test_unequal_spaces_report_each_space(tmp_path):
    for order in ((0.23, 0.22), (0.22, 0.23)):
        right, left = order
        lines = {METAL2: [(0, -1, 0.4, 3), (0.4 + right, 0, 0.6 + right, 2), (-left - 0.2, 0, -left, 2)]}
        done, figures, violations = spacing(tmp_path, lines)
        assert figures["wide_space_violations"] == 2
        assert sorted(line.split("space ")[1][:5] for line in violations) == ["0.220", "0.230"]


def test_violations_on_two_layers_are_both_reported(tmp_path):
    shapes = merge(pair(METAL1, 0.31, 0.16, 0.21, 2), pair(TOPMETAL2, 5.01, 2, 4.99, 51))
    done, figures, violations = spacing(tmp_path, shapes)
    assert done.returncode == 1 and figures["wide_space_violations"] == 2
    assert sorted(line.split()[0] for line in violations) == ["M1.e", "TM2.bR"]


def test_notch_of_one_wide_line_counts_once(tmp_path):
    notch = {METAL2: [(0, 0, 1, 5), (1.23, 0, 2.23, 5), (0, 5, 2.23, 6)]}
    done, figures, violations = spacing(tmp_path, notch)
    assert done.returncode == 1 and figures["wide_space_violations"] == 1
    assert "space 0.230 um" in violations[0]


# ----------------------------------------------------------------------------
# Inputs that cannot be measured
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    done, figures, violations = run(tmp_path / "absent.gds")
    assert done.returncode == 2 and "missing" in done.stderr and not figures


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n" * 20)
    done, figures, violations = run(path)
    assert done.returncode == 2 and "cannot be read" in done.stderr and not figures


def test_truncated_gds_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", merge(TIE, n_plus(30, 0, 31, 1)))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    done, figures, violations = run(path)
    assert done.returncode == 2 and "cannot be read" in done.stderr and not figures


def test_unknown_cell_fails(tmp_path):
    done, figures, violations = run(write_gds(tmp_path / "case.gds", TIE), "nocell")
    assert done.returncode == 2 and "no cell nocell" in done.stderr and not figures


def test_two_top_cells_need_a_name(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    for name, x in (("first", 0), ("second", 100)):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(x, 0, x + 1, 1))
    layout.write(str(path))
    done, figures, violations = run(path)
    assert done.returncode == 2 and "2 top cells" in done.stderr and not figures
    done, figures, violations = run(path, "second")
    assert done.returncode == 1 and figures["lu_b_violations"] == 1


def test_empty_cell_fails(tmp_path):
    done, figures, violations = run(write_gds(tmp_path / "case.gds", {(63, 0): [(0, 0, 1, 1)]}))
    assert done.returncode == 2 and "no shape" in done.stderr and not figures
