# ============================================================================
# rules.py  LU.b, wide-line space and vss straps on a GDS
# ============================================================================
# Usage: rules.py GDS [CELL]. CELL defaults to the single top cell.
# Prints each violation, then lu_b_violations, wide_space_violations and
# vss_strap_violations. Exit 0 when all counts are zero, 1 on any violation,
# 2 when the input cannot be measured.

import argparse
import math
import sys
import time
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    """An input that cannot be measured."""


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
# GDS layer and datatype from the layer table (chapter 2) of the kit's
# SG13G2 Layout Rules, the same as in the kit's KLayout layer properties.
# Drawing datatypes only; filler shapes (datatype 22) are left out because
# the core carries no fill.
ACTIV        = (1, 0)      # active area
GATPOLY      = (5, 0)      # gate poly, splits a transistor from a tie
CONT         = (6, 0)      # contact, a tie needs one
NSD          = (7, 0)      # N+ implant, drawn
NSD_BLOCK    = (7, 21)     # no source/drain implant
PSD          = (14, 0)     # P+ implant
NWELL        = (31, 0)     # n-well
PWELL        = (46, 0)     # p-well, drawn
PWELL_BLOCK  = (46, 21)    # no well implant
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

LAYER_NAMES = {
    ACTIV: "Activ", GATPOLY: "GatPoly", CONT: "Cont", NSD: "nSD", NSD_BLOCK: "nSD:block",
    PSD: "pSD", NWELL: "NWell", PWELL: "PWell", PWELL_BLOCK: "PWell:block",
    METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
    METAL5: "Metal5", TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2",
    VIA1: "Via1", VIA2: "Via2", VIA3: "Via3", VIA4: "Via4", TOPVIA1: "TopVia1", TOPVIA2: "TopVia2",
}

# Magic writes a label as a text on datatype 25 of its metal and a port's
# pin shape on datatype 2; a text on either datatype is read as a label.
LABEL_DATATYPES = (25, 2)
INSTANCE_NAME   = 61       # GDS property that holds Magic's instance name

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# Figures from the specification, which match the kit's rules document
# (sections 5.16, 5.17, 5.25 and 7.2). The document gives Metal1 the same
# run limit of 1 um and the same 0.6 um rule above 10 um as Metal2 to
# Metal5, so both apply here. TM2.bR is not checked inside IND regions by the
# kit; this script checks it everywhere.
LU_B_REACH   = 20.0        # um, N+ Activ to a substrate tie
CIRCLE_SIDES = 64          # polygon that stands for the circle of reach

#    name      layer        wider than  run above  least space (all um)
WIDE_RULES = [
    ("M1.e",   METAL1,      0.30,       1.0,       0.22),
    ("M1.f",   METAL1,     10.00,      10.0,       0.60),
    ("M2.e",   METAL2,      0.39,       1.0,       0.24),
    ("M2.f",   METAL2,     10.00,      10.0,       0.60),
    ("M3.e",   METAL3,      0.39,       1.0,       0.24),
    ("M3.f",   METAL3,     10.00,      10.0,       0.60),
    ("M4.e",   METAL4,      0.39,       1.0,       0.24),
    ("M4.f",   METAL4,     10.00,      10.0,       0.60),
    ("M5.e",   METAL5,      0.39,       1.0,       0.24),
    ("M5.f",   METAL5,     10.00,      10.0,       0.60),
    ("TM2.bR", TOPMETAL2,   5.00,      50.0,       5.00),
]

VSS_LABEL = "vss"

# metal stack of the vss straps; Cont, Activ and the wells stay out
#    metal       via to the next metal
METAL_STACK = [
    (METAL1,     VIA1),
    (METAL2,     VIA2),
    (METAL3,     VIA3),
    (METAL4,     VIA4),
    (METAL5,     TOPVIA1),
    (TOPMETAL1,  TOPVIA2),
    (TOPMETAL2,  None),
]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

class Design:
    """The flattened shapes of one cell of a GDS, layer by layer."""

    def __init__(self, gds, cell_name=None):
        path = Path(gds)
        if not path.is_file():
            raise RuleError(f"{path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path} cannot be read as GDS: {error}") from None
        self.cell = self._top_cell(path, cell_name)
        self.dbu = self.layout.dbu
        self.empty = []
        self.cache = {}

    def _top_cell(self, path, cell_name):
        if cell_name is not None:
            cell = self.layout.cell(cell_name)
            if cell is None:
                raise RuleError(f"{path} has no cell {cell_name}")
            return cell
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name the cell to check")
        return tops[0]

    def region(self, layer):
        """Merged shapes of one layer under the cell, flattened."""
        if layer in self.cache:
            return self.cache[layer]
        index = self.layout.find_layer(*layer)
        shapes = db.Region()
        if index is not None:
            try:
                shapes = db.Region(self.cell.begin_shapes_rec(index))
            except RuntimeError as error:
                raise RuleError(f"layer {LAYER_NAMES[layer]} {layer[0]}/{layer[1]} cannot be read: {error}") from None
            shapes.merge()
        if shapes.is_empty():
            self.empty.append(LAYER_NAMES[layer])
        self.cache[layer] = shapes
        return shapes

    def holds(self, layer, polygon):
        """Whether a shape of the layer overlaps the polygon."""
        # Stops at the first hit, where a flat overlap test would go through
        # every contact of the cell (over a million in an IO pad ring).
        index = self.layout.find_layer(*layer)
        if index is None:
            return False
        area  = db.Region(polygon)
        shape = db.RecursiveShapeIterator(self.layout, self.cell, index, area, True)
        while not shape.at_end():
            outline = shape.shape().polygon
            if outline is not None and not (db.Region(outline.transformed(shape.trans())) & area).is_empty():
                return True
            shape.next()
        return False

    def units(self, microns, what):
        """A length in database units; it must sit on the grid."""
        steps = microns / self.dbu
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"{what} of {microns:g} um is off the {self.dbu:g} um database grid")
        return int(round(steps))

    def um(self, value):
        return value * self.dbu


def place(design, box):
    """Centre of a box in um, as text."""
    centre = box.center()
    return f"({design.um(centre.x):.3f}, {design.um(centre.y):.3f}) um"


def spot(design, point):
    """A point in um, as text."""
    return place(design, db.Box(point, point))


# ----------------------------------------------------------------------------
# LU.b: N+ Activ in a p-well within reach of a substrate tie
# ----------------------------------------------------------------------------
# Derived layers as in section 4.2 of the rules document:
#   PWell           NOT (NWell OR PWell:block) OR PWell:drawing
#   N+ Activ        Activ AND (NOT (pSD OR nSD:block) OR nSD:drawing)
#   substrate tie   (Activ AND pSD) inside PWell
# A tie here also leaves out the parts under GatPoly, so that a gate is no
# tie, and must hold a contact, since an unconnected P+ area ties nothing.
# Every part of N+ Activ must lie within the reach, not just some part.

def in_pwell(design, shapes):
    """The parts of shapes that lie in a p-well."""
    outside = shapes - (design.region(NWELL) + design.region(PWELL_BLOCK))
    return (outside + (shapes & design.region(PWELL))).merged()


def circle(radius):
    """Polygon inside the circle of the radius, with vertices on it."""
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(design):
    """N+ Activ in a p-well beyond the reach of every substrate tie."""
    activ   = design.region(ACTIV)
    n_plus  = (activ - (design.region(PSD) + design.region(NSD_BLOCK))) + (activ & design.region(NSD))
    n_plus  = in_pwell(design, n_plus)
    ties    = in_pwell(design, activ & design.region(PSD)) - design.region(GATPOLY)
    ties    = db.Region([tie for tie in ties.each() if design.holds(CONT, tie)])
    areas   = n_plus.count()
    if areas == 0:
        return areas, ties.count(), []
    # A sizing would give square corners, which reach 41% too far. The sum
    # with the circle is taken over trapezoids, unmerged, for speed.
    pieces  = ties.decompose_trapezoids_to_region()
    pieces.merged_semantics = False
    reach   = pieces.minkowski_sum(circle(design.units(LU_B_REACH, "LU.b reach")))
    beyond  = (n_plus - reach.merged()).merged()
    return areas, ties.count(), [area.bbox() for area in beyond.each()]


# ----------------------------------------------------------------------------
# Space beside a wide line
# ----------------------------------------------------------------------------
# A line is wide where it survives an opening by half the width limit, which
# removes every part of the width limit or narrower. The edges of the metal
# that bound a wide part are checked against all edges of the metal, outside
# faces only, for a space below the limit over a parallel run above the
# limit. The marks of a pair seen from both sides merge into one violation.

def wide_space(design, rule):
    """Violations of one rule as (place box, least space in um)."""
    name, layer, width, run, space = rule
    metal = design.region(layer)
    if metal.is_empty():
        return []
    half  = design.units(width / 2, f"{name} half width")
    wide  = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    edges      = metal.edges()
    wide_edges = edges & wide
    pairs = wide_edges.separation_check(edges, design.units(space, f"{name} space"), False,
                                        db.Edges.Projection, None,
                                        design.units(run, f"{name} run") + 1, None)
    marks = list(pairs.polygons().merged().each())
    least = [None] * len(marks)
    for pair in pairs.each():
        centre = pair.bbox().center()
        for index, mark in enumerate(marks):
            if mark.inside(centre):
                distance = pair.distance()
                least[index] = distance if least[index] is None else min(least[index], distance)
                break
    if None in least:
        raise RuleError(f"{name}: a violation mark holds no edge pair, so its space is unknown")
    return [(mark.bbox(), design.um(distance)) for mark, distance in zip(marks, least)]


# ----------------------------------------------------------------------------
# vss straps: each leaf's vss joined to the cell's vss on metal
# ----------------------------------------------------------------------------
# Magic's extraction makes the whole substrate one node, so a leaf whose vss
# strap is missing still matches in LVS through its substrate ties. Every
# subcell instance of the checked cell whose cell carries a vss label on a
# metal must reach the checked cell's own vss label through metal and vias
# alone. A label is probed on the metal it sits on, at its text origin placed
# into the checked cell. Own vss labels on nets that no metal joins are one
# more violation, since each would pass a leaf strapped to it alone.

def vss_labels(design, cell):
    """The vss labels among a cell's own shapes, as (metal, point)."""
    labels = []
    for metal, _ in METAL_STACK:
        for datatype in LABEL_DATATYPES:
            index = design.layout.find_layer(metal[0], datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == VSS_LABEL:
                    labels.append((metal, db.Point(shape.text.x, shape.text.y)))
    return labels


def leaf_instances(design):
    """Placed subcells with a vss label, as (instance, cell name, labels)."""
    leaves = []
    labels_of = {}
    for instance in design.cell.each_inst():
        index = instance.cell_index
        if index not in labels_of:
            labels_of[index] = vss_labels(design, design.layout.cell(index))
        if not labels_of[index]:
            continue
        cell  = design.layout.cell(index)
        name  = instance.property(INSTANCE_NAME)
        name  = "(unnamed)" if name is None else str(name)
        members = list(instance.cell_inst.each_cplx_trans())
        for number, trans in enumerate(members):
            member = name if len(members) == 1 else f"{name}[{number}]"
            member = f"{member} at {spot(design, trans * db.Point(0, 0))}"
            leaves.append((member, cell.name, [(metal, trans * point) for metal, point in labels_of[index]]))
    return leaves


def metal_nets(design):
    """Nets of the cell through metal and vias only, with the metal regions."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(design.layout, design.cell, []))
    regions = {}
    for metal, via in METAL_STACK:
        for layer in (metal, via):
            if layer is None:
                continue
            index = design.layout.find_layer(*layer)
            name  = LAYER_NAMES[layer]
            regions[layer] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)
            l2n.connect(regions[layer])
    for (metal, via), (above, _) in zip(METAL_STACK, METAL_STACK[1:]):
        l2n.connect(regions[metal], regions[via])
        l2n.connect(regions[via], regions[above])
    l2n.extract_netlist()
    return l2n, regions


def net_at(design, l2n, regions, metal, point, owner):
    """The net of the metal at a label; the label must sit on the metal."""
    net = l2n.probe_net(regions[metal], point)
    if net is None:
        raise RuleError(f"the vss label of {owner} at {spot(design, point)} "
                        f"lies on no {LAYER_NAMES[metal]}")
    return (net.circuit().name, net.cluster_id, net.expanded_name())


def vss_straps(design):
    """Leaf instances checked and violation lines."""
    leaves = leaf_instances(design)
    if not leaves:
        return 0, []
    own = vss_labels(design, design.cell)
    if not own:
        raise RuleError(f"cell {design.cell.name} has {len(leaves)} subcell instances with a vss label but no "
                        f"vss label of its own on a metal, so the vss straps cannot be checked")
    l2n, regions = metal_nets(design)
    violations = []
    top_nets = [net_at(design, l2n, regions, metal, point, f"cell {design.cell.name}") for metal, point in own]
    if len(set(top_nets)) > 1:
        places = ", ".join(f"{LAYER_NAMES[metal]} {spot(design, point)}" for metal, point in own)
        violations.append(f"vss strap violation: the vss labels of cell {design.cell.name} ({places}) lie on "
                          f"{len(set(top_nets))} nets that no metal joins")
    for member, cell_name, labels in leaves:
        owner = f"instance {member} of cell {cell_name}"
        apart = [(metal, point) for metal, point in labels
                 if net_at(design, l2n, regions, metal, point, owner) not in top_nets]
        if apart:
            places = ", ".join(f"{LAYER_NAMES[metal]} {spot(design, point)}" for metal, point in apart)
            violations.append(f"vss strap violation: {owner}: its vss label ({places}) reaches no vss label "
                              f"of cell {design.cell.name} through metal and vias")
    return len(leaves), violations


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="LU.b, wide-line space and vss straps on a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    options = parser.parse_args(argv[1:])
    start  = time.process_time()
    design = Design(options.gds, options.cell)
    print(f"# {options.gds} cell {design.cell.name}, database unit {design.dbu:g} um")

    areas, ties, beyond = lu_b(design)
    for box in beyond:
        print(f"LU.b violation: N+ Activ at {place(design, box)}, {design.um(box.width()):.3f} x "
              f"{design.um(box.height()):.3f} um of it beyond {LU_B_REACH:g} um of any substrate tie")
    if areas == 0:
        print("# note: no N+ Activ in a p-well, so LU.b has no place to check")

    wide_count = 0
    for rule in WIDE_RULES:
        name, layer, width, run, space = rule
        for box, least in wide_space(design, rule):
            wide_count += 1
            print(f"{name} violation: {LAYER_NAMES[layer]} at {place(design, box)}, space {least:.3f} um, "
                  f"below {space:g} um beside a line wider than {width:g} um over a run above {run:g} um")

    leaves, straps = vss_straps(design)
    for line in straps:
        print(line)

    if len(design.empty) == len(design.cache):
        raise RuleError(f"cell {design.cell.name} holds no shape on any layer that the rules read")
    if design.empty:
        print(f"# note: no shapes on {', '.join(sorted(design.empty))}")
    if leaves == 0:
        print("# note: no subcell instance carries a vss label, so there is no leaf instance to check for a vss strap")
    print(f"lu_b_n_plus_areas = {areas}")
    print(f"lu_b_ties = {ties}")
    print(f"lu_b_violations = {len(beyond)}")
    print(f"wide_space_violations = {wide_count}")
    print(f"vss_strap_instances = {leaves}")
    print(f"vss_strap_violations = {len(straps)}")
    print(f"rules_cpu_s = {time.process_time() - start:.3f}")
    return 1 if beyond or wide_count or straps else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except RuleError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(2)
