# ============================================================================
# test_logic.py  tests of the logic bench script
# ============================================================================

import sys
from pathlib import Path

import pytest

from script_run import run_script

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic.py"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from readout import BenchError  # noqa: E402


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Sequencer bench output
# ----------------------------------------------------------------------------

def test_passing_bench():
    assert logic.read_bench(text("logic_bench_pass.txt")) == (0, 2023257)


def test_failing_bench_gives_its_count():
    assert logic.read_bench(text("logic_bench_failed.txt")) == (3, 2023205)


def test_failure_lines_are_passed_on():
    lines = logic.failed_lines(text("logic_bench_failed.txt"))
    assert len(lines) == 3 and lines[0].endswith("lasted 1 cycles, not 2")


@pytest.mark.parametrize("case", ["logic_bench_garbled.txt", "logic_bench_no_failures.txt",
                                  "logic_bench_unfinished.txt", "logic_bench_no_checks.txt",
                                  "logic_bench_twice.txt", "logic_bench_fatal.txt"])
def test_bad_bench_output_raises(case):
    with pytest.raises(BenchError):
        logic.read_bench(text(case))


# the bench before cds and first made 477 690 checks
@pytest.mark.parametrize("checks", [477690, logic.LEAST_CHECKS - 1])
def test_too_few_checks_raise(checks):
    short = text("logic_bench_pass.txt").replace("checks = 2023257", f"checks = {checks}")
    with pytest.raises(BenchError, match="fewer than"):
        logic.read_bench(short)


@pytest.mark.parametrize("line", ["failures = -1", "failures = 1.5", "failures = 2 3", "failures ="])
def test_count_takes_whole_numbers_only(line):
    with pytest.raises(BenchError):
        logic.count(line + "\n", "failures")


# ----------------------------------------------------------------------------
# Reset test output
# ----------------------------------------------------------------------------

def test_clean_reset():
    assert logic.read_reset(text("logic_reset_pass.txt")) == 0


def test_unknowns_are_counted():
    assert logic.read_reset(text("logic_reset_unknowns.txt")) == 105


@pytest.mark.parametrize("case", ["logic_reset_stalled.txt", "logic_reset_garbled.txt",
                                  "logic_reset_few_samples.txt", "logic_bench_pass.txt"])
def test_bad_reset_output_raises(case):
    with pytest.raises(BenchError):
        logic.read_reset(text(case))


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------

def test_compile_error_raises(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        logic.run_icarus(tmp_path, "logic_broken", [CASES / "logic_broken.sv"])


def test_fatal_raises(tmp_path):
    with pytest.raises(BenchError, match="vvp exited"):
        logic.run_icarus(tmp_path, "logic_fatal", [CASES / "logic_fatal.sv"])


def test_no_run_folder_fails(tmp_path):
    done, figures = run_script(SCRIPT, tmp_path / "absent")
    assert done.returncode != 0 and not figures


def test_real_benches_pass(tmp_path):
    done, figures = run_script(SCRIPT, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["checks"] >= logic.LEAST_CHECKS
