# ============================================================================
# test_trim.py  tests of the trim search script
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "trim.py"
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from readout import BenchError  # noqa: E402

CODES = np.arange(64)


def linear(untrimmed=3.1e-3, step=-0.25e-3):
    return untrimmed + (CODES - 32) * step


def log_text(offsets, chosen, held, plots=None, points=trim.POINTS):
    """A deck's log: one sweep plot for the 64 codes, one operating point for each held temperature."""
    plots = plots or ["dc1"] * 64 + ["op1", "op2"]
    lines = [f"trim_points {points}"]
    lines += [f"trim_row 27 {code} {plots[code]} {offset * 1e6:g} {code}" for code, offset in enumerate(offsets)]
    lines.append(f"trim_choice {chosen}")
    lines += [f"trim_row {temp} {chosen} {plots[64 + k]} {held[temp] * 1e6:g} {chosen}"
              for k, temp in enumerate((0, 70))]
    return "Doing analysis at TEMP = 27.000000\n" + "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Code choice and figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(10, 50), (50, 10)])
def test_least_magnitude_wins_in_either_order(low, high):
    offsets = np.full(64, 5e-3)
    offsets[low], offsets[high] = -0.04e-3, 0.07e-3
    assert trim.choose_code(offsets) == low


def test_figures_of_a_linear_trim():
    offsets = linear()
    chosen = trim.choose_code(offsets)
    result = trim.figures(offsets, chosen, {0: 0.3e-3, 70: -0.5e-3})
    assert chosen == 44
    assert result["offset_untrimmed_mv"] == pytest.approx(3.1)
    assert result["offset_code32_mv"] == pytest.approx(3.1)
    assert result["code_step_mv"] == pytest.approx(-0.25)
    assert result["code_dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["offset_27c_mv"] == pytest.approx(0.1)
    assert result["offset_temp_mv"] == pytest.approx(0.5)
    assert result["code"] == 44 and result["code_margin"] == 19


@pytest.mark.parametrize("held", [{0: 0.3e-3, 70: -0.8e-3}, {0: -0.8e-3, 70: 0.3e-3}])
def test_worst_temperature_in_either_order(held):
    result = trim.figures(linear(), 44, held)
    assert result["offset_temp_mv"] == pytest.approx(0.8)


def test_margin_counts_from_the_nearer_end():
    offsets = linear(untrimmed=-7.0e-3)
    chosen = trim.choose_code(offsets)
    assert chosen == 4
    assert trim.figures(offsets, chosen, {0: 0, 70: 0})["code_margin"] == 4


def test_uneven_step_shows_in_dnl():
    offsets = linear()
    offsets[40:] += 0.125e-3
    assert trim.figures(offsets, 44, {0: 0, 70: 0})["code_dnl_lsb"] == pytest.approx(0.5, rel=0.02)


# ----------------------------------------------------------------------------
# Reading the simulation
# ----------------------------------------------------------------------------

def test_log_reads_back():
    offsets, chosen, held = trim.read_log(log_text(linear(), 44, {0: 0.3e-3, 70: -0.5e-3}))
    assert chosen == 44
    assert offsets[32] == pytest.approx(3.1e-3)
    assert held == {0: pytest.approx(0.3e-3), 70: pytest.approx(-0.5e-3)}


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("trim_row 27 17 dc1 6850 17", "trim_row 27 18 dc1 6850 18"), "each of the 64 codes"),
    (lambda text: text.replace("trim_row 27 17 dc1 6850 17", "trim_row 27 17 dc1 6850 17.5"), "read at code 17.5"),
    (lambda text: text.replace("trim_row 70 44 op2", "trim_row 70 44 op1"),            "same analysis"),
    (lambda text: text.replace("trim_row 27 40 dc1", "trim_row 27 40 dc2"),            "same analysis"),
    (lambda text: text.replace("trim_row 70 44 op2 -500 44", "trim_row 70 43 op2 -500 43"), "was not held"),
    (lambda text: text.replace("trim_choice 44\n", ""),                                "no chosen code"),
    (lambda text: text.replace(f"trim_points {trim.POINTS}", "trim_points 1261"),      "1261 points"),
    (lambda text: text.replace(f"trim_points {trim.POINTS}\n", ""),                    "no points"),
    (lambda text: text.replace(f"trim_points {trim.POINTS}", "trim_points many"),      "many points"),
    (lambda text: text + "Error: no such vector out\n",                                "ngspice reported"),
    (lambda text: text + "dc simulation(s) aborted\n",                                 "ngspice reported"),
    (lambda text: text.replace(" dc1 10100 ", " dc1 10l00 "),                          "garbled"),
])
def test_damaged_log_fails(damage, words):
    text = damage(log_text(linear(), 44, {0: 0.3e-3, 70: -0.5e-3}))
    with pytest.raises(BenchError, match=words):
        trim.read_log(text)


def test_held_code_that_is_not_the_least_fails():
    with pytest.raises(BenchError, match="not the code of least offset"):
        trim.read_log(log_text(linear(), 45, {0: 0.3e-3, 70: -0.5e-3}))


def test_failed_simulation_exits_nonzero(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "trim_header.spice"),
                                "SIGNOFF_NETLIST": str(CASES / "trim_broken.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2"}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0 and "ngspice" in done.stderr and not done.stdout


def test_missing_netlist_fails(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "trim_header.spice"),
                                "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2"}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0 and "does not exist" in done.stderr and not done.stdout


def test_supply_that_is_not_a_number_fails(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "trim_header.spice"),
                                "SIGNOFF_NETLIST": str(CASES / "trim_broken.spice"), "SIGNOFF_VDD": "3.3",
                                "SIGNOFF_VDDD": "1.2V"}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0 and "SIGNOFF_VDDD" in done.stderr and not done.stdout


def test_unset_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr and not done.stdout


# ----------------------------------------------------------------------------
# Code sweep of the deck
# ----------------------------------------------------------------------------

def bit_levels(code_level, vdd=3.3):
    """The six pin levels that the deck's bit sources give at v(codev) = code_level."""
    text = trim.deck("header.spice", "cells.spice", vdd, 1.2)
    levels = []
    for k in range(6):
        line = next(line for line in text.splitlines() if line.startswith(f"bt{k} "))
        expression = line.split("v = ", 1)[1].replace("v(codev)", repr(float(code_level)))
        levels.append(eval(expression, {"floor": np.floor}))
    return levels


@pytest.mark.parametrize("code", [0, 1, 5, 31, 32, 44, 63])
def test_sweep_gives_the_bits_of_each_code(code):
    assert bit_levels(code) == pytest.approx([3.3 * ((code >> k) & 1) for k in range(6)])


def test_sweep_moves_every_bit_linearly_between_codes():
    # 31 to 32 changes all six bits at once
    assert bit_levels(31.25) == pytest.approx([3.3 * 0.75] * 5 + [3.3 * 0.25])
    assert bit_levels(44.5) == pytest.approx([1.65, 0, 3.3, 3.3, 0, 3.3])


def test_sweep_reads_one_point_per_code():
    text = trim.deck("header.spice", "cells.spice", 3.3, 1.2)
    assert f"dc vcode 0 63 {1 / trim.SUBSTEPS}" in text
    assert f"let index = code * {trim.SUBSTEPS}" in text
    assert trim.POINTS == 63 * trim.SUBSTEPS + 1
