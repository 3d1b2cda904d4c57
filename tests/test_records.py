# ============================================================================
# test_records.py  tests of the long records through the model
# ============================================================================

import math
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
    row = records.linearity(CURRENTS, 100e-6, np.full(10, 2.4), 2.4 - steps, clip_level=1.0)
    assert row["slope_v_per_pc"] == pytest.approx(1.0, rel=1e-3)
    assert row["intercept_mv"] == pytest.approx(5.0, abs=0.2)
    assert 0.15 < row["inl_mv"] < 0.3
    assert (row["inside"], row["clipped"]) == (10, 0)


def test_linearity_leaves_out_clipped_and_over_range_cycles():
    steps = CURRENTS * 100e-6 / 1e-12
    holds = np.maximum(2.4 - steps, 1.7)
    row = records.linearity(CURRENTS, 100e-6, np.full(10, 2.4), holds, clip_level=1.7)
    # 7 nA reaches 1.7 V, and above 10 nA would be over range
    assert row["clipped"] == 4
    assert row["inside"] == 6
    assert row["inl_mv"] == pytest.approx(0, abs=1e-6)


def test_linearity_needs_three_cycles():
    with pytest.raises(BenchError):
        records.linearity(CURRENTS, 100e-6, np.full(10, 2.4), np.full(10, 1.0), clip_level=1.0)


def test_cds_linearity_known_answer():
    # first at 3.2 us, hold at 100 us: 96.8 us of 1 pF between them, the
    # pedestal of -5 mV in both samples
    firsts = 1.6 - 5e-3 - CURRENTS * 3.2e-6 / 1e-12
    holds  = 1.6 - 5e-3 - CURRENTS * 100e-6 / 1e-12
    row = records.linearity(CURRENTS, 96.8e-6, firsts, holds, clip_level=0.4)
    assert row["slope_v_per_pc"] == pytest.approx(1.0, rel=1e-6)
    assert row["intercept_mv"] == pytest.approx(0.0, abs=1e-6)
    # the interval of the single sample would read the slope 3.2 % low
    assert records.linearity(CURRENTS, 100e-6, firsts, holds, clip_level=0.4)["slope_v_per_pc"] == pytest.approx(
        0.968, rel=1e-6)
    # first and hold swapped give a negative slope
    assert records.linearity(CURRENTS, 96.8e-6, holds, firsts, clip_level=0.4)["slope_v_per_pc"] < 0


def test_noise_statistics_known_answer():
    draws = np.random.default_rng(3).normal(1.8, 0.4e-3, 5000)
    row = records.noise_statistics(draws, 0.4e-3)
    assert row["rms_mv"] == pytest.approx(0.4, rel=0.05)
    assert abs(row["skew"]) < 0.1 and abs(row["kurtosis"]) < 0.2


@pytest.mark.parametrize("holds", [np.full(500, 1.8), np.full(10, 1.8)])
def test_noise_statistics_reject_a_silent_or_short_record(holds):
    with pytest.raises(BenchError):
        records.noise_statistics(holds, 0.4e-3)


GOOD = ("# note\nvref_v 1.6\nswing_min_v 0.1\nnoise_reset_v 3e-4\nnoise_integrate 1e-6 2e-4\n"
        "noise_integrate 1e-4 3e-5\nnoise_integrate_10p 1e-6 1e-4\nfollower 0 1\nfollower 1 2\n")


def test_read_parameters(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(GOOD)
    values, follower, poles = records.read_parameters(path)
    assert values["swing_min_v"] == 0.1 and follower.shape == (2, 2)
    assert poles == [(1e-6, 2e-4), (1e-4, 3e-5)]
    with pytest.raises(BenchError):
        records.read_parameters(tmp_path / "none.txt")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("follower 1 2\n", "follower 0 1 2\n"),
    lambda text: text.replace("swing_min_v 0.1\n", ""),
    lambda text: text.replace("noise_reset_v 3e-4\n", ""),
    lambda text: text.replace("noise_integrate 1e-6 2e-4\nnoise_integrate 1e-4 3e-5\n", ""),
    lambda text: text.replace("noise_integrate 1e-6 2e-4", "noise_integrate 1e-6"),
    lambda text: text.replace("noise_integrate 1e-6 2e-4", "noise_integrate 1e-6 x"),
])
def test_read_parameters_rejects_a_missing_or_garbled_line(tmp_path, change):
    path = tmp_path / "p.txt"
    path.write_text(change(GOOD))
    assert path.read_text() != GOOD
    with pytest.raises(BenchError):
        records.read_parameters(path)


def test_expected_noise_known_answer(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text(GOOD)
    values, follower, poles = records.read_parameters(path)
    single, cds = records.expected_noise(values, follower, poles)

    def integrate(interval):
        return 2 * 2e-4**2 * (1 - math.exp(-interval / 1e-6)) + 2 * 3e-5**2 * (1 - math.exp(-interval / 1e-4))

    # follower slope 1; the frozen term only in the single sample
    assert single == pytest.approx(math.sqrt(3e-4**2 + integrate(100e-6)), rel=1e-9)
    assert cds == pytest.approx(math.sqrt(integrate(96.8e-6)), rel=1e-9)
    # a follower of gain 0.8 scales both
    scaled = records.expected_noise(values, np.array([[0.0, 0.0], [2.0, 1.6]]), poles)
    assert scaled == pytest.approx((0.8 * single, 0.8 * cds), rel=1e-9)


def test_corner_temperatures():
    assert records.corner_temperatures() == {"typical": 27.0, "slow": 70.0, "slow_cold": 0.0, "fast": 0.0}


def test_follower_extends_its_end_lines_as_the_model():
    follower = np.array([[0.3, 1.1], [0.4, 1.2], [1.0, 1.7]])
    assert records.follower_at(0.1, follower) == pytest.approx(0.9)
    assert records.follower_at(0.7, follower) == pytest.approx(1.45)
    assert records.follower_at(1.2, follower) == pytest.approx(1.7 + 0.2 * 0.5 / 0.6)


# ----------------------------------------------------------------------------
# Records through the model
# ----------------------------------------------------------------------------

def records_folder(tmp_path):
    """One corner's parameters: the ideal file with a pedestal and noise."""
    text = (ROOT / "tests/cases/model_ideal.txt").read_text()
    for old, new in [("pedestal_v            0", "pedestal_v            -5e-3"),
                     ("noise_reset_v         0", "noise_reset_v         3e-4"),
                     ("noise_integrate       1e-06  0", "noise_integrate       1e-06  2e-4")]:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "records/typical").mkdir(parents=True)
    (tmp_path / "records/typical/model_params.txt").write_text(text)
    return tmp_path / "records"


def test_linearity_record_reads_single_and_cds(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "CORNERS", ("typical",))
    monkeypatch.setattr(records, "PERIODS", (1000,))
    monkeypatch.setattr(records, "CURRENTS", np.linspace(1e-9, 10e-9, 10))
    row, = records.linearity_record(records_folder(tmp_path), tmp_path / "runs")
    # the pedestal adds to the single sample's step and cancels in the CDS result
    assert row["single"]["slope_v_per_pc"] == pytest.approx(1.0, rel=1e-6)
    assert row["single"]["intercept_mv"] == pytest.approx(5.0, abs=1e-3)
    assert row["cds"]["slope_v_per_pc"] == pytest.approx(1.0, rel=1e-6)
    assert row["cds"]["intercept_mv"] == pytest.approx(0.0, abs=1e-3)
    # 10 nA takes the single sample to 0.595 V, above the 0.4 V limit
    assert (row["single"]["inside"], row["single"]["clipped"]) == (10, 0)
    page = records.linearity_page([row], "records.py linearity")
    assert "2.2 CDS result" in page


def test_noise_record_reads_single_and_cds(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "CORNERS", ("typical",))
    monkeypatch.setattr(records, "NOISE_CYCLES", 800)
    row, = records.noise_record(records_folder(tmp_path), tmp_path / "runs")
    # one pole of 1 us: 2 sigma^2 at any interval of the record; the frozen term in the single sample only
    assert row["single"]["expected_mv"] == pytest.approx(math.hypot(0.3, 0.2 * math.sqrt(2)), rel=1e-6)
    assert row["cds"]["expected_mv"] == pytest.approx(0.2 * math.sqrt(2), rel=1e-6)
    assert row["single"]["rms_mv"] == pytest.approx(row["single"]["expected_mv"], rel=0.08)
    assert row["cds"]["rms_mv"] == pytest.approx(row["cds"]["expected_mv"], rel=0.08)
    assert "CDS" in records.noise_page([row], "records.py noise")
