# ============================================================================
# test_reset_loop.py  tests of the reset-loop phase margin script
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from script_run import run_script

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "reset_loop.py"
GRID   = np.logspace(0, 9, 9 * 20 + 1)


def write(folder, frequency, loop):
    closed = loop / (1 + loop)
    rows = [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, closed)]
    (folder / "loop_h.txt").write_text("frequency h h\n" + "\n".join(rows) + "\n")


def run(folder):
    return run_script(SCRIPT, folder)


def rational(gain, zeros, poles):
    def loop(frequency):
        s = 1j * np.asarray(frequency)
        value = gain * np.ones_like(s)
        for zero in zeros:
            value = value * (1 + s / zero)
        for pole in poles:
            value = value / (1 + s / pole)
        return value
    return loop


def exact_margin(loop):
    """Crossover by bisection on |L| = 1, phase summed from the factors."""
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    crossover = np.sqrt(low * high)
    phase = np.degrees(np.unwrap(np.angle(loop(np.append(GRID[GRID < crossover], crossover)))))[-1]
    return crossover, 180 + phase


# ----------------------------------------------------------------------------
# Known margins
# ----------------------------------------------------------------------------

TWO_POLES = [rational(1e4, [], [100, second]) for second in (4e6, 1.7e6, 8e5, 4e5)]
WITH_ZERO = [rational(1e4, [zero], [100, 3e5, third]) for zero, third in ((3.5e5, 3e7), (1e6, 3e7), (1e6, 3e6), (3e6, 3e6))]


@pytest.mark.parametrize("loop", TWO_POLES + WITH_ZERO)
def test_known_margin_within_one_degree(tmp_path, loop):
    crossover, margin = exact_margin(loop)
    write(tmp_path, GRID, loop(GRID))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["crossover_mhz"] == pytest.approx(crossover * 1e-6, rel=0.01)


def test_cases_span_the_margins():
    margins = [exact_margin(loop)[1] for loop in TWO_POLES + WITH_ZERO]
    assert min(margins) < 40 and max(margins) > 70


@pytest.mark.parametrize("first, second", [(80, 30), (30, 80)])
def test_worst_of_two_crossings(tmp_path, first, second):
    logf = np.log10(GRID)
    magnitude = np.interp(logf, [0, 4, 5, 6, 6.5, 7, 9], [2, 0, -0.3, 0.3, 0, -0.5, -2])
    phase = np.interp(logf, [0, 4, 6, 6.5, 9], [-90, first - 180, first - 180, second - 180, second - 180])
    write(tmp_path, GRID, 10**magnitude * np.exp(1j * np.radians(phase)))
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["pm_deg"] == pytest.approx(30, abs=0.5)
    expected = 1e4 if first == 30 else 10**6.5
    assert figures["crossover_mhz"] == pytest.approx(expected * 1e-6, rel=0.02)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr and not figures


def test_garbled_file_fails(tmp_path):
    write(tmp_path, GRID, TWO_POLES[0](GRID))
    text = (tmp_path / "loop_h.txt").read_text().replace("e+05", "e+0x", 1)
    (tmp_path / "loop_h.txt").write_text(text)
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr and not figures


def test_short_sweep_fails(tmp_path):
    grid = GRID[GRID < 1e5]
    write(tmp_path, grid, TWO_POLES[0](grid))
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "extend the sweep" in done.stderr and not figures


def test_truncated_file_fails(tmp_path):
    write(tmp_path, GRID[:10], TWO_POLES[0](GRID[:10]))
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "fewer than" in done.stderr and not figures


def test_unsorted_frequency_fails(tmp_path):
    write(tmp_path, GRID[::-1], TWO_POLES[0](GRID[::-1]))
    done, figures = run(tmp_path)
    assert done.returncode != 0 and "rise" in done.stderr and not figures
