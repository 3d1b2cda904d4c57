# ============================================================================
# test_rules.py  tests of LU.b, wide-line space and vss straps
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
TOPMETAL1    = (126, 0)
TOPMETAL2    = (134, 0)
VIA1         = (19, 0)
VIA2         = (29, 0)
VIA3         = (49, 0)
VIA4         = (66, 0)
TOPVIA1      = (125, 0)
TOPVIA2      = (133, 0)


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
# vss straps
# ----------------------------------------------------------------------------
# Each leaf is a Metal1 square of 4 um with a vss text at its centre. A strap
# is a Metal2 line from a Via1 in the leaf's square up to a Metal2 rail at
# y = 10 to 12 um, which carries the top's own vss text.

LEAF = {METAL1: [(0, 0, 4, 4)]}
RAIL = {METAL2: [(-2, 10, 30, 12)]}


def label(layer, x, y, datatype=25):
    """A vss text on a metal; datatype 2 gets a pin square under it."""
    return ((layer[0], datatype), "vss", x, y)


def strap(x, y=2):
    """Via1 at (x, y) and a Metal2 line from it up into the rail."""
    return {VIA1: [(x - 0.1, y - 0.1, x + 0.1, y + 0.1)], METAL2: [(x - 0.5, y - 0.5, x + 0.5, 10.5)]}


def write_macro(path, shapes, labels, children):
    """A top cell with labels and placed leaves; coordinates in um.

    children: (instance name, cell name, shapes, labels, transformation,
    array count) for each instance; a cell name met twice is drawn once.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("macro")

    def draw(cell, shapes, labels):
        for layer, boxes in shapes.items():
            for box in boxes:
                cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for layer, text, x, y in labels:
            cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
            if layer[1] == 2:
                cell.shapes(layout.layer(*layer)).insert(db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2))

    draw(top, shapes, labels)
    for name, cell_name, leaf_shapes, leaf_labels, trans, count in children:
        cell = layout.cell(cell_name)
        if cell is None:
            cell = layout.create_cell(cell_name)
            draw(cell, leaf_shapes, leaf_labels)
        placed = db.DCellInstArray(cell.cell_index(), trans, db.DVector(10, 0), db.DVector(0, 10), count, 1)
        top.insert(placed, layout.properties_id({61: name}))
    layout.write(str(path))
    return path


def leaf(name, x, labels=None, cell=None, count=1):
    labels = [label(METAL1, 2, 2)] if labels is None else labels
    return (name, cell or f"leaf_{name}", LEAF, labels, db.DTrans(db.DVector(x, 0)), count)


def straps(tmp_path, shapes, labels, children):
    done, figures, violations = run(write_macro(tmp_path / "macro.gds", shapes, labels, children))
    assert "vss_strap_violations" in figures, done.stderr
    assert figures["lu_b_violations"] == 0 and figures["wide_space_violations"] == 0
    return done, figures, [line for line in violations if line.startswith("vss strap")]


TOP_LABEL = [label(METAL2, 29, 11)]


def test_two_strapped_leaves_pass(tmp_path):
    done, figures, found = straps(tmp_path, merge(RAIL, strap(2), strap(12)), TOP_LABEL,
                                  [leaf("a", 0), leaf("b", 10)])
    assert done.returncode == 0 and figures["vss_strap_violations"] == 0 and not found
    assert figures["vss_strap_instances"] == 2


@pytest.mark.parametrize("dropped, kept", [("a", "b"), ("b", "a")])
def test_dropped_strap_fails_naming_its_instance(tmp_path, dropped, kept):
    x = {"a": 2, "b": 12}
    done, figures, found = straps(tmp_path, merge(RAIL, strap(x[kept])), TOP_LABEL, [leaf("a", 0), leaf("b", 10)])
    assert done.returncode == 1 and figures["vss_strap_violations"] == 1 and len(found) == 1
    assert f"instance {dropped} at" in found[0] and f"of cell leaf_{dropped}" in found[0]
    assert f"leaf_{kept}" not in found[0]


def test_two_dropped_straps_in_different_leaves_count_two(tmp_path):
    done, figures, found = straps(tmp_path, merge(RAIL, strap(22)), TOP_LABEL,
                                  [leaf("a", 0), leaf("b", 10), leaf("c", 20)])
    assert done.returncode == 1 and figures["vss_strap_violations"] == 2 and len(found) == 2
    assert sorted(line.split()[4] for line in found) == ["a", "b"]


# A leaf at x = 20 um reaches a Metal1 pad 3 um away, which a Via1 and a
# Metal2 line join to the rail. The bridge is either Metal1 or a P+ tie
# (Metal1, Cont, Activ, Cont, Metal1): only the metal one is a strap.
BRIDGES = {
    "metal": {METAL1: [(23, 1.5, 28, 2.5)]},
    "tie":   {ACTIV: [(23, 1, 28, 3)], PSD: [(22.9, 0.9, 28.1, 3.1)],
              CONT: [(23.4, 1.9, 23.6, 2.1), (27.4, 1.9, 27.6, 2.1)]},
}


@pytest.mark.parametrize("bridge, fails", [("metal", False), ("tie", True)])
def test_path_through_diffusion_is_no_strap(tmp_path, bridge, fails):
    shapes = merge(RAIL, strap(28), {METAL1: [(27, 1, 29, 3)]}, BRIDGES[bridge])
    done, figures, found = straps(tmp_path, shapes, TOP_LABEL, [leaf("c", 20)])
    assert figures["vss_strap_violations"] == int(fails) and done.returncode == int(fails)
    assert len(found) == int(fails) and all("instance c at" in line for line in found)


# A staircase from the leaf's Metal1 to a TopMetal2 square with the top's
# label: each metal overlaps only the via below and the via above it, so a
# via layer with the wrong number or in the wrong place breaks the path.
STAIR = [(METAL1, VIA1), (METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4), (METAL5, TOPVIA1),
         (TOPMETAL1, TOPVIA2), (TOPMETAL2, None)]


def stair(dropped=None):
    shapes = {}
    for step, (metal, via) in enumerate(STAIR):
        x = 3 + 2 * step
        if step > 0:
            shapes[metal] = [(x - 2.5, 1, x + 0.5, 3)]
        if via is not None and via != dropped:
            shapes[via] = [(x - 0.1, 1.9, x + 0.1, 2.1)]
    return shapes


@pytest.mark.parametrize("dropped", [None, VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2],
                         ids=["none", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"])
def test_strap_through_every_via_to_topmetal2(tmp_path, dropped):
    done, figures, found = straps(tmp_path, stair(dropped), [label(TOPMETAL2, 14, 2)], [leaf("a", 0)])
    fails = dropped is not None
    assert figures["vss_strap_violations"] == int(fails) and done.returncode == int(fails)


@pytest.mark.parametrize("child_type, top_type", [(25, 25), (2, 25), (25, 2), (2, 2)])
def test_labels_on_text_and_pin_datatypes_are_found(tmp_path, child_type, top_type):
    children = [leaf("a", 0, [label(METAL1, 2, 2, child_type)]), leaf("b", 10, [label(METAL1, 2, 2, child_type)])]
    labels = [label(METAL2, 29, 11, top_type)]
    done, figures, found = straps(tmp_path, merge(RAIL, strap(2), strap(12)), labels, children)
    assert done.returncode == 0 and figures["vss_strap_instances"] == 2 and figures["vss_strap_violations"] == 0
    done, figures, found = straps(tmp_path, merge(RAIL, strap(2)), labels, children)
    assert done.returncode == 1 and figures["vss_strap_violations"] == 1 and "instance b at" in found[0]


@pytest.mark.parametrize("target, fails", [((16.5, 0.5), False), ((16.5, 3.5), True)])
def test_label_is_placed_with_its_instance(tmp_path, target, fails):
    # R90 about the origin, then 20 um right: the vss square (0, 0, 1, 4)
    # lands on x 16 to 20, y 0 to 1; the other square on y 3 to 4
    shapes = {METAL1: [(0, 0, 1, 4), (3, 0, 4, 4)]}
    child = ("r", "leaf_r", shapes, [label(METAL1, 0.5, 3.5)], db.DTrans(db.DTrans.R90, db.DVector(20, 0)), 1)
    done, figures, found = straps(tmp_path, merge(RAIL, strap(*target)), TOP_LABEL, [child])
    assert figures["vss_strap_violations"] == int(fails) and done.returncode == int(fails)
    assert figures["vss_strap_instances"] == 1


def test_each_member_of_an_array_is_checked(tmp_path):
    done, figures, found = straps(tmp_path, merge(RAIL, strap(2)), TOP_LABEL, [leaf("row", 0, count=2)])
    assert done.returncode == 1 and figures["vss_strap_instances"] == 2 and figures["vss_strap_violations"] == 1
    assert "instance row[1] at (10.000, 0.000) um" in found[0]


def test_two_instances_of_one_cell_are_told_apart(tmp_path):
    children = [leaf("left", 0, cell="leaf"), leaf("right", 10, cell="leaf")]
    done, figures, found = straps(tmp_path, merge(RAIL, strap(2)), TOP_LABEL, children)
    assert done.returncode == 1 and figures["vss_strap_violations"] == 1
    assert "instance right at (10.000, 0.000) um of cell leaf" in found[0]


def test_top_vss_labels_on_two_nets_fail(tmp_path):
    # the rail is cut in two; each leaf reaches one half, which has a label
    rails = {METAL2: [(-2, 10, 7, 12), (9, 10, 30, 12)]}
    labels = [label(METAL2, 0, 11), label(METAL2, 29, 11)]
    done, figures, found = straps(tmp_path, merge(rails, strap(2), strap(12)), labels,
                                  [leaf("a", 0), leaf("b", 10)])
    assert done.returncode == 1 and figures["vss_strap_violations"] == 1
    assert "the vss labels of cell macro" in found[0] and "2 nets" in found[0]


def test_top_without_its_own_vss_label_cannot_be_checked(tmp_path):
    path = write_macro(tmp_path / "macro.gds", merge(RAIL, strap(2), strap(12)), [],
                       [leaf("a", 0), leaf("b", 10)])
    done, figures, violations = run(path)
    assert done.returncode == 2 and "no vss label of its own" in done.stderr
    assert "vss_strap_violations" not in figures


def test_leaf_label_off_its_metal_cannot_be_checked(tmp_path):
    path = write_macro(tmp_path / "macro.gds", merge(RAIL, strap(2)), TOP_LABEL,
                       [leaf("a", 0, [label(METAL1, 6, 2)])])
    done, figures, violations = run(path)
    assert done.returncode == 2 and "lies on no Metal1" in done.stderr
    assert "vss_strap_violations" not in figures


def test_top_label_off_its_metal_cannot_be_checked(tmp_path):
    path = write_macro(tmp_path / "macro.gds", merge(RAIL, strap(2)), [label(METAL3, 29, 11)], [leaf("a", 0)])
    done, figures, violations = run(path)
    assert done.returncode == 2 and "lies on no Metal3" in done.stderr


def test_label_on_another_net_than_the_strap_fails(tmp_path):
    # the leaf's vss text sits on Metal2 of its own, which the strap misses
    labels = [label(METAL2, 2, 6)]
    child = ("a", "leaf_a", merge(LEAF, {METAL2: [(0, 5, 4, 7)]}), labels, db.DTrans(), 1)
    shapes = merge(RAIL, {VIA1: [(5.9, 1.9, 6.1, 2.1)], METAL1: [(3, 1, 7, 3)], METAL2: [(5.5, 1.5, 6.5, 10.5)]})
    done, figures, found = straps(tmp_path, shapes, TOP_LABEL, [child])
    assert done.returncode == 1 and figures["vss_strap_violations"] == 1
    assert "Metal2 (2.000, 6.000) um" in found[0]


@pytest.mark.parametrize("labelled_child", [False, True], ids=["no subcell", "subcell without vss"])
def test_cell_without_leaf_instances_passes_with_a_note(tmp_path, labelled_child):
    child = ({METAL1: [(0, 0, 1, 1)]}, 5) if labelled_child else None
    done, figures, violations = run(write_gds(tmp_path / "case.gds", TIE, child=child))
    assert done.returncode == 0 and figures["vss_strap_violations"] == 0 and figures["vss_strap_instances"] == 0
    assert "no leaf instance to check" in done.stdout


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
