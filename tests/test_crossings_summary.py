# ============================================================================
# test_crossings_summary.py  tests of the crossing table script
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

import summary  # noqa: E402


def test_figures_of_one_bench(tmp_path):
    log = tmp_path / "slow_hot_bcs.ota_dc.log"
    log.write_text("ota_dc slow_hot_bcs: gain_min_db=86.434, gain_wide_db=69.018, out_low_v=0.44505\n"
                   "row ota_gain, met on the schematic: 86.4344 dB (at least 70) at slow_hot_bcs\n")
    figures = summary.read_log(log, "ota_dc", "slow_hot_bcs")
    assert figures == {"gain_min_db": 86.434, "gain_wide_db": 69.018, "out_low_v": 0.44505}


def test_settings_and_a_cut_line(tmp_path):
    log = tmp_path / "slow_cold.leak.log"
    log.write_text("leak slow_cold temp=70: leak_pa=0.013258, readback_pa=0.50014 and 6 more\n")
    assert summary.read_log(log, "leak", "slow_cold", "temp=70") == {"leak_pa": 0.013258, "readback_pa": 0.50014}


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_the_line_of_the_settings_is_taken_in_either_order(tmp_path, first, second):
    lines = ["noise slow_cold temp=70: out_noise_mv=0.378\n", "noise slow_cold range10=1 temp=70: out_noise_mv=0.131\n"]
    log = tmp_path / "slow_cold.noise.log"
    log.write_text(lines[first] + lines[second])
    assert summary.read_log(log, "noise", "slow_cold", "temp=70") == {"out_noise_mv": 0.378}
    assert summary.read_log(log, "noise", "slow_cold", "range10=1 temp=70") == {"out_noise_mv": 0.131}
    with pytest.raises(summary.SummaryError, match="no figures"):
        summary.read_log(log, "noise", "slow_cold")


def test_other_corner_is_not_taken(tmp_path):
    log = tmp_path / "slow_cold.leak.log"
    log.write_text("leak fast temp=70: leak_pa=0.5\n")
    with pytest.raises(summary.SummaryError, match="no figures"):
        summary.read_log(log, "leak", "slow_cold", "temp=70")


@pytest.mark.parametrize("text, words", [("noise slow_cold: out_noise_mv=abc\n", "not a number"),
                                         ("noise slow_cold: out_noise_mv 0.4\n", "no figure")])
def test_garbled_figure_fails(tmp_path, text, words):
    log = tmp_path / "slow_cold.noise.log"
    log.write_text(text)
    with pytest.raises(summary.SummaryError, match=words):
        summary.read_log(log, "noise", "slow_cold")


def test_missing_logs_are_counted(tmp_path):
    (tmp_path / "slow_cold.leak.log").write_text("leak slow_cold temp=70: leak_pa=0.0021\n")
    text, missing = summary.table(tmp_path)
    assert "0.0021" in text
    assert missing == sum(len(names) for _, _, names in summary.SHOWN) * 4 - 1
    assert summary.main(["summary.py", str(tmp_path)]) == 1


def test_figures_cut_from_the_line_come_from_post_log(tmp_path):
    (tmp_path / "slow_cold.channel.log").write_text("channel slow_cold: open1=2.45, close1=2.40 and 40 more\n")
    run = tmp_path / "slow_cold.channel/spec/channel/slow_cold"
    run.mkdir(parents=True)
    (run / "post.log").write_text("inl_mv = 0.0363\nfs_step_v = 0.9004\n")
    text, _ = summary.table(tmp_path)
    assert "0.0363" in text and "0.9004" in text


def test_post_log_of_the_settings_is_taken(tmp_path):
    for run, value in (("slow_cold_temp_70", "0.378"), ("slow_cold_range10_1_temp_70", "0.131")):
        folder = tmp_path / "slow_cold.noise/spec/noise" / run
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"out_noise_mv = {value}\n")
    assert summary.post_figures(tmp_path, "noise", "slow_cold", "temp=70") == {"out_noise_mv": 0.378}
    assert summary.post_figures(tmp_path, "noise", "slow_cold", "range10=1 temp=70") == {"out_noise_mv": 0.131}
    assert summary.post_figures(tmp_path, "noise", "fast", "temp=70") == {}


@pytest.mark.parametrize("text, words", [("inl_mv = abc\n", "not a number"), ("inl_mv 0.1\n", "no figure")])
def test_garbled_post_log_fails(tmp_path, text, words):
    run = tmp_path / "slow_cold.channel/spec/channel/slow_cold"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    with pytest.raises(summary.SummaryError, match=words):
        summary.post_figures(tmp_path, "channel", "slow_cold")
