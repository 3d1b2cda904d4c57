# ============================================================================
# test_noise.py  tests of the hold-noise script
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from script_run import run_script

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
SCRIPT    = ROOT / "benches" / "noise.py"
GRID      = np.logspace(0, 10, 10 * 40 + 1)
BOLTZMANN = 1.380649e-23
KELVIN    = 343.15
HOLD      = 100e-6


def rc_density(resistance, capacitance):
    """Voltage noise of a resistor across a capacitor, kT/C in all."""
    corner = 1 / (2 * np.pi * resistance * capacitance)
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance / (1 + (GRID / corner) ** 2))


def integrator_density(current_psd, feedback):
    """White current noise on an ideal integrator."""
    return np.sqrt(current_psd) / (2 * np.pi * GRID * feedback)


def write(folder, reset, integrate, op="noise_op_close.txt"):
    for name, density in (("noise_reset.txt", reset), ("noise_integrate.txt", integrate)):
        rows = [f"{f:.10e} {d:.10e}" for f, d in zip(GRID, density)]
        (folder / name).write_text("frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
    if op:
        shutil.copy(CASES / op, folder / "noise_op.txt")


def run(folder):
    return run_script(SCRIPT, folder)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_reset_term_is_kt_over_c(tmp_path):
    write(tmp_path, rc_density(10e3, 1e-12), np.zeros_like(GRID))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = np.sqrt(BOLTZMANN * KELVIN / 1e-12) * 1e3
    assert figures["reset_noise_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["out_noise_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["integrate_noise_mv"] == pytest.approx(0, abs=1e-9)


def test_integrate_term_is_s_t_over_2(tmp_path):
    current_psd, feedback = 1e-28, 1e-12
    write(tmp_path, np.zeros_like(GRID), integrator_density(current_psd, feedback))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = np.sqrt(current_psd * HOLD / 2) / feedback * 1e3
    assert figures["integrate_noise_mv"] == pytest.approx(expected, rel=0.01)
    assert figures["out_noise_mv"] == pytest.approx(expected, rel=0.01)


def test_cds_noise_is_the_integrate_term_over_the_shorter_interval(tmp_path):
    current_psd, feedback = 1e-28, 1e-12
    write(tmp_path, rc_density(10e3, 1e-12), integrator_density(current_psd, feedback))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = np.sqrt(current_psd * (HOLD - 32 * 100e-9) / 2) / feedback * 1e3
    assert figures["cds_noise_mv"] == pytest.approx(expected, rel=0.005)
    assert figures["cds_noise_mv"] < figures["integrate_noise_mv"] < figures["out_noise_mv"]


def test_terms_add_in_power_and_keep_their_places(tmp_path):
    reset, integrate = rc_density(10e3, 2e-12), integrator_density(4e-28, 1e-12)
    frozen   = np.sqrt(BOLTZMANN * KELVIN / 2e-12)
    integral = np.sqrt(4e-28 * HOLD / 2) / 1e-12
    write(tmp_path, reset, integrate)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["reset_noise_mv"] == pytest.approx(frozen * 1e3, rel=0.01)
    assert figures["integrate_noise_mv"] == pytest.approx(integral * 1e3, rel=0.01)
    assert figures["out_noise_mv"] == pytest.approx(np.hypot(frozen, integral) * 1e3, rel=0.01)
    assert figures["op_shift_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["noise_gain"] == pytest.approx(11.8)


def test_swapped_runs_read_otherwise(tmp_path):
    write(tmp_path, integrator_density(4e-28, 1e-12), rc_density(10e3, 2e-12))
    done, figures = run(tmp_path)
    integral = np.sqrt(4e-28 * HOLD / 2) / 1e-12
    assert done.returncode == 0, done.stderr
    assert figures["reset_noise_mv"] > 5 * integral * 1e3


# ----------------------------------------------------------------------------
# Operating point and bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("op", ["noise_op_high.txt", "noise_op_low.txt"])
def test_operating_point_off_by_more_than_1mv_fails(tmp_path, op):
    write(tmp_path, rc_density(10e3, 1e-12), integrator_density(1e-28, 1e-12), op)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "operating point" in done.stderr and not figures


@pytest.mark.parametrize("name", ["noise_reset.txt", "noise_integrate.txt", "noise_op.txt"])
def test_missing_file_fails(tmp_path, name):
    write(tmp_path, rc_density(10e3, 1e-12), integrator_density(1e-28, 1e-12))
    (tmp_path / name).unlink()
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr and not figures


def test_incomplete_op_file_fails(tmp_path):
    write(tmp_path, rc_density(10e3, 1e-12), integrator_density(1e-28, 1e-12), "noise_op_incomplete.txt")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "out_integrate" in done.stderr and not figures


def test_garbled_spectrum_fails(tmp_path):
    write(tmp_path, rc_density(10e3, 1e-12), integrator_density(1e-28, 1e-12))
    lines = (tmp_path / "noise_reset.txt").read_text().splitlines()
    lines[50] = lines[50].split()[0] + " nan"
    (tmp_path / "noise_reset.txt").write_text("\n".join(lines) + "\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "not finite" in done.stderr and not figures


def test_sweep_ending_before_roll_off_fails(tmp_path):
    write(tmp_path, rc_density(10e3, 1e-9), np.zeros_like(GRID))
    lines = (tmp_path / "noise_reset.txt").read_text().splitlines()[:200]
    (tmp_path / "noise_reset.txt").write_text("\n".join(lines) + "\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "extend the sweep" in done.stderr and not figures


def test_sweep_starting_above_1hz_fails(tmp_path):
    write(tmp_path, rc_density(10e3, 1e-12), integrator_density(1e-28, 1e-12))
    lines = (tmp_path / "noise_integrate.txt").read_text().splitlines()
    (tmp_path / "noise_integrate.txt").write_text("\n".join(lines[:1] + lines[10:]) + "\n")
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "starts at" in done.stderr and not figures
