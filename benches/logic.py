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
import sys
from pathlib import Path

from readout import BenchError, check_icarus_run, figure, main_guard, run_folder, run_icarus

ROOT       = Path(__file__).resolve().parents[1]
RTL        = ROOT / "rtl" / "kerint_seq.sv"
MODEL      = ROOT / "model" / "kerint_model.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_ideal.txt"

# the benches make about 2 023 000 checks and 11 300 samples; far fewer
# means that cases were left out
LEAST_CHECKS  = 1700000
LEAST_SAMPLES = 9000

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


def read_bench(text):
    """Failures and checks of the sequencer bench."""
    check_icarus_run(text)
    failures, checks = count(text, "failures"), count(text, "checks")
    if checks < LEAST_CHECKS:
        raise BenchError(f"the bench made {checks} checks, fewer than {LEAST_CHECKS}")
    return failures, checks


def read_reset(text):
    """Unknown output samples of the reset test."""
    check_icarus_run(text)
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

    bench = run_icarus(folder, "kerint_seq_tb", [ROOT / "tb" / "kerint_seq_tb.sv", RTL, MODEL],
                      {"PARAM_FILE": PARAMETERS})
    failures, checks = read_bench(bench)
    reset = run_icarus(folder, "kerint_seq_reset_tb", [ROOT / "tb" / "kerint_seq_reset_tb.sv", RTL])
    unknowns = read_reset(reset)

    for line in failed_lines(bench) + failed_lines(reset):
        print(line, file=sys.stderr)
    figure("failures", failures)
    figure("checks", checks)
    figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    main_guard(main)
