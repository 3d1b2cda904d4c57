# ============================================================================
# readout.py  reading and checking what a bench deck wrote
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


class BenchError(Exception):
    """An input that is missing, garbled or incomplete."""


# what ngspice prints when a run of a command bench went wrong
NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                            r"unable to open|undefined parameter|too (few|many) parameters|could not be simulated|"
                            r"is not a valid|unable to find definition|transient op", re.I | re.M)

# what iverilog prints when a compile went wrong, and vvp for $fatal, $error
# and its own faults; the benches' failure lines match neither
ICARUS_COMPILE_ERRORS = re.compile(r"^.*\b(error|sorry|I give up)\b.*$", re.I | re.M)
ICARUS_RUN_ERRORS     = re.compile(r"^(FATAL|ERROR|VVP error|internal error|Segmentation fault)\b.*$",
                                   re.I | re.M)


# ----------------------------------------------------------------------------
# Run folder and figures
# ----------------------------------------------------------------------------

def run_folder(argv):
    """The folder from the command line, else from SIGNOFF_DIR."""
    if len(argv) > 2:
        raise BenchError(f"expected at most one argument (the run folder), got {len(argv) - 1}")
    place = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not place:
        raise BenchError("no run folder: give it as the argument or set SIGNOFF_DIR")
    folder = Path(place)
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} does not exist")
    return folder


def figure(name, value):
    """Print one figure in the 'name = number' shape."""
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {float(value):.6g}")


def main_guard(main):
    """Run main(argv); report a BenchError on stderr and exit 1."""
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)


def command_inputs(bench):
    """Run folder, header, netlist and supplies that signoff gives a command bench."""
    def environment(name):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set; signoff sets it for the {bench} bench")
        return value

    folder  = Path(environment("SIGNOFF_DIR"))
    header  = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    supplies = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDD"):
        try:
            supplies.append(float(environment(name)))
        except ValueError:
            raise BenchError(f"{name} is '{os.environ[name]}', not a number") from None
    for path in (folder, header, netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return folder, header, netlist, *supplies


def kit_root():
    """PDK_ROOT, for decks that include the kit's standard cells."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set; the deck needs the kit's standard cells")
    return pdk


def run_ngspice(folder, name, text):
    """Write and run deck NAME.sp in folder; its log text, or a BenchError."""
    (folder / f"{name}.sp").write_text(text)
    # stderr apart, so that its notes cannot split a result row
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes,
                              stdin=subprocess.DEVNULL)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / name}.log and .err")
    for text_seen in (log_text, (folder / f"{name}.err").read_text(errors="replace")):
        errors = [match.group(0).strip() for match in NGSPICE_ERRORS.finditer(text_seen)]
        if errors:
            raise BenchError(f"ngspice reported '{errors[0]}'; see {folder / name}.log and .err")
    return log_text


def run_icarus(folder, top, sources, parameters=None):
    """Compile one Icarus bench and run it in folder; the text that vvp printed.

    Parameters of top go in by -P, strings and paths quoted, numbers as they are.
    """
    # vvp runs in folder, so the image's path must not be relative to here
    image = (Path(folder) / f"{top}.vvp").resolve()
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    for name, value in (parameters or {}).items():
        text = f'"{value}"' if isinstance(value, (str, Path)) else f"{value}"
        command.append(f"-P{top}.{name}={text}")
    command += [str(path) for path in sources]
    try:
        built = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
    errors = [match.group(0) for match in ICARUS_COMPILE_ERRORS.finditer(built.stdout + built.stderr)]
    if built.returncode != 0 or errors or not image.is_file():
        first = errors[0].strip() if errors else f"exit status {built.returncode}"
        raise BenchError(f"iverilog failed on {top}: {first}; see {folder / top}.compile.log")

    try:
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("vvp is not installed") from None
    text = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on {top}; see {folder / top}.log")
    return text


def check_icarus_run(text):
    """Stop on what the simulator reports as an error, and on a run that did not finish."""
    error = ICARUS_RUN_ERRORS.search(text)
    if error:
        raise BenchError(f"the run reported '{error.group(0).strip()}'")
    if not re.search(r"\$finish called", text):
        raise BenchError("the run did not reach its $finish")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def _text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing; the deck did not write it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from None


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: value {word} is not finite")
    return value


def read_values(path, required):
    """Lines 'name value'; every name in required must be there, once."""
    values = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{Path(path).name} line {number}"
        if len(words) != 2:
            raise BenchError(f"{where}: '{line.strip()}' is not 'name value'")
        name = words[0].lower()
        if name in values:
            raise BenchError(f"{where}: {name} is given twice")
        values[name] = _number(words[1], where)
    missing = [name for name in required if name not in values]
    if missing:
        raise BenchError(f"{Path(path).name} lacks {', '.join(missing)}")
    return values


def read_figures(path):
    """Lines 'name = number' that a bench's script printed, such as its post.log."""
    figures = {}
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{Path(path).name} line {number}"
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name:
            raise BenchError(f"{where}: '{line.strip()}' is no figure")
        if name in figures:
            raise BenchError(f"{where}: {name} is given twice")
        figures[name] = _number(value.strip(), where)
    return figures


def read_table(path, columns, least_rows):
    """Rows of numbers under an optional header line of names."""
    rows = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{Path(path).name} line {number}"
        if not rows and number == 1 and not is_number(words[0]):
            continue
        if len(words) != columns:
            raise BenchError(f"{where}: {len(words)} columns where {columns} are expected")
        rows.append([_number(word, where) for word in words])
    if len(rows) < least_rows:
        raise BenchError(f"{Path(path).name} holds {len(rows)} rows, fewer than {least_rows}")
    return np.array(rows)


def is_number(word):
    """Whether word reads as a number."""
    try:
        float(word)
    except ValueError:
        return False
    return True


def rising(values, what):
    """Check that a sweep or time axis rises strictly."""
    if np.any(np.diff(values) <= 0):
        raise BenchError(f"{what} does not rise strictly")
