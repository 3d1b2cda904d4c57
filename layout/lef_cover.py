# ============================================================================
# lef_cover.py  routing layers left open in a LEF macro
# ============================================================================
# Usage: lef_cover.py LEF MACRO. The macro's box is its SIZE placed at
# -ORIGIN. For each routing layer, prints the area of the box that no OBS
# shape of that layer covers, then lef_open_layers, the layers open by more
# than 0.001 um2. A pin on the macro's edge is reached through a gap in the
# obstruction, so the pin and its clearance on its own layer count as
# covered; a pin anywhere else does not. Exit 0 when no layer is open, 1 when
# any is, 2 when the LEF cannot be read.

import argparse
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db


class LefError(Exception):
    """A LEF that cannot be read."""


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

ROUTING_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
OPEN_LIMIT     = 0.001     # um2, open area that counts

# Clearance around an edge pin, each layer's least space in um (M1.b, M2.b
# to M5.b, TM1.b and TM2.b of the kit's SG13G2 Layout Rules).
PIN_CLEARANCE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
                 "TopMetal1": 1.64, "TopMetal2": 2.0}
GRID           = 10000     # steps per um; every coordinate must sit on it

# macro statements that hold nothing of the box or its cover
PLAIN_STATEMENTS = {"CLASS", "FOREIGN", "SYMMETRY", "SITE", "SOURCE", "EEQ", "LEQ", "PROPERTY",
                    "FIXEDMASK", "POWER"}


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_tokens(path):
    """Tokens of a LEF file as (line number, token), comments left out."""
    if not path.is_file():
        raise LefError(f"{path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path} cannot be read as text: {error}") from None
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        words, quoted = [], False
        for word in line.split():
            if word.startswith('"') and not quoted:
                quoted = not (len(word) > 1 and word.endswith('"'))
            elif quoted:
                quoted = not word.endswith('"')
            elif word.startswith("#"):
                break
            words.append(word)
        for word in words:
            # a semicolon written against its last word is split off
            if word.endswith(";") and word != ";" and not word.startswith('"'):
                tokens.append((number, word[:-1]))
                tokens.append((number, ";"))
            else:
                tokens.append((number, word))
    return tokens


class Stream:
    """Tokens read one at a time, with the line of the last one."""

    def __init__(self, path, tokens):
        self.path   = path
        self.tokens = tokens
        self.next   = 0
        self.line   = 0

    def at_end(self):
        return self.next >= len(self.tokens)

    def take(self, what):
        if self.at_end():
            raise LefError(f"{self.path} ends inside {what}")
        self.line, token = self.tokens[self.next]
        self.next += 1
        return token

    def statement(self, what):
        """Tokens up to the next semicolon, which is dropped."""
        words = []
        while True:
            token = self.take(what)
            if token == ";":
                return words
            words.append(token)

    def close(self, name, what):
        """The name after END, which must be the one that opened what."""
        closing = self.take(what)
        if closing != name:
            self.fail(f"END {closing} inside {what}")

    def fail(self, message):
        raise LefError(f"{self.path} line {self.line}: {message}")


def steps(stream, word, what):
    """A coordinate in um as grid steps."""
    try:
        value = Decimal(word) * GRID
    except InvalidOperation:
        stream.fail(f"{what} holds {word!r}, which is no number")
    if not value.is_finite() or value != value.to_integral_value():
        stream.fail(f"{what} holds {word}, off the {1 / GRID:g} um grid")
    return int(value)


def points(stream, words, what):
    """Pairs of coordinates as points, after an optional MASK number."""
    if words[:1] == ["MASK"]:
        words = words[2:]
    if len(words) % 2:
        stream.fail(f"{what} has an odd count of coordinates: {' '.join(words)}")
    values = [steps(stream, word, what) for word in words]
    return [db.Point(x, y) for x, y in zip(values[0::2], values[1::2])]


class Macro:
    """The box and the obstructions of one LEF macro."""

    def __init__(self, name):
        self.name   = name
        self.origin = None
        self.size   = None
        self.cover  = {}
        self.pins   = {}

    def box(self):
        x, y = (-value for value in self.origin or (0, 0))
        width, height = self.size
        return db.Box(x, y, x + width, y + height)


def read_shapes(stream, where, shapes, skipped=()):
    """LAYER, RECT and POLYGON statements up to END, into shapes by layer."""
    layer = None
    while True:
        keyword = stream.take(where)
        if keyword == "END":
            return
        words = [keyword] + stream.statement(where)
        if keyword == "LAYER":
            if len(words) != 2:
                stream.fail(f"cannot read the layer statement '{' '.join(words)} ;'")
            layer = words[1]
        elif keyword in ("RECT", "POLYGON"):
            if layer is None:
                stream.fail(f"{keyword} before any LAYER in {where}")
            corners = points(stream, words[1:], f"{keyword} on {layer}")
            if keyword == "RECT":
                if len(corners) != 2:
                    stream.fail(f"RECT on {layer} needs two corners: {' '.join(words)}")
                shape = db.Polygon(db.Box(corners[0], corners[1]))
            else:
                if len(corners) < 3:
                    stream.fail(f"POLYGON on {layer} needs three corners or more: {' '.join(words)}")
                shape = db.Polygon(corners)
            shapes.setdefault(layer, []).append(shape)
        elif keyword not in skipped:
            stream.fail(f"cannot read '{keyword}' in {where}")


def read_pin(stream, macro, pin):
    """A pin's PORT shapes by layer, up to END PIN."""
    what = f"pin {pin} of macro {macro.name}"
    while True:
        keyword = stream.take(what)
        if keyword == "END":
            stream.close(pin, what)
            return
        if keyword == "PORT":
            read_shapes(stream, f"a PORT of {what}", macro.pins, skipped=("CLASS", "VIA"))
        else:
            stream.statement(what)


def read_macro(stream, name):
    macro = Macro(name)
    what  = f"macro {name}"
    while True:
        keyword = stream.take(what)
        if keyword == "END":
            stream.close(name, what)
            return macro
        if keyword == "ORIGIN":
            words = stream.statement(what)
            if len(words) != 2 or macro.origin is not None:
                stream.fail(f"cannot read 'ORIGIN {' '.join(words)} ;' of macro {name}")
            macro.origin = tuple(steps(stream, word, "ORIGIN") for word in words)
        elif keyword == "SIZE":
            words = stream.statement(what)
            if len(words) != 3 or words[1] != "BY" or macro.size is not None:
                stream.fail(f"cannot read 'SIZE {' '.join(words)} ;' of macro {name}")
            macro.size = (steps(stream, words[0], "SIZE"), steps(stream, words[2], "SIZE"))
            if min(macro.size) <= 0:
                stream.fail(f"SIZE of macro {name} is not positive")
        elif keyword == "OBS":
            read_shapes(stream, f"the OBS of macro {name}", macro.cover)
        elif keyword == "PIN":
            read_pin(stream, macro, stream.take(what))
        elif keyword == "DENSITY":
            while stream.take(f"the DENSITY of macro {name}") != "END":
                stream.statement(f"the DENSITY of macro {name}")
        elif keyword in PLAIN_STATEMENTS:
            stream.statement(what)
        else:
            stream.fail(f"cannot read '{keyword}' in macro {name}")


def read_lef(path, name):
    """The named macro of a LEF file."""
    stream = Stream(path, read_tokens(path))
    found  = None
    while not stream.at_end():
        if stream.take("the library") != "MACRO":
            continue
        macro_name = stream.take("a MACRO statement")
        if macro_name != name:
            continue
        if found is not None:
            stream.fail(f"a second macro {name}")
        found = read_macro(stream, name)
    if found is None:
        raise LefError(f"{path} holds no macro {name}")
    if found.size is None:
        raise LefError(f"macro {name} in {path} has no SIZE")
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def um(value):
    return value / GRID


def main(argv):
    parser = argparse.ArgumentParser(description="routing layers left open in a LEF macro")
    parser.add_argument("lef")
    parser.add_argument("macro")
    options = parser.parse_args(argv[1:])
    macro = read_lef(Path(options.lef), options.macro)
    box   = macro.box()
    print(f"# {options.lef} macro {macro.name}, box ({um(box.left):.3f}, {um(box.bottom):.3f}) to "
          f"({um(box.right):.3f}, {um(box.top):.3f}) um, {um(um(box.area())):.3f} um2")

    figures, open_layers = [], 0
    for layer in ROUTING_LAYERS:
        uncovered = db.Region(box) - db.Region(macro.cover.get(layer, []))
        # edge pins and their clearance
        edge = db.Region(box) - db.Region(box).sized(-1)
        pins = db.Region(macro.pins.get(layer, [])).interacting(edge)
        uncovered -= pins.sized(round(PIN_CLEARANCE.get(layer, 0.0) * GRID))
        area = um(um(uncovered.area()))
        if area > OPEN_LIMIT:
            open_layers += 1
            part = uncovered.bbox()
            print(f"{layer} open: {area:.3f} um2 of the macro's box, within ({um(part.left):.3f}, "
                  f"{um(part.bottom):.3f}) to ({um(part.right):.3f}, {um(part.top):.3f}) um")
        figures.append(f"open_{layer}_um2 = {area:.3f}")
    for line in figures:
        print(line)
    print(f"lef_open_layers = {open_layers}")
    return 1 if open_layers else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except LefError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(2)
