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
# CDS result and the 10 pF range
# ----------------------------------------------------------------------------

def cds_case(tmp_path, intercept, bow=0.0, gain=1.0, base="channel_bow_low.txt"):
    """The case with its CDS results replaced by gain·I·T'/Cf + intercept, bowed at 4 nA."""
    lines = [line for line in (CASES / base).read_text().splitlines() if not line.startswith("cds_")]
    for k, current in enumerate((0.5e-9, 1e-9, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9), start=1):
        value = gain * current * 9.68e-5 / 1e-12 + intercept + (bow if k == 4 else 0.0)
        lines.append(f"cds_{k} {value:.9f}")
    (tmp_path / "channel_meas.txt").write_text("\n".join(lines) + "\n")


def test_cds_figures_of_a_known_line(tmp_path):
    done, figures = run(tmp_path, "channel_bow_low.txt")
    assert done.returncode == 0, done.stderr
    assert figures["cds_zero_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["cds_step_v"] == pytest.approx(10e-9 * 9.68e-5 / 1e-12 * 0.99 + 0.0004, abs=1e-8)
    assert figures["cds_inl_mv"] == pytest.approx(0.0, abs=1e-5)
    assert figures["cds_gain_error_pct"] == pytest.approx(-1.0, abs=1e-5)


@pytest.mark.parametrize("intercept", [0.6e-3, -0.6e-3])
def test_cds_zero_is_the_magnitude_of_either_sign(tmp_path, intercept):
    cds_case(tmp_path, intercept, gain=2.0)
    done, figures = run(tmp_path, None)
    assert done.returncode == 0, done.stderr
    assert figures["cds_zero_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["cds_gain_error_pct"] == pytest.approx(100.0, abs=1e-5)


@pytest.mark.parametrize("bow", [0.7e-3, -0.7e-3])
def test_cds_inl_takes_a_bow_of_either_sign(tmp_path, bow):
    cds_case(tmp_path, 0.0, bow=bow)
    done, figures = run(tmp_path, None)
    assert figures["cds_inl_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["inl_mv"] == pytest.approx(1.2, abs=1e-3)


def test_ten_picofarad_range_scales_currents_and_cf(tmp_path):
    text = (CASES / "channel_bow_low.txt").read_text()
    for k in range(1, 8):
        old = next(line for line in text.splitlines() if line.startswith(f"current_{k} "))
        text = text.replace(old, f"current_{k} {float(old.split()[1]) * 10:.6e}")
    text = text.replace("range10 0", "range10 1").replace("cf_replica 1.0e-12", "cf_replica 1.0e-11")
    (tmp_path / "channel_meas.txt").write_text(text)
    done, figures = run(tmp_path, None)
    assert done.returncode == 0, done.stderr
    assert figures["step_100na_v"] == pytest.approx(0.993, abs=1e-6)
    assert figures["step_5na_v"] == pytest.approx(0.0525, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["pedestal_mv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("old, new, words", [
    ("range10 0",    "range10 2",     "not 0 or 1"),
    ("range10 0",    "range10 1",     "not the expected"),
    ("t_cds 9.68e-05", "t_cds 1.2e-04", "CDS interval"),
])
def test_range_or_cds_interval_wrong_fails(tmp_path, old, new, words):
    (tmp_path / "channel_meas.txt").write_text((CASES / "channel_bow_low.txt").read_text().replace(old, new))
    done, _ = run(tmp_path, None)
    assert done.returncode != 0
    assert words in done.stderr


def test_missing_cds_result_fails(tmp_path):
    lines = (CASES / "channel_bow_low.txt").read_text().splitlines()
    (tmp_path / "channel_meas.txt").write_text("\n".join(l for l in lines if not l.startswith("cds_3 ")) + "\n")
    done, _ = run(tmp_path, None)
    assert done.returncode != 0
    assert "cds_3" in done.stderr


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
