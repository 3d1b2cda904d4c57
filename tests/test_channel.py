# ============================================================================
# test_channel.py  tests of the channel measurement script
# ============================================================================

import shutil
from pathlib import Path

import pytest

from script_run import run_script

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "channel.py"


def run(tmp_path, case, log="channel_run.log"):
    if case:
        shutil.copy(CASES / case, tmp_path / "channel_meas.txt")
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    return run_script(SCRIPT, tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["channel_bow_low.txt", "channel_bow_high.txt"])
def test_inl_takes_the_larger_bow_in_either_place(tmp_path, case):
    done, figures = run(tmp_path, case)
    assert done.returncode == 0, done.stderr
    assert figures["inl_mv"] == pytest.approx(1.2, abs=1e-3)


def test_step_power_and_monotonic(tmp_path):
    done, figures = run(tmp_path, "channel_bow_low.txt")
    assert figures["fs_step_v"] == pytest.approx(0.993, abs=1e-6)
    assert figures["step_0p5na_v"] == pytest.approx(0.0525, abs=1e-6)
    assert figures["step_4na_v"] == pytest.approx(0.4002, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(82e-6 * 3.3e3 + 4e-6 * 1.2e3, rel=1e-4)
    assert figures["monotonic"] == 1


def test_pedestal_and_gain_error(tmp_path):
    done, figures = run(tmp_path, "channel_bow_low.txt")
    assert figures["pedestal_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(-1.0, abs=1e-6)


def test_gain_error_uses_the_corner_cf(tmp_path):
    text = (CASES / "channel_bow_low.txt").read_text().replace("cf_replica 1.0e-12", "cf_replica 0.9e-12")
    (tmp_path / "channel_meas.txt").write_text(text)
    done, figures = run(tmp_path, None)
    assert done.returncode == 0, done.stderr
    assert figures["gain_error_pct"] == pytest.approx((0.99 * 0.9 - 1) * 100, abs=1e-6)


def test_rising_output_gives_negative_step(tmp_path):
    done, figures = run(tmp_path, "channel_rising.txt")
    assert done.returncode == 0, done.stderr
    assert figures["fs_step_v"] == pytest.approx(-0.993, abs=1e-6)
    assert figures["monotonic"] == 0
    assert figures["inl_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["pedestal_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(-199.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    (None,                        "missing"),
    ("channel_no_step5.txt",      "step_5"),
    ("channel_garbled.txt",       "not a number"),
    ("channel_wrong_current.txt", "not the expected"),
])
def test_bad_input_fails(tmp_path, case, words):
    done, figures = run(tmp_path, case)
    assert done.returncode != 0
    assert words in done.stderr
    assert not figures


def test_drawn_current_with_wrong_sign_fails(tmp_path):
    text = (CASES / "channel_bow_low.txt").read_text().replace("ivdd_avg 8.2e-05", "ivdd_avg -8.2e-05")
    (tmp_path / "channel_meas.txt").write_text(text)
    done, _ = run(tmp_path, None)
    assert done.returncode != 0
    assert "sign" in done.stderr


@pytest.mark.parametrize("old, new, words", [
    ("t_int 1.0e-04",      "t_int 1.0e-02",      "integration time"),
    ("cf_replica 1.0e-12", "cf_replica 1.0e-15", "Cf replica"),
])
def test_time_or_cf_far_off_fails(tmp_path, old, new, words):
    (tmp_path / "channel_meas.txt").write_text((CASES / "channel_bow_low.txt").read_text().replace(old, new))
    done, _ = run(tmp_path, None)
    assert done.returncode != 0
    assert words in done.stderr


def test_name_given_twice_fails(tmp_path):
    text = (CASES / "channel_bow_low.txt").read_text() + "step_2 0.1\n"
    (tmp_path / "channel_meas.txt").write_text(text)
    done, _ = run(tmp_path, None)
    assert done.returncode != 0
    assert "twice" in done.stderr


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

def test_cpu_time_is_the_last_rusage_line(tmp_path):
    done, figures = run(tmp_path, "channel_bow_low.txt")
    assert done.returncode == 0, done.stderr
    assert figures["cpu_s"] == pytest.approx(412.5)


@pytest.mark.parametrize("log, words", [(None, "missing"), ("channel_run_no_time.log", "no 'Total analysis time'"),
                                        ("channel_run_garbled_time.log", "not a number")])
def test_bad_log_fails(tmp_path, log, words):
    done, _ = run(tmp_path, "channel_bow_low.txt", log)
    assert done.returncode != 0
    assert words in done.stderr
