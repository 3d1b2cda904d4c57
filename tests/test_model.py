# ============================================================================
# test_model.py  tests of the channel model and its bench script
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from readout import BenchError  # noqa: E402

IDEAL = CASES / "model_ideal.txt"


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def ideal_values():
    values, follower = {}, []
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "follower":
            follower.append((float(words[1]), float(words[2])))
        else:
            values[words[0]] = float(words[1])
    return values, follower


def parameters(folder, follower=None, **changes):
    values, ideal_follower = ideal_values()
    values.update(changes)
    path = folder / "params.txt"
    model.write_parameters(path, values, follower or ideal_follower)
    return path


def hold(folder, params, currents=(5e-9,), **settings):
    return [row[3] for row in model.run_model(folder, params, list(currents), settings.pop("temperature", 27.0),
                                              **settings)]


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def test_ideal_model_gives_i_t_over_cf(tmp_path):
    held = hold(tmp_path, IDEAL, currents=(5e-9, 10e-9, 1e-9))
    assert held == pytest.approx([1.1, 0.6, 1.5], abs=1e-6)


def test_swing_limit_clips(tmp_path):
    assert hold(tmp_path, IDEAL, currents=(20e-9,)) == pytest.approx([0.4], abs=1e-9)


def test_period_sets_integration_time(tmp_path):
    rows = model.run_model(tmp_path, IDEAL, [5e-9], 27.0, period=500)
    assert rows[0][1] == pytest.approx(50e-6, abs=1e-9)
    assert rows[0][3] == pytest.approx(1.35, abs=1e-6)


def test_lag_delays_the_ramp(tmp_path):
    # I·tau/Cf = 5 nA · 1 us / 1 pF above the ideal level
    held = hold(tmp_path, parameters(tmp_path, lag_s=1e-6))
    assert held[0] == pytest.approx(1.105, abs=20e-6)


def test_pedestal_and_leak_add_with_their_signs(tmp_path):
    assert hold(tmp_path, parameters(tmp_path, pedestal_v=-5e-3))[0] == pytest.approx(1.095, abs=1e-6)
    # 1 nA of leakage adds to 5 nA
    assert hold(tmp_path, parameters(tmp_path, leak_a=1e-9))[0] == pytest.approx(1.0, abs=1e-6)


def test_offset_against_code_and_temperature(tmp_path):
    params = parameters(tmp_path, offset32_v=1e-3, offset32_tc_v_per_k=1e-5, code_step_v=-2.5e-4,
                        code_step_tc_v_per_k=-1e-6)
    # code 40 at 27 C: 1 mV + 8 · -0.25 mV
    assert model.run_model(tmp_path, params, [0.0], 27.0, trim=40)[0][2] == pytest.approx(1.599, abs=1e-6)
    # code 24 at 67 C: 1.4 mV + (-8) · (-0.29 mV)
    assert model.run_model(tmp_path, params, [0.0], 67.0, trim=24)[0][2] == pytest.approx(1.60372, abs=1e-6)


def test_follower_curve_maps_out_to_aout(tmp_path):
    params = parameters(tmp_path, follower=[(0.0, 1.0), (1.0, 1.9), (2.0, 2.7)])
    rows = model.run_model(tmp_path, params, [5e-9], 27.0)
    assert rows[0][2] == pytest.approx(2.7 - 0.4 * 0.8, abs=1e-6)
    assert rows[0][3] == pytest.approx(1.9 + 0.1 * 0.8, abs=1e-6)


def test_recovery_after_clipping(tmp_path):
    # a railed cycle, then a zero one: the reset brings the level back
    rows = model.run_model(tmp_path, parameters(tmp_path, recovery_s=0.2e-6), [30e-9, 0.0], 27.0)
    assert rows[0][3] == pytest.approx(0.4, abs=1e-9)
    assert rows[1][2] == pytest.approx(1.6, abs=1e-6)


def test_noise_is_seeded_and_of_its_rms(tmp_path):
    params = parameters(tmp_path, noise_reset_v=1e-3)
    first  = np.array(hold(tmp_path, params, currents=[0.0] * 400, noise=1, seed=5, period=20))
    second = np.array(hold(tmp_path, params, currents=[0.0] * 400, noise=1, seed=5, period=20))
    assert np.array_equal(first, second)
    assert np.std(first) == pytest.approx(1e-3, rel=0.15)
    assert abs(np.mean(first) - 1.6) < 0.2e-3


@pytest.mark.parametrize("text, message", [
    ("cf_f 1e-12\n", "lacks"),
    ("vref_v 1.6\nvref_v 1.6\n", "twice"),
    ("gain_v 1\n", "unknown"),
    ("vref_v one\n", "not 'name value'"),
])
def test_bad_parameter_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        model.run_model(tmp_path, path, [5e-9], 27.0)
    assert message in (tmp_path / "kerint_model_tb.log").read_text()


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model.run_model(tmp_path, tmp_path / "none.txt", [5e-9], 27.0)


# ----------------------------------------------------------------------------
# Parameters from the block runs
# ----------------------------------------------------------------------------

def steps_table(pedestal=-5e-3, cf=1e-12, lag=0.9e-6, recovery=0.2e-6, current=8e-9, level=1.6):
    times = model.STEPS
    time  = np.arange(0, times["stop"], 10e-9)
    edges = [times["open_zero"], times["close_zero"], times["open_ramp"], times["close_ramp"]]
    reset = np.where((time >= edges[0]) & (time < edges[1]) | (time >= edges[2]) & (time < edges[3]), 0.0, 1.2)
    out   = np.full_like(time, level)
    first = (time >= edges[0]) & (time < edges[1])
    out[first] += pedestal
    ramp = (time >= edges[2]) & (time < edges[3])
    since = time[ramp] - edges[2]
    out[ramp] = level + pedestal - current / cf * (since - lag * (1 - np.exp(-since / lag)))
    step = level + pedestal - current / cf * (edges[3] - edges[2] - lag)
    after = time >= edges[3]
    out[after] = level + (step - level) * np.exp(-(time[after] - edges[3]) / recovery)
    return np.column_stack([time, out, reset])


def test_step_terms_known_answer():
    terms = model.step_terms(steps_table(), 0.6, 8e-9, 0.0)
    assert terms["pedestal_v"] == pytest.approx(-5e-3, rel=1e-3)
    assert terms["cf_f"] == pytest.approx(1e-12, rel=1e-3)
    assert terms["lag_s"] == pytest.approx(0.9e-6, rel=0.02)
    assert terms["recovery_s"] == pytest.approx(0.2e-6, rel=0.1)


def test_step_terms_follow_their_inputs():
    terms = model.step_terms(steps_table(pedestal=4e-3, cf=2e-12, lag=0.3e-6, recovery=0.5e-6), 0.6, 8e-9, 0.0)
    assert terms["pedestal_v"] == pytest.approx(4e-3, rel=1e-3)
    assert terms["cf_f"] == pytest.approx(2e-12, rel=1e-3)
    assert terms["lag_s"] == pytest.approx(0.3e-6, rel=0.05)
    assert terms["recovery_s"] == pytest.approx(0.5e-6, rel=0.1)


def test_step_terms_reject_a_rising_ramp():
    with pytest.raises(BenchError):
        model.step_terms(steps_table(current=-8e-9), 0.6, 8e-9, 0.0)


def test_step_terms_need_two_openings():
    table = steps_table()
    table[table[:, 0] < model.STEPS["close_zero"], 2] = 1.2
    with pytest.raises(BenchError):
        model.step_terms(table, 0.6, 8e-9, 0.0)


def test_step_terms_need_a_settled_reset():
    table = steps_table(recovery=20e-6)
    with pytest.raises(BenchError):
        model.step_terms(table, 0.6, 8e-9, 0.0)


def offset_rows(base=1e-3, base_tc=2e-6, step=-2.5e-4, step_tc=-5e-7):
    return [(temp, code, base + base_tc * (temp - 27) + (code - 32) * (step + step_tc * (temp - 27)))
            for temp in model.TEMPERATURES for code in model.CODES]


def test_offset_terms_known_answer():
    terms = model.offset_terms(offset_rows())
    assert terms["offset32_v"] == pytest.approx(1e-3, abs=1e-12)
    assert terms["offset32_tc_v_per_k"] == pytest.approx(2e-6, abs=1e-13)
    assert terms["code_step_v"] == pytest.approx(-2.5e-4, abs=1e-12)
    assert terms["code_step_tc_v_per_k"] == pytest.approx(-5e-7, abs=1e-13)


def test_offset_terms_need_every_code_and_temperature():
    with pytest.raises(BenchError):
        model.offset_terms(offset_rows()[:-1])
    with pytest.raises(BenchError):
        model.offset_terms(offset_rows() + offset_rows()[:1])


def test_read_offsets_counts_rows():
    text = "".join(f"offset_row {t:g} {c} {o * 1e6:g}\n" for t, c, o in offset_rows())
    assert len(model.read_offsets(text)) == 9
    with pytest.raises(BenchError):
        model.read_offsets(text.split("\n", 1)[1])


def swing_table(reverse=False):
    sweep = np.arange(1.57, 1.63, 0.0002)
    out   = np.clip(1.6 - 1e4 * (sweep - 1.6), 0.1, 3.0)
    leak  = 1e-14 + 1e-12 * (sweep - 1.6)
    return np.column_stack([sweep, out, leak])


def test_swing_and_leak_known_answer():
    lowest, leak = model.swing_and_leak(swing_table(), 1.35)
    assert lowest == pytest.approx(0.1)
    # out = 1.35 V at sum = 1.600025 V
    assert leak == pytest.approx(1e-14 + 1e-12 * 25e-6, rel=1e-6)


def test_swing_sweep_must_cross_the_level():
    table = swing_table()
    table[:, 1] = np.clip(table[:, 1], 1.4, 3.0)
    with pytest.raises(BenchError):
        model.swing_and_leak(table, 1.35)


def test_follower_curve_must_rise():
    curve = np.column_stack([np.linspace(0.3, 2.0, 5), [1, 1.2, 1.1, 1.5, 1.7]])
    with pytest.raises(BenchError):
        model.follower_curve(curve)


def test_write_parameters_needs_every_name(tmp_path):
    values, follower = ideal_values()
    del values["lag_s"]
    with pytest.raises(BenchError):
        model.write_parameters(tmp_path / "p.txt", values, follower)


# ----------------------------------------------------------------------------
# Compared cycle
# ----------------------------------------------------------------------------

def test_agreement_in_percent_of_full_scale():
    assert model.agreement(1.10, 1.09) == pytest.approx(1.0)
    assert model.agreement(1.09, 1.10) == pytest.approx(1.0)


def test_cycle_times_of_the_sequencer():
    opened, shunt, held = model.cycle_times()
    assert held - opened == pytest.approx(100e-6)
    assert shunt - opened == pytest.approx(0.2e-6)


def test_pwl_flips_at_each_edge():
    assert model.pwl([1e-6, 2e-6], 1, 1.2) == "0 1.2 1e-06 1.2 1.002e-06 0 2e-06 0 2.002e-06 1.2"


def test_read_measures_needs_every_name():
    text = "model_t_int = 1e-4\nmodel_aout_hold = 1.8\n"
    assert model.read_measures(text, ["t_int", "aout_hold"]) == {"t_int": 1e-4, "aout_hold": 1.8}
    with pytest.raises(BenchError):
        model.read_measures(text, ["t_int", "aout_reset"])
    with pytest.raises(BenchError):
        model.read_measures("model_t_int = nan_x\n", ["t_int"])


def test_read_cycles_counts_lines():
    line = "cycle 1 current 5e-09 t_int_ns 100000.000 aout_reset 1.6 aout_hold 1.1\n"
    assert model.read_cycles(line, 1) == [(5e-9, pytest.approx(100e-6), 1.6, 1.1)]
    with pytest.raises(BenchError):
        model.read_cycles(line, 2)
    with pytest.raises(BenchError):
        model.read_cycles(line.replace("1.1", "x.1"), 1)
