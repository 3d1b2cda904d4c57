# ============================================================================
# test_startup.py  tests of the start-up script
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from script_run import run_script

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "startup.py"
START  = 1e-6


def output(time, glitch_at=None):
    """1.6 V reached from 5 us with a 2 us time constant, and a decaying glitch."""
    volts = np.where(time > 5e-6, 1.6 * (1 - np.exp(-(time - 5e-6) / 2e-6)), 0.0)
    if glitch_at is not None:
        volts = volts + np.where(time > glitch_at, 8e-3 * np.exp(-(time - glitch_at) / 1e-6), 0.0)
    return volts


def write(folder, name, time, out, *gates):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(time, out, *gates)]
    (folder / name).write_text("time v(out) v(sw_b) v(sh_b) v(range_b) v(park_b)\n" + "\n".join(rows) + "\n")


def write_case(folder, sw_b_late=0.01, sh_b_late=3.29, glitch_at=55e-6, range_b_late=3.2, park_b_late=0.02):
    time = np.linspace(0, 60e-6, 3001)
    write(folder, "startup_together.txt", time, output(time),
          *(np.full_like(time, level) for level in (0.01, 3.29, 3.2, 0.02)))
    time = np.linspace(0, 120e-6, 6001)
    write(folder, "startup_late.txt", time, output(time, glitch_at),
          *(np.full_like(time, level) for level in (sw_b_late, sh_b_late, range_b_late, park_b_late)))
    shutil.copy(CASES / "startup_setup.txt", folder / "startup_setup.txt")


def run(folder):
    return run_script(SCRIPT, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settle_times_from_the_ramp_start(tmp_path):
    write_case(tmp_path)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = 5e-6 + 2e-6 * np.log(1.6 / 1e-3) - START
    assert figures["settle_us"] == pytest.approx(expected * 1e6, abs=0.05)
    assert figures["settle_late_us"] == pytest.approx((55e-6 + 1e-6 * np.log(8) - START) * 1e6, abs=0.05)
    assert figures["late_rest_state"] == 1
    assert figures["late_sw_b_max_v"] == pytest.approx(0.01)
    assert figures["late_sh_b_min_v"] == pytest.approx(3.29)
    assert figures["late_range_b_min_v"] == pytest.approx(3.2)
    assert figures["late_park_b_max_v"] == pytest.approx(0.02)


@pytest.mark.parametrize("sw_b, sh_b, range_b, park_b", [
    (3.29, 3.29, 3.2, 0.02), (0.01, 0.01, 3.2, 0.02), (3.29, 0.01, 3.2, 0.02),
    (0.01, 3.29, 0.02, 0.02), (0.01, 3.29, 3.2, 3.2), (0.01, 3.29, 0.02, 3.2),
])
def test_any_switch_out_of_rest_is_caught(tmp_path, sw_b, sh_b, range_b, park_b):
    write_case(tmp_path, sw_b, sh_b, range_b_late=range_b, park_b_late=park_b)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["late_rest_state"] == 0


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_output_still_moving_at_the_end_fails(tmp_path):
    write_case(tmp_path, glitch_at=115e-6)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "longer" in done.stderr and not figures


def test_missing_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "startup_late.txt").unlink()
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr and not figures


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path)
    text = (tmp_path / "startup_together.txt").read_text().replace("e-06", "e-O6", 1)
    (tmp_path / "startup_together.txt").write_text(text)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr and not figures


def test_incomplete_setup_fails(tmp_path):
    write_case(tmp_path)
    text = (CASES / "startup_setup.txt").read_text().replace("vddd_delay 5e-05\n", "")
    (tmp_path / "startup_setup.txt").write_text(text)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "vddd_delay" in done.stderr and not figures
