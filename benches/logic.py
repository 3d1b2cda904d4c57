# ============================================================================
# logic.py  sequencer bench and reset test in Icarus
# ============================================================================
# Compiles tb/kerint_seq_tb.sv (the sequencer around the channel model with
# the ideal parameters of tests/cases/model_ideal.txt) and
# tb/kerint_seq_reset_tb.sv with iverilog, runs both with vvp in the run
# folder and prints
#
#   failures        failed checks of the sequencer bench
#   checks          checks that it made
#   reset_unknowns  unknown output samples of the reset test
#
# A compile error, a $fatal, a run that ends without its result lines, a
# garbled line or too few checks or samples stop the script with an error.

import re
import subprocess
import sys
from pathlib import Path

from readout import BenchError, figure, main_guard, run_folder

ROOT       = Path(__file__).resolve().parents[1]
RTL        = ROOT / "rtl" / "kerint_seq.sv"
MODEL      = ROOT / "model" / "kerint_model.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_ideal.txt"

# the benches make about 478 000 checks and 10 000 samples; far fewer means
# that cases were left out
LEAST_CHECKS  = 400000
LEAST_SAMPLES = 8000

# what iverilog prints when a compile went wrong, and vvp for $fatal, $error
# and its own faults; the benches' failure lines match neither
COMPILE_ERRORS = re.compile(r"^.*\b(error|sorry|I give up)\b.*$", re.I | re.M)
RUN_ERRORS     = re.compile(r"^(FATAL|ERROR|VVP error|internal error|Segmentation fault)\b.*$", re.I | re.M)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(folder, top, sources, parameters=None):
    """Compile and run one bench; the text that vvp printed."""
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    for name, value in (parameters or {}).items():
        command.append(f'-P{top}.{name}="{value}"')
    command += [str(path) for path in sources]
    try:
        built = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
    errors = [match.group(0) for match in COMPILE_ERRORS.finditer(built.stdout + built.stderr)]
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


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def count(text, name):
    """The one integer printed as 'name = N'."""
    lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.M)
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    if not re.fullmatch(r"\d+", lines[0]):
        raise BenchError(f"'{name} = {lines[0]}' is not a count")
    return int(lines[0])


def check_run(text):
    """Stop on what the simulator reports as an error, and on a run that did not finish."""
    error = RUN_ERRORS.search(text)
    if error:
        raise BenchError(f"the run reported '{error.group(0).strip()}'")
    if not re.search(r"\$finish called", text):
        raise BenchError("the run did not reach its $finish")


def read_bench(text):
    """Failures and checks of the sequencer bench."""
    check_run(text)
    failures, checks = count(text, "failures"), count(text, "checks")
    if checks < LEAST_CHECKS:
        raise BenchError(f"the bench made {checks} checks, fewer than {LEAST_CHECKS}")
    return failures, checks


def read_reset(text):
    """Unknown output samples of the reset test."""
    check_run(text)
    unknowns, samples = count(text, "reset_unknowns"), count(text, "reset_samples")
    if samples < LEAST_SAMPLES:
        raise BenchError(f"the reset test took {samples} samples, fewer than {LEAST_SAMPLES}")
    return unknowns


def failed_lines(text):
    return [line for line in text.splitlines() if line.startswith(("failed", "unknown output"))]


def main(argv):
    folder = run_folder(argv).resolve()
    for path in (RTL, MODEL, PARAMETERS):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    bench = run_bench(folder, "kerint_seq_tb", [ROOT / "tb" / "kerint_seq_tb.sv", RTL, MODEL],
                      {"PARAM_FILE": PARAMETERS})
    failures, checks = read_bench(bench)
    reset = run_bench(folder, "kerint_seq_reset_tb", [ROOT / "tb" / "kerint_seq_reset_tb.sv", RTL])
    unknowns = read_reset(reset)

    for line in failed_lines(bench) + failed_lines(reset):
        print(line, file=sys.stderr)
    figure("failures", failures)
    figure("checks", checks)
    figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    main_guard(main)
