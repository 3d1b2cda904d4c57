# ============================================================================
# test_model.py  tests of the channel model and its bench script
# ============================================================================

import math
import re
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
    values, follower, poles = {}, [], {0: [], 1: []}
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "follower":
            follower.append((float(words[1]), float(words[2])))
        elif words[0] in model.POLES.values():
            poles[words[0] == "noise_integrate_10p"].append((float(words[1]), float(words[2])))
        else:
            values[words[0]] = float(words[1])
    return values, follower, poles


def parameters(folder, follower=None, poles=None, **changes):
    values, ideal_follower, ideal_poles = ideal_values()
    values.update(changes)
    path = folder / "params.txt"
    model.write_parameters(path, values, follower or ideal_follower, {**ideal_poles, **(poles or {})})
    return path


def cycles(folder, params, currents=(5e-9,), **settings):
    return model.run_model(folder, params, list(currents), settings.pop("temperature", 27.0), **settings)


def hold(folder, params, currents=(5e-9,), **settings):
    return [row.aout_hold for row in cycles(folder, params, currents, **settings)]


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
    assert rows[0].t_int == pytest.approx(50e-6, abs=1e-9)
    assert rows[0].t_first == pytest.approx(3.2e-6, abs=1e-9)
    assert rows[0].aout_hold == pytest.approx(1.35, abs=1e-6)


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
    assert model.run_model(tmp_path, params, [0.0], 27.0, trim=40)[0].aout_reset == pytest.approx(1.599, abs=1e-6)
    # code 24 at 67 C: 1.4 mV + (-8) · (-0.29 mV)
    assert model.run_model(tmp_path, params, [0.0], 67.0, trim=24)[0].aout_reset == pytest.approx(1.60372, abs=1e-6)


def test_follower_curve_maps_out_to_aout(tmp_path):
    params = parameters(tmp_path, follower=[(0.0, 1.0), (1.0, 1.9), (2.0, 2.7)])
    rows = model.run_model(tmp_path, params, [5e-9], 27.0)
    assert rows[0].aout_reset == pytest.approx(2.7 - 0.4 * 0.8, abs=1e-6)
    assert rows[0].aout_hold == pytest.approx(1.9 + 0.1 * 0.8, abs=1e-6)


def test_recovery_after_clipping(tmp_path):
    # a railed cycle, then a zero one: the reset brings the level back
    rows = model.run_model(tmp_path, parameters(tmp_path, recovery_s=0.2e-6), [30e-9, 0.0], 27.0)
    assert rows[0].aout_hold == pytest.approx(0.4, abs=1e-9)
    assert rows[1].aout_reset == pytest.approx(1.6, abs=1e-6)


def test_noise_is_seeded_and_of_its_rms(tmp_path):
    params = parameters(tmp_path, noise_reset_v=1e-3)
    first  = np.array(hold(tmp_path, params, currents=[0.0] * 400, noise=1, seed=5, period=20))
    second = np.array(hold(tmp_path, params, currents=[0.0] * 400, noise=1, seed=5, period=20))
    assert np.array_equal(first, second)
    assert np.std(first) == pytest.approx(1e-3, rel=0.15)
    assert abs(np.mean(first) - 1.6) < 0.2e-3


# ----------------------------------------------------------------------------
# 10 pF range
# ----------------------------------------------------------------------------

def test_10p_range_integrates_on_its_own_cf(tmp_path):
    # 50 nA for 100 us on 10 pF, and on 20 pF
    assert hold(tmp_path, IDEAL, currents=(50e-9,), range10=1) == pytest.approx([1.1], abs=1e-6)
    assert hold(tmp_path, parameters(tmp_path, cf_10p_f=2e-11), currents=(50e-9,),
                range10=1) == pytest.approx([1.35], abs=1e-6)
    # the 1 pF range keeps its own Cf
    assert hold(tmp_path, parameters(tmp_path, cf_10p_f=2e-11)) == pytest.approx([1.1], abs=1e-6)


def test_10p_pedestal_and_lag_are_its_own(tmp_path):
    params = parameters(tmp_path, pedestal_10p_v=-3e-3, lag_10p_s=0.5e-6, pedestal_v=2e-3, lag_s=2e-6)
    # 1.1 V less 3 mV of pedestal, plus I·tau/Cf = 50 nA · 0.5 us / 10 pF of lag
    assert hold(tmp_path, params, currents=(50e-9,), range10=1)[0] == pytest.approx(1.0995, abs=20e-6)
    # 1 pF: 1.1 V plus 2 mV, plus 5 nA · 2 us / 1 pF
    assert hold(tmp_path, params)[0] == pytest.approx(1.112, abs=20e-6)


def test_10p_recovery_is_its_own(tmp_path):
    # the 50 nA cycle leaves 1.6 - 50 nA · 103.4 us / 10 pF as the reset begins,
    # 3.4 us of hold and gap after the 100 us; 12.8 us of reset at 4 us
    start = 1.6 - 50e-9 * 103.4e-6 / 1e-11
    expected = 1.6 + (start - 1.6) * math.exp(-12.8 / 4)
    rows = cycles(tmp_path, parameters(tmp_path, recovery_10p_s=4e-6), (50e-9, 0.0), range10=1)
    assert rows[1].aout_reset == pytest.approx(expected, abs=10e-6)
    rows = cycles(tmp_path, parameters(tmp_path, recovery_s=4e-6), (50e-9, 0.0), range10=1)
    assert rows[1].aout_reset == pytest.approx(1.6, abs=1e-6)


def test_10p_reset_noise_is_its_own(tmp_path):
    params = parameters(tmp_path, noise_reset_10p_v=1e-3)
    held = np.array(hold(tmp_path, params, currents=[0.0] * 400, noise=1, seed=5, period=20, range10=1))
    assert np.std(held) == pytest.approx(1e-3, rel=0.15)
    held = np.array(hold(tmp_path, params, currents=[0.0] * 50, noise=1, seed=5, period=20))
    assert np.std(held) < 1e-9


# ----------------------------------------------------------------------------
# First sample and interval-weighted noise
# ----------------------------------------------------------------------------

def test_first_sample_32_cycles_after_the_opening(tmp_path):
    # ideal: I·(T - 3.2 us)/Cf between first and hold
    row, = cycles(tmp_path, IDEAL)
    assert row.t_first == pytest.approx(3.2e-6, abs=1e-12)
    assert row.aout_first == pytest.approx(1.6 - 5e-9 * 3.2e-6 / 1e-12, abs=1e-9)
    assert row.aout_first - row.aout_hold == pytest.approx(0.484, abs=1e-9)


def test_cds_cancels_the_pedestal_and_keeps_the_unsettled_lag(tmp_path):
    params = parameters(tmp_path, pedestal_v=-5e-3, lag_s=1e-6)
    row, = cycles(tmp_path, params)
    # the lag's offset I·tau/Cf is e^-3.2 short of settled at first
    assert row.aout_first - row.aout_hold == pytest.approx(0.484 - 5e-3 * math.exp(-3.2), abs=5e-6)


def test_first_sample_is_nan_with_cds_low(tmp_path):
    row, = cycles(tmp_path, IDEAL, period=20, cds=0)
    assert math.isnan(row.aout_first) and math.isnan(row.t_first)
    assert row.aout_hold == pytest.approx(1.6 - 5e-9 * 2e-6 / 1e-12, abs=1e-9)


def test_first_sample_of_a_short_cycle_with_cds(tmp_path):
    # the sequencer stretches the integration to 33 cycles, so first comes before hold
    row, = cycles(tmp_path, IDEAL, period=20)
    assert row.t_first == pytest.approx(3.2e-6, abs=1e-12)
    assert row.t_int == pytest.approx(3.3e-6, abs=1e-12)
    assert row.aout_first - row.aout_hold == pytest.approx(5e-9 * 0.1e-6 / 1e-12, abs=1e-9)


def pole_variance(rms, tau, interval):
    return 2 * rms**2 * (1 - math.exp(-interval / tau))


@pytest.mark.parametrize("range10", [0, 1])
def test_integrate_noise_follows_the_interval(tmp_path, range10):
    # one pole of 1 mV and 100 us; period 100: single sample over 10 us, CDS over 6.8 us
    name = "noise_integrate_10p" if range10 else "noise_integrate"
    params = parameters(tmp_path, poles={range10: [(100e-6, 1e-3)]}, **{model.range_name("noise_reset_v", range10):
                                                                         0.5e-3})
    rows = cycles(tmp_path, params, [0.0] * 1500, noise=1, seed=3, period=100, range10=range10, step_ns=0.0)
    held  = np.array([row.aout_hold for row in rows])
    cds   = np.array([row.aout_first - row.aout_hold for row in rows])
    assert name in params.read_text()
    # the frozen term is in the single sample and cancels in the CDS result
    assert np.std(held) == pytest.approx(math.sqrt(0.5e-3**2 + pole_variance(1e-3, 100e-6, 10e-6)), rel=0.06)
    assert np.std(cds) == pytest.approx(math.sqrt(pole_variance(1e-3, 100e-6, 6.8e-6)), rel=0.06)


def test_integrate_noise_does_not_depend_on_the_tick(tmp_path):
    params = parameters(tmp_path, poles={0: [(2e-6, 1e-3)]})
    ticked   = np.array(hold(tmp_path, params, [0.0] * 600, noise=1, seed=7, period=100, step_ns=100.0))
    unticked = np.array(hold(tmp_path, params, [0.0] * 600, noise=1, seed=8, period=100, step_ns=0.0))
    expected = math.sqrt(pole_variance(1e-3, 2e-6, 10e-6))
    assert np.std(ticked) == pytest.approx(expected, rel=0.08)
    assert np.std(unticked) == pytest.approx(expected, rel=0.08)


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


def ideal_text_without(name):
    return "".join(line + "\n" for line in IDEAL.read_text().splitlines() if not line.startswith(name + " "))


@pytest.mark.parametrize("change, message", [
    (lambda text: ideal_text_without("cf_10p_f"), "lacks cf_10p_f"),
    (lambda text: ideal_text_without("noise_reset_10p_v"), "lacks noise_reset_10p_v"),
    (lambda text: ideal_text_without("noise_integrate_10p"), "lacks noise_integrate_10p"),
    (lambda text: ideal_text_without("noise_integrate"), "lacks noise_integrate"),
    (lambda text: text.replace("noise_integrate_10p   1e-06  0", "noise_integrate_10p   1e-06"),
     "is not 'noise_integrate_10p value value'"),
    (lambda text: text.replace("noise_integrate       1e-06  0", "noise_integrate       -1e-06  0"),
     "needs a time constant above 0"),
    (lambda text: text.replace("lag_10p_s             0", "lag_10p_s             x"), "not 'name value'"),
    (lambda text: text.replace("cf_10p_f              1e-11", "cf_10p_f              0"), "needs Cf > 0"),
])
def test_bad_10p_and_pole_lines_fail(tmp_path, change, message):
    path = tmp_path / "bad.txt"
    path.write_text(change(IDEAL.read_text()))
    assert path.read_text() != IDEAL.read_text()
    with pytest.raises(BenchError):
        model.run_model(tmp_path, path, [5e-9], 27.0)
    assert message in (tmp_path / "kerint_model_tb.log").read_text()


def test_model_runs_in_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("runs").mkdir()
    assert [row.aout_hold for row in model.run_model(Path("runs"), IDEAL, [5e-9], 27.0)] == pytest.approx([1.1])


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
    values, follower, poles = ideal_values()
    model.write_parameters(tmp_path / "p.txt", values, follower, poles)
    for name in ("lag_s", "lag_10p_s"):
        fewer = {key: value for key, value in values.items() if key != name}
        with pytest.raises(BenchError, match=name):
            model.write_parameters(tmp_path / "p.txt", fewer, follower, poles)
    with pytest.raises(BenchError, match="noise_integrate_10p"):
        model.write_parameters(tmp_path / "p.txt", values, follower, {0: poles[0], 1: []})


def test_range_names():
    assert model.range_name("cf_f", 0) == "cf_f"
    assert [model.range_name(name, 1) for name in ("cf_f", "pedestal_v", "lag_s", "recovery_s", "noise_reset_v")] \
        == ["cf_10p_f", "pedestal_10p_v", "lag_10p_s", "recovery_10p_s", "noise_reset_10p_v"]
    assert all(model.range_name(name, 1) in model.PARAMETERS
               for name in ("cf_f", "pedestal_v", "lag_s", "recovery_s", "noise_reset_v"))


# ----------------------------------------------------------------------------
# Noise poles
# ----------------------------------------------------------------------------

def lorentzian(rms, tau, scale=1.0):
    """Density in V/sqrt(Hz) of a first-order process of this rms and time constant, 1 Hz to 10 GHz."""
    frequency = np.geomspace(1, 1e10, 401)
    psd = 4 * rms**2 * tau / (1 + (2 * np.pi * frequency * tau) ** 2)
    return np.column_stack([frequency, np.sqrt(psd * scale)])


def test_pole_variance_known_answer():
    assert model.pole_variance([(1e-6, 1e-3)], [1e-6])[0] == pytest.approx(2e-6 * (1 - math.exp(-1)))
    assert model.pole_variance([(1e-6, 1e-3), (1e-3, 2e-3)], [1e-3])[0] == pytest.approx(
        2e-6 * (1 - math.exp(-1000)) + 8e-6 * (1 - math.exp(-1)))


def test_nonnegative_least_squares_known_answer():
    matrix = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    assert model.nonnegative_least_squares(matrix, np.array([1.0, 2.0, 3.0])) == pytest.approx([1.0, 2.0])
    # the unconstrained answer (2, -1) is not allowed
    assert model.nonnegative_least_squares(np.eye(2), np.array([2.0, -1.0])) == pytest.approx([2.0, 0.0])


@pytest.mark.parametrize("rms, tau", [(100e-6, 20e-6), (300e-6, 1e-6)])
def test_noise_poles_match_a_first_order_spectrum(rms, tau):
    poles = model.noise_poles(lorentzian(rms, tau))
    for interval in (100e-6, 96.8e-6, 10e-6, 3e-6):
        assert model.pole_variance(poles, [interval])[0] == pytest.approx(
            2 * rms**2 * (1 - math.exp(-interval / tau)), rel=0.02)


def test_noise_poles_follow_the_density():
    single = model.pole_variance(model.noise_poles(lorentzian(100e-6, 20e-6)), [100e-6])[0]
    double = model.pole_variance(model.noise_poles(lorentzian(100e-6, 20e-6, scale=2.0)), [100e-6])[0]
    assert double == pytest.approx(2 * single, rel=0.02)


def test_noise_poles_fail_where_the_fit_misses():
    with pytest.raises(BenchError, match="miss"):
        model.noise_poles(lorentzian(100e-6, 20e-6), taus=np.array([1e-9]))


def test_noise_poles_need_a_rising_sweep_from_1_hz():
    table = lorentzian(100e-6, 20e-6)
    with pytest.raises(BenchError):
        model.noise_poles(table[::-1])
    with pytest.raises(BenchError):
        model.noise_poles(table[40:])


def test_noise_deck_sets_the_range(tmp_path):
    deck = model.noise_deck(".include x\n", 1)
    assert ".param range10 = 1\n" in deck and ".param range10 = 0" not in deck
    assert deck.splitlines()[1] == ".include x"
    assert ".param range10 = 0\n" in model.noise_deck(".include x\n", 0)
    other = tmp_path / "noise.sp"
    other.write_text("* title\n.param range10 = 1\n")
    with pytest.raises(BenchError):
        model.noise_deck(".include x\n", 1, other)


# ----------------------------------------------------------------------------
# Compared cycle
# ----------------------------------------------------------------------------

def test_agreement_in_percent_of_full_scale():
    assert model.agreement(1.10, 1.09) == pytest.approx(1.0)
    assert model.agreement(1.09, 1.10) == pytest.approx(1.0)
    # a CDS result of the wrong sign
    assert model.agreement(0.484, -0.484) == pytest.approx(96.8)


def test_cycle_times_of_the_sequencer():
    opened, shunt, first, held = model.cycle_times(model.COMPARED)
    assert opened == pytest.approx(12.8e-6)
    assert held - opened == pytest.approx(100e-6)
    assert first - opened == pytest.approx(3.2e-6)
    assert shunt - opened == pytest.approx(0.2e-6)


def test_compared_cycles():
    assert (model.COMPARED["current"], model.COMPARED["range10"]) == (5e-9, 0)
    assert (model.COMPARED_10P["current"], model.COMPARED_10P["range10"]) == (50e-9, 1)
    assert model.COMPARED_10P["period"] == model.COMPARED["period"] == 1000


def test_decks_drive_range10():
    low  = model.cycle_deck("", "/kit", 3.3, 1.2, model.COMPARED)
    high = model.cycle_deck("", "/kit", 3.3, 1.2, model.COMPARED_10P)
    assert re.search(r"^rrange\s+0\s+range10\s+10k$", low, re.M)
    assert re.search(r"^rrange\s+vddd\s+range10\s+10k$", high, re.M)
    assert "pwl(0 0 1e-6 0 2e-6 5e-08)" in high
    steps = model.steps_deck("", "/kit", 3.3, 1.2, 1, "model_steps_10p")
    assert re.search(r"^rrange\s+vddd\s+range10", steps, re.M) and "8e-08)" in steps
    assert "wrdata model_steps_10p.txt" in steps


def test_check_times_within_10_ns():
    row = model.Cycle(5e-9, 100e-6, 3.2e-6, 1.6, 1.584, 1.1)
    model.check_times({"t_int": 100.005e-6, "t_first": 3.195e-6}, row)
    with pytest.raises(BenchError, match="t_first"):
        model.check_times({"t_int": 100e-6, "t_first": 3.1e-6}, row)
    with pytest.raises(BenchError, match="t_int"):
        model.check_times({"t_int": 99.9e-6, "t_first": 3.2e-6}, row)


def test_pwl_flips_at_each_edge():
    assert model.pwl([1e-6, 2e-6], 1, 1.2) == "0 1.2 1e-06 1.2 1.002e-06 0 2e-06 0 2.002e-06 1.2"


def test_read_measures_needs_every_name():
    text = "model_t_int = 1e-4\nmodel_aout_hold = 1.8\n"
    assert model.read_measures(text, ["t_int", "aout_hold"]) == {"t_int": 1e-4, "aout_hold": 1.8}
    with pytest.raises(BenchError):
        model.read_measures(text, ["t_int", "aout_reset"])
    with pytest.raises(BenchError):
        model.read_measures("model_t_int = nan_x\n", ["t_int"])
    with pytest.raises(BenchError):
        model.read_measures("model_t_int = nan\n", ["t_int"])


def test_read_cycles_counts_lines():
    line = ("cycle 1 current 5e-09 t_int_ns 100000.000 t_first_ns 3200.000 aout_reset 1.6 aout_first 1.584 "
            "aout_hold 1.1\n")
    row, = model.read_cycles(line, 1)
    assert row == (5e-9, pytest.approx(100e-6), pytest.approx(3.2e-6), 1.6, 1.584, 1.1)
    assert (row.aout_first, row.aout_hold) == (1.584, 1.1)
    with pytest.raises(BenchError):
        model.read_cycles(line, 2)
    with pytest.raises(BenchError):
        model.read_cycles(line.replace("1.1", "x.1"), 1)
    # the line of the old bench, without the first sample
    with pytest.raises(BenchError):
        model.read_cycles("cycle 1 current 5e-09 t_int_ns 100000.000 aout_reset 1.6 aout_hold 1.1\n", 1)
