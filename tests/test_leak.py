# ============================================================================
# test_leak.py  tests of the leakage script
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from script_run import run_script

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "leak.py"
TIME   = np.unique(np.concatenate([np.linspace(0, 2e-5, 200), np.geomspace(2e-5, 1.1e-3, 300)]))


def drift(into_sum, feedback=1e-12):
    """Output of an ideal integrator with a switching step before the window."""
    step = np.where(TIME > 2e-5, -4e-3, 0.0)
    return 1.6 + step - into_sum / feedback * TIME


def write(folder, injected, open_input, setup="leak_setup.txt"):
    for name, volts in (("leak_inject.txt", injected), ("leak_open.txt", open_input)):
        rows = [f"{t:.10e} {v:.12e}" for t, v in zip(TIME, volts)]
        (folder / name).write_text("time v(out)\n" + "\n".join(rows) + "\n")
    shutil.copy(CASES / setup, folder / "leak_setup.txt")


def run(folder):
    return run_script(SCRIPT, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("into_sum", [0.2e-12, -0.2e-12])
def test_leak_magnitude_and_readback(tmp_path, into_sum):
    write(tmp_path, drift(into_sum + 0.5e-12), drift(into_sum))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["leak_pa"] == pytest.approx(0.2, rel=1e-3)
    assert figures["leak_into_sum_pa"] == pytest.approx(into_sum * 1e12, rel=1e-3)
    assert figures["readback_pa"] == pytest.approx(0.5, rel=1e-3)


def test_larger_feedback_capacitor_reads_the_same_current(tmp_path):
    setup = (CASES / "leak_setup.txt").read_text().replace("cf 1e-12", "cf 1.1e-12")
    write(tmp_path, drift(0.8e-12, 1.1e-12), drift(0.3e-12, 1.1e-12))
    (tmp_path / "leak_setup.txt").write_text(setup)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["leak_pa"] == pytest.approx(0.3, rel=1e-3)


# ----------------------------------------------------------------------------
# Readback and bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("injected", [-0.5e-12, 0.3e-12, 0.7e-12])
def test_readback_beyond_20_percent_fails(tmp_path, injected):
    write(tmp_path, drift(0.1e-12 + injected), drift(0.1e-12))
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "reads back" in done.stderr and not figures


def test_swapped_runs_fail(tmp_path):
    write(tmp_path, drift(0.1e-12), drift(0.6e-12))
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "reads back" in done.stderr and not figures


def test_run_shorter_than_window_fails(tmp_path):
    write(tmp_path, drift(0.6e-12), drift(0.1e-12))
    lines = (tmp_path / "leak_open.txt").read_text().splitlines()[:400]
    (tmp_path / "leak_open.txt").write_text("\n".join(lines) + "\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "not the window" in done.stderr and not figures


def test_incomplete_setup_fails(tmp_path):
    write(tmp_path, drift(0.6e-12), drift(0.1e-12), "leak_setup_incomplete.txt")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "t_stop" in done.stderr and not figures


def test_missing_run_fails(tmp_path):
    write(tmp_path, drift(0.6e-12), drift(0.1e-12))
    (tmp_path / "leak_inject.txt").unlink()
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr and not figures


def test_garbled_run_fails(tmp_path):
    write(tmp_path, drift(0.6e-12), drift(0.1e-12))
    with open(tmp_path / "leak_open.txt", "a") as stream:
        stream.write("1.2e-03\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "columns" in done.stderr and not figures
