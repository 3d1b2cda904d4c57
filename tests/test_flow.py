# ============================================================================
# test_flow.py  tests of the flow script's reading of reports
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run_flow.py"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import BenchError  # noqa: E402

ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC       = (CASES / "flow_route_drc.rpt").read_text()


def timing(name):
    return (CASES / f"flow_timing_{name}.log").read_text()


def lay_out(folder, fast="fast"):
    """A finished run as the flow and the timing sessions leave it."""
    logs, reports, _ = run_flow.flow_folders(folder)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route_antenna.rpt", reports / "drt_antennas.log")
    shutil.copy(CASES / "flow_timing_slow.log", folder / "timing_slow.log")
    shutil.copy(CASES / f"flow_timing_{fast}.log", folder / "timing_fast.log")
    return logs, reports


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_last_routing_counts():
    # 3 from the second routing, not 45 or 0 from the first
    assert run_flow.route_violations(ROUTE_LOG, DRC) == 3
    assert run_flow.antenna_violations(ROUTE_LOG) == 1


def test_slacks_of_one_corner():
    assert run_flow.corner_slacks(timing("slow"), "slow") == pytest.approx((75.51958916, 0.38245985))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(order):
    # setup is worst at slow, hold at fast
    slacks = {corner: run_flow.corner_slacks(timing(corner), corner) for corner in order}
    setup, hold = run_flow.worst(slacks)
    assert setup == pytest.approx(75.5196, abs=1e-4)
    assert hold == pytest.approx(0.0990, abs=1e-4)


def test_negative_hold_keeps_its_sign():
    slacks = {"slow": run_flow.corner_slacks(timing("slow"), "slow"),
              "fast": run_flow.corner_slacks(timing("fast_negative"), "fast")}
    assert run_flow.worst(slacks)[1] == pytest.approx(-0.0213)


def test_figures_of_a_run(tmp_path):
    lay_out(tmp_path)
    figures = run_flow.read_figures(tmp_path)
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == pytest.approx(75.5196, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.0990, abs=1e-4)


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

def test_unfinished_routing_fails():
    cut = ROUTE_LOG[:ROUTE_LOG.rindex("[INFO DRT-0198]")]
    cut = cut[:cut.rindex("[INFO DRT-0198]")]
    with pytest.raises(BenchError, match="never completes"):
        run_flow.route_violations(cut, DRC)
    with pytest.raises(BenchError, match="never completes"):
        run_flow.antenna_violations(cut)


def test_report_and_log_must_agree():
    with pytest.raises(BenchError, match="lists 0"):
        run_flow.route_violations(ROUTE_LOG, "")


def test_garbled_count_fails():
    with pytest.raises(BenchError, match="not a count"):
        run_flow.route_violations(ROUTE_LOG.replace("violations = 3.", "violations = three."), DRC)


def test_no_antenna_check_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-" not in line)
    with pytest.raises(BenchError, match="no antenna check"):
        run_flow.antenna_violations(log)


@pytest.mark.parametrize("name, words", [("unconstrained", "not that of a constrained path"),
                                         ("no_hold", "lacks hold_slack_ns"),
                                         ("no_unit", "time unit")])
def test_garbled_timing_fails(name, words):
    with pytest.raises(BenchError, match=words):
        run_flow.corner_slacks(timing(name), "fast")


def test_wrong_corner_fails():
    with pytest.raises(BenchError, match="of corner 'slow'"):
        run_flow.corner_slacks(timing("slow"), "fast")


@pytest.mark.parametrize("missing", ["5_2_route.log", "5_route_drc.rpt", "drt_antennas.log", "timing_fast.log"])
def test_missing_report_fails(tmp_path, missing):
    logs, reports = lay_out(tmp_path)
    for folder in (logs, reports, tmp_path):
        (folder / missing).unlink(missing_ok=True)
    with pytest.raises(BenchError, match="missing"):
        run_flow.read_figures(tmp_path)


def test_script_without_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "nowhere")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
