# ============================================================================
# wiring.py  extracted top-level wire capacitance against its estimate
# ============================================================================
# Usage: wiring.py GDS ESTIMATES            extracts the GDS with Magic
#        wiring.py --ext FILE ESTIMATES     reads a written kerint.ext
# Options: --net NAME=INSTANCE/TERMINAL, repeated, replaces the table of nets.
#
# For each net of the table, the capacitance that the top cell kerint adds
# in its own hierarchical extraction (kerint.ext, not a flattened netlist)
# beside the estimate in the estimates file (cells/kerint_wires.spice).
# Prints wire_<net>_ff, estimate_<net>_ff and wire_ratio_<net> for each
# net, then wiring_ratio_max. Exit 0 when measured, whatever the ratio; 2
# when the input cannot be measured.
#
# The .ext format is that of Magic's ext(5) manual page and of its reader,
# extflat/EFread.c:
#   scale R C L            capacitance values times C give attofarads
#   node NAME R C x y ...  a node of the cell, C to substrate
#   substrate NAME R C ... the substrate node, read as a node
#   equiv NAME NAME        two names of one node of the cell
#   merge PATH PATH [C ..] a connection; C (usually negative) corrects the
#                          substrate capacitance of the joined node
#   subcap NAME C          a correction of a node's substrate capacitance
#   cap NAME NAME C        coupling between two nodes, local or hierarchical
# Names are quoted, a trailing backslash continues a line, and a line that
# starts with '#' is a comment. Any other kind that may carry capacitance
# (rnode, killnode, adjust, an unknown word) fails, and so does a device of
# the top cell on a measured net.

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path


class WiringError(Exception):
    """An input that cannot be measured."""


# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------
# Each estimated net is found by one leaf terminal, as instance/terminal in
# the top cell's extraction.

TOP_CELL = "kerint"

#    net        terminal
NETS = [
    ("iin",     "xcore/sum"),
    ("out",     "xcore/out"),
    ("aout",    "xfollow/out"),
    ("vbp",     "xbias/vbp"),
    ("vbpc",    "xbias/vbpc"),
    ("vbn",     "xbias/vbn"),
    ("vbnc",    "xbias/vbnc"),
    ("foldp",   "xcore/foldp"),
    ("foldn",   "xcore/foldn"),
    ("sw_b",    "xcore/sw_b"),
    ("sh_b",    "xcore/sh_b"),
    ("range_b", "xcore/range_b"),
    ("park_b",  "xcore/park_b"),
]

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

MAGICRC       = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_TIMEOUT = 1800       # s, a whole-macro extraction
LOG_LINES     = 20         # Magic output shown on a failure

# Capacitance only: no resistance; coupling and the hierarchical adjustments
# stay on, whatever a startup file set. Magic exits 3 on a Tcl error.
EXTRACT_SCRIPT = """\
if {[catch {
    gds read $::env(WIRING_GDS)
    if {[lsearch -exact [cellname list allcells] %(top)s] < 0} {
        error "the GDS holds no cell %(top)s"
    }
    load %(top)s
    select top cell
    extract do capacitance
    extract do coupling
    extract do adjust
    extract no resistance
    extract all
} message]} {
    puts stderr "extraction failed: $message"
    exit 3
}
quit -noprompt
"""


def log_tail(folder):
    """The last lines of Magic's output, for a failure message."""
    lines = []
    for name in ("magic.out", "magic.err"):
        path = folder / name
        if path.is_file():
            lines += path.read_text(errors="replace").splitlines()
    return "\n".join(lines[-LOG_LINES:])


def extract(gds):
    """Texts of the top cell's .ext and of every other cell's, by cell."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise WiringError(f"{gds} is missing")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise WiringError("PDK_ROOT is not set, so the kit's Magic startup file cannot be found")
    rcfile = Path(pdk) / MAGICRC
    if not rcfile.is_file():
        raise WiringError(f"{rcfile} is missing")
    magic = shutil.which("magic")
    if magic is None:
        raise WiringError("magic is not on the PATH")
    with tempfile.TemporaryDirectory(prefix="wiring_") as place:
        folder = Path(place)
        (folder / "extract.tcl").write_text(EXTRACT_SCRIPT % {"top": TOP_CELL})
        environment = dict(os.environ, WIRING_GDS=str(gds))
        command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"]
        try:
            with open(folder / "magic.out", "w") as out, open(folder / "magic.err", "w") as err:
                done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                      stdout=out, stderr=err, timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise WiringError(f"Magic did not finish within {MAGIC_TIMEOUT} s") from None
        if done.returncode != 0:
            raise WiringError(f"Magic exited with {done.returncode}:\n{log_tail(folder)}")
        ext = folder / f"{TOP_CELL}.ext"
        if not ext.is_file():
            raise WiringError(f"Magic wrote no {TOP_CELL}.ext:\n{log_tail(folder)}")
        texts = {path.stem: path.read_text(errors="replace") for path in folder.glob("*.ext")}
        return texts[TOP_CELL], texts


# ----------------------------------------------------------------------------
# Reading the .ext file
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# kinds that carry no capacitance; every other unknown kind is refused
PLAIN_KINDS = {"tech", "timestamp", "version", "style", "resistclasses", "use", "port", "attr",
               "parameters", "abstract", "primitive", "distance", "resist"}
DEVICE_KINDS = {"device", "fet"}


def ext_lines(text):
    """Numbered token lists of a .ext text, split as Magic splits them."""
    index, pending, start = 0, "", 0
    for raw in text.splitlines():
        index += 1
        if not pending:
            start = index
        if raw.endswith("\\"):
            pending += raw[:-1]
            continue
        line, pending = pending + raw, ""
        if line.startswith("#"):
            continue
        tokens, token, quoted, any_char = [], "", False, False
        for char in line:
            if char == '"':
                quoted, any_char = not quoted, True
            elif char.isspace() and not quoted:
                if any_char:
                    tokens.append(token)
                token, any_char = "", False
            else:
                token, any_char = token + char, True
        if quoted:
            raise WiringError(f"line {start}: unclosed quote")
        if any_char:
            tokens.append(token)
        if tokens:
            yield start, tokens
    if pending:
        raise WiringError(f"line {start}: continued past the end of the file")


def parse_number(token, line, what):
    if not NUMBER.fullmatch(token):
        raise WiringError(f"line {line}: {what} '{token}' is not a number")
    return float(token)


class Extraction:
    """The capacitance records and names of one cell's .ext file."""

    def __init__(self, text, source):
        self.source  = source
        self.parent  = {}
        self.scale   = None
        self.style   = "unknown"
        self.uses    = set()
        self.cells   = {}      # instance: cell
        self.nodes   = []      # (name, C) of node and substrate records
        self.merges  = []      # (path, path, C)
        self.subcaps = []      # (name, C)
        self.caps    = []      # (name, name, C)
        self.devices = []      # (line, tokens)
        try:
            self._read(text)
        except WiringError as error:
            raise WiringError(f"{source}: {error}") from None
        if self.scale is None:
            raise WiringError(f"{source} has no scale line, so its capacitance unit is unknown")

    def _need(self, tokens, line, least, most=None):
        if len(tokens) < least or (most is not None and len(tokens) > most):
            raise WiringError(f"line {line}: {tokens[0]} line with {len(tokens)} fields: {' '.join(tokens)}")

    def _read(self, text):
        defined = set()
        for line, tokens in ext_lines(text):
            kind = tokens[0]
            if kind == "scale":
                self._need(tokens, line, 4, 4)
                if self.scale is not None:
                    raise WiringError(f"line {line}: a second scale line")
                values = [parse_number(token, line, "scale") for token in tokens[1:]]
                if values[1] <= 0:
                    raise WiringError(f"line {line}: capacitance scale {tokens[2]} is not positive")
                self.scale = values[1]
            elif kind in ("node", "substrate"):
                self._need(tokens, line, 7)
                name = tokens[1]
                if name in defined:
                    raise WiringError(f"line {line}: node {name} is defined twice")
                defined.add(name)
                self.nodes.append((name, parse_number(tokens[3], line, f"{kind} capacitance")))
                self._name(name)
            elif kind == "equiv":
                self._need(tokens, line, 3, 3)
                self._join(tokens[1], tokens[2])
            elif kind == "merge":
                self._need(tokens, line, 3)
                value = parse_number(tokens[3], line, "merge capacitance") if len(tokens) > 3 else 0.0
                self.merges.append((tokens[1], tokens[2], value))
                self._join(tokens[1], tokens[2])
            elif kind == "subcap":
                self._need(tokens, line, 3, 3)
                self.subcaps.append((tokens[1], parse_number(tokens[2], line, "subcap capacitance")))
                self._name(tokens[1])
            elif kind == "cap":
                self._need(tokens, line, 4, 4)
                self.caps.append((tokens[1], tokens[2], parse_number(tokens[3], line, "cap capacitance")))
                self._name(tokens[1])
                self._name(tokens[2])
            elif kind == "style":
                self._need(tokens, line, 2)
                self.style = tokens[1]
            elif kind == "use":
                self._need(tokens, line, 3)
                instance = tokens[2].split("[")[0]
                self.uses.add(instance)
                self.cells[instance] = tokens[1]
            elif kind in DEVICE_KINDS:
                self.devices.append((line, tokens))
            elif kind not in PLAIN_KINDS:
                raise WiringError(f"line {line}: '{kind}' lines are not read by this script "
                                  f"and may carry capacitance")

    # union of equivalent names
    def _name(self, name):
        self.parent.setdefault(name, name)

    def find(self, name):
        root = name
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[name] != root:
            self.parent[name], name = root, self.parent[name]
        return root

    def _join(self, first, second):
        self._name(first)
        self._name(second)
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first

    def alias_leaves(self, texts):
        """Join the names that each leaf's own .ext gives one node.

        The top cell may name a leaf's node by a device terminal inside the
        leaf (xcore/xs1a/G) rather than by the leaf's port label
        (xcore/sw_b). The leaf's merge and equiv lines join the two. They
        carry no capacitance of the top level and none is counted.
        """
        for instance, cell in sorted(self.cells.items()):
            text = texts.get(cell)
            if text is None:
                continue
            try:
                for line, tokens in ext_lines(text):
                    if tokens[0] in ("merge", "equiv"):
                        if len(tokens) < 3:
                            raise WiringError(f"line {line}: {tokens[0]} line with {len(tokens)} fields")
                        self._join(f"{instance}/{tokens[1]}", f"{instance}/{tokens[2]}")
            except WiringError as error:
                raise WiringError(f"{cell}.ext: {error}") from None

    def attofarads(self, value):
        return value * self.scale


# ----------------------------------------------------------------------------
# Top-level capacitance of each net
# ----------------------------------------------------------------------------
# What the top cell adds to a net: the substrate capacitance of its own node
# records in the net, the corrections of merge and subcap lines, and every
# coupling with exactly one end in the net. A coupling between two measured
# nets counts for both.

def measure(extraction, table):
    """Top-level capacitance in fF of each net of the table."""
    roots = {}
    for net, terminal in table:
        if terminal not in extraction.parent:
            instance = terminal.split("/")[0]
            where = "" if instance in extraction.uses else f"; the cell has no instance {instance}"
            raise WiringError(f"{extraction.source}: net {net}: terminal {terminal} is absent{where}")
        root = extraction.find(terminal)
        if root in roots:
            raise WiringError(f"{extraction.source}: nets {roots[root]} and {net} are one node "
                              f"({terminal} joins {dict(table)[roots[root]]})")
        roots[root] = net

    for line, tokens in extraction.devices:
        for token in tokens[1:]:
            if token in extraction.parent and extraction.find(token) in roots:
                raise WiringError(f"{extraction.source}: line {line}: a {tokens[0]} of the top cell "
                                  f"touches net {roots[extraction.find(token)]}; its capacitance is no wire's")

    totals = {net: 0.0 for net, _ in table}

    def net_of(name):
        return roots.get(extraction.find(name))

    for name, value in extraction.nodes:
        if net_of(name):
            totals[net_of(name)] += value
    for first, _, value in extraction.merges:
        if net_of(first):
            totals[net_of(first)] += value
    for name, value in extraction.subcaps:
        if net_of(name):
            totals[net_of(name)] += value
    for first, second, value in extraction.caps:
        first, second = net_of(first), net_of(second)
        if first == second:
            continue
        for net in (first, second):
            if net:
                totals[net] += value
    return {net: extraction.attofarads(value) / 1000 for net, value in totals.items()}


# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------
# Instance lines of the kit's cparasitic: the first node is the net, the
# second its return, c= the capacitance. A net may carry several lines.

SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)
SPICE_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
               "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text):
    """A SPICE number with its scale suffix, or None."""
    match = SPICE_VALUE.fullmatch(text)
    if match is None:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SPICE_SCALE[suffix]


def spice_lines(path):
    """Numbered logical lines of a SPICE file, comments dropped."""
    lines = []
    for index, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = re.split(r"\s[;$]", raw)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise WiringError(f"{path}:{index}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((index, text))
    return lines


def read_estimates(path, table):
    """Estimated capacitance in fF of each net of the table."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    names  = [net for net, _ in table]
    totals = {}
    for line, text in spice_lines(path):
        words = text.split()
        head  = words[0].lower()
        if head in (".subckt", ".ends"):
            continue
        if not head.startswith("x") or len(words) < 4 or words[3].lower() != "cparasitic":
            raise WiringError(f"{path}:{line}: not a cparasitic wire load: {text}")
        net, parameters = words[1], words[4:]
        value = None
        for parameter in parameters:
            key, _, given = parameter.partition("=")
            if key.lower() != "c" or not given:
                raise WiringError(f"{path}:{line}: parameter '{parameter}' is not read; give c= alone")
            value = spice_value(given)
            if value is None:
                raise WiringError(f"{path}:{line}: c={given} is not a number")
        if value is None or value <= 0:
            raise WiringError(f"{path}:{line}: the wire load needs a positive c=")
        if net not in names:
            raise WiringError(f"{path}:{line}: net {net} has an estimate but is not measured")
        totals[net] = totals.get(net, 0.0) + value * 1e15
    missing = [net for net in names if net not in totals]
    if missing:
        raise WiringError(f"{path} has no estimate for {', '.join(missing)}")
    return totals


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def net_table(given):
    """The table of nets, or the one given by --net options."""
    if not given:
        return NETS
    table = []
    for entry in given:
        net, _, terminal = entry.partition("=")
        instance, _, pin = terminal.partition("/")
        if not re.fullmatch(r"\w+", net) or not instance or not pin:
            raise WiringError(f"--net {entry} is not NAME=INSTANCE/TERMINAL")
        if net in dict(table):
            raise WiringError(f"--net names {net} twice")
        table.append((net, terminal))
    return table


def main(argv):
    parser = argparse.ArgumentParser(description="extracted top-level wire capacitance against its estimate")
    parser.add_argument("inputs", nargs="+", metavar="GDS ESTIMATES",
                        help="the macro's GDS and the estimates file; with --ext, the estimates file alone")
    parser.add_argument("--ext", help="read this .ext file instead of extracting the GDS")
    parser.add_argument("--net", action="append", metavar="NAME=INSTANCE/TERMINAL",
                        help="a net to measure, instead of the table of nets")
    options = parser.parse_args(argv[1:])
    wanted  = 1 if options.ext else 2
    if len(options.inputs) != wanted:
        raise WiringError("give GDS ESTIMATES, or --ext FILE ESTIMATES")
    table = net_table(options.net)
    estimates = read_estimates(options.inputs[-1], table)

    if options.ext:
        path = Path(options.ext)
        if not path.is_file():
            raise WiringError(f"{path} is missing")
        source, text = str(path), path.read_text(errors="replace")
        # the leaves' own .ext files, where they lie beside it
        leaves = {leaf.stem: leaf.read_text(errors="replace") for leaf in path.parent.glob("*.ext")
                  if leaf != path}
    else:
        source = f"{TOP_CELL}.ext of {options.inputs[0]}"
        text, leaves = extract(options.inputs[0])
    extraction = Extraction(text, source)
    extraction.alias_leaves(leaves)
    wires = measure(extraction, table)

    print(f"# {source}, extraction style {extraction.style}, capacitance scale {extraction.scale:g} aF")
    ratios = {}
    for net, _ in table:
        ratios[net] = wires[net] / estimates[net]
        print(f"wire_{net}_ff = {wires[net]:.6g}")
        print(f"estimate_{net}_ff = {estimates[net]:.6g}")
        print(f"wire_ratio_{net} = {ratios[net]:.6g}")
    worst = max(ratios, key=lambda net: ratios[net])
    print(f"wiring_ratio_max = {ratios[worst]:.6g}")
    print(f"# largest ratio on net {worst}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except WiringError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(2)
