# ============================================================================
# test_records.py  tests of the long records through the model
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import records  # noqa: E402
from readout import BenchError  # noqa: E402

CURRENTS = np.linspace(1e-9, 10e-9, 10)


def test_linearity_known_answer():
    # 1 V/pC at 100 us with a bow of +-0.2 mV and a 5 mV intercept
    bow = 0.2e-3 * np.cos(np.linspace(0, 2 * np.pi, 10))
    steps = CURRENTS * 100e-6 / 1e-12 + 5e-3 + bow
    row = records.linearity(CURRENTS, 1000, np.full(10, 2.4), 2.4 - steps, clip_level=1.0)
    assert row["slope_v_per_pc"] == pytest.approx(1.0, rel=1e-3)
    assert row["intercept_mv"] == pytest.approx(5.0, abs=0.2)
    assert 0.15 < row["inl_mv"] < 0.3
    assert (row["inside"], row["clipped"]) == (10, 0)


def test_linearity_leaves_out_clipped_and_over_range_cycles():
    steps = CURRENTS * 100e-6 / 1e-12
    holds = np.maximum(2.4 - steps, 1.7)
    row = records.linearity(CURRENTS, 1000, np.full(10, 2.4), holds, clip_level=1.7)
    # 7 nA reaches 1.7 V, and above 10 nA would be over range
    assert row["clipped"] == 4
    assert row["inside"] == 6
    assert row["inl_mv"] == pytest.approx(0, abs=1e-6)


def test_linearity_needs_three_cycles():
    with pytest.raises(BenchError):
        records.linearity(CURRENTS, 1000, np.full(10, 2.4), np.full(10, 1.0), clip_level=1.0)


def test_noise_statistics_known_answer():
    draws = np.random.default_rng(3).normal(1.8, 0.4e-3, 5000)
    row = records.noise_statistics(draws, 0.4e-3)
    assert row["rms_mv"] == pytest.approx(0.4, rel=0.05)
    assert abs(row["skew"]) < 0.1 and abs(row["kurtosis"]) < 0.2


@pytest.mark.parametrize("holds", [np.full(500, 1.8), np.full(10, 1.8)])
def test_noise_statistics_reject_a_silent_or_short_record(holds):
    with pytest.raises(BenchError):
        records.noise_statistics(holds, 0.4e-3)


def test_read_parameters(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# note\nswing_min_v 0.1\nfollower 0 1\nfollower 1 2\n")
    values, follower = records.read_parameters(path)
    assert values["swing_min_v"] == 0.1 and follower.shape == (2, 2)
    path.write_text("swing_min_v 0.1\nfollower 0 1 2\n")
    with pytest.raises(BenchError):
        records.read_parameters(path)
    path.write_text("follower 0 1\nfollower 1 2\n")
    with pytest.raises(BenchError):
        records.read_parameters(path)
    with pytest.raises(BenchError):
        records.read_parameters(tmp_path / "none.txt")


def test_corner_temperatures():
    assert records.corner_temperatures() == {"typical": 27.0, "slow": 70.0, "slow_cold": 0.0, "fast": 0.0}


def test_follower_extends_its_end_lines_as_the_model():
    follower = np.array([[0.3, 1.1], [0.4, 1.2], [1.0, 1.7]])
    assert records.follower_at(0.1, follower) == pytest.approx(0.9)
    assert records.follower_at(0.7, follower) == pytest.approx(1.45)
    assert records.follower_at(1.2, follower) == pytest.approx(1.7 + 0.2 * 0.5 / 0.6)
