# ============================================================================
# test_results.py  tests of the results tables and the datasheet plots
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import plots  # noqa: E402
import results  # noqa: E402
from readout import BenchError, read_figures  # noqa: E402

ROWS = [
    {"name": "ota_gain", "figure": "ota_dc.gain_min_db", "min": 70, "unit": "dB"},
    {"name": "offset_trimmed_27c", "figure": "trim.offset_27c_mv", "max": 0.3, "unit": "mV", "samples": 30},
    {"name": "trim_range_margin", "figure": "trim.code_margin", "min": 4, "samples": 30},
    {"name": "full_scale_step", "figure": "channel.fs_step_v", "min": 0.85, "max": 1.15, "unit": "V"},
    {"name": "leakage", "figure": "leak.leak_pa", "max": 1.0, "unit": "pA"},
    {"name": "flow_violations", "figure": "flow.violations", "max": 0},
    {"name": "noise_stretch", "figure": "noise.out_noise_mv", "max": 0.3, "stretch": True},
]


def table(pending=frozenset()):
    values = results.read_values(CASES / "results_values.csv")
    return {entry["name"]: entry for entry in results.table_rows(CASES, values, set(pending), ROWS)}


def test_worst_in_both_orders():
    assert results.worst({"max": 1}, [0.2, 0.5]) == 0.5
    assert results.worst({"max": 1}, [0.5, 0.2]) == 0.5
    assert results.worst({"min": 4}, [31, 27]) == 27
    assert results.worst({"min": 4}, [27, 31]) == 27
    assert results.worst({"min": 0.85, "max": 1.15}, [0.9, 1.12]) == 1.12
    assert results.worst({"min": 0.85, "max": 1.15}, [0.86, 1.1]) == 0.86


def test_table_takes_the_worst_sample_and_judges_every_value():
    rows = table()
    assert rows["offset_trimmed_27c"]["corners"]["typical"] == 0.25
    assert rows["trim_range_margin"]["corners"]["typical"] == 27
    assert rows["ota_gain"]["status"] == "missed"
    assert rows["ota_gain"]["corners"]["slow_cold"] is None
    assert rows["full_scale_step"]["status"] == "met"
    assert rows["leakage"]["corners"]["slow"] == 0.0133


def test_table_marks_pending_and_stretch_rows():
    rows = table({"kerint:spec:flow_violations", "kerint:spec:ota_gain"})
    assert rows["flow_violations"]["status"] == "pending"
    assert rows["ota_gain"]["status"] == "missed, pending"
    assert rows["noise_stretch"]["status"] == "not measured (stretch)"


def test_limit_and_number_text():
    assert results.limit_text({"min": 0.95, "max": 1.05}) == "0.95 to 1.05"
    assert results.limit_text({"min": 70}) == "at least 70"
    assert results.limit_text({"max": 0}) == "at most 0"
    assert results.number(27.0) == "27"
    assert results.number(0.0133) == "0.0133"
    assert results.number(None) == ""


def test_readme_block_needs_its_markers():
    text = f"before\n{results.BEGIN}\nold\n{results.END}\nafter\n"
    assert results.replace_block(text, "new") == "before\nnew\nafter\n"
    with pytest.raises(results.ResultsError):
        results.replace_block("no markers\n", "new")
    with pytest.raises(results.ResultsError):
        results.replace_block(f"{results.END}\n{results.BEGIN}\n", "new")


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nota_gain,typical,8x.3,dB,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)
    path.write_text("name,corner\nota_gain,typical\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")


def test_configuration_rows_include_the_locked_ones():
    names = [row["name"] for row in results.spec_rows()]
    assert names[0] == "ota_gain" and "model_agreement" in names and "stress_v" in names


def test_end_point_inl_known_answer():
    currents = np.array([0.5, 1, 2, 4, 6, 8, 10]) * 1e-9
    steps = currents * 1e8 + 5e-3
    steps[3] += 0.1e-3
    inl = plots.end_point_inl(currents, steps)
    assert inl[0] == pytest.approx(0, abs=1e-15) and inl[-1] == pytest.approx(0, abs=1e-15)
    assert inl[3] == pytest.approx(0.1e-3, rel=1e-6)


def test_plots_need_a_run_folder(tmp_path):
    with pytest.raises(BenchError):
        plots.main(["plots.py", str(tmp_path), str(tmp_path)])
    (tmp_path / "spec").mkdir()
    with pytest.raises(BenchError):
        plots.main(["plots.py", str(tmp_path), str(tmp_path)])


# ----------------------------------------------------------------------------
# Figures of each mode
# ----------------------------------------------------------------------------

def mode_run(folder, skip=None, extra=""):
    """Run folders holding every mode figure; the value encodes its corner and name."""
    for k, (_, _, _, bench, tokens, name) in enumerate(results.MODE_FIGURES):
        for c, corner in enumerate(results.CORNERS):
            if (bench, name) == skip:
                continue
            place = folder / "spec" / bench / "_".join((corner,) + tuple(tokens))
            place.mkdir(parents=True, exist_ok=True)
            with open(place / "post.log", "a") as log:
                log.write(f"{name} = {k + c / 10}\n{extra}")


def test_mode_rows_read_each_corner_and_folder(tmp_path):
    mode_run(tmp_path)
    modes = results.mode_rows(tmp_path)
    assert len(modes) == len(results.MODE_FIGURES)
    ten_noise = next(k for k, row in enumerate(results.MODE_FIGURES) if row[4] == ("range10_1", "temp_70"))
    assert modes[ten_noise]["corners"]["fast"] == pytest.approx(ten_noise + 0.3)
    assert modes[0]["corners"]["slow"] == pytest.approx(0.1)
    text = results.mode_markdown(modes)
    assert text.startswith(results.MODE_BEGIN) and text.endswith(results.MODE_END)


def test_mode_rows_fail_on_a_missing_figure(tmp_path):
    mode_run(tmp_path, skip=("channel_10p", "inl_mv"))
    (tmp_path / "spec/channel_10p/typical/post.log").write_text("fs_step_v = 1.0\n")
    with pytest.raises(results.ResultsError, match="inl_mv 0 times"):
        results.mode_rows(tmp_path)


def test_mode_rows_fail_on_a_missing_folder(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.mode_rows(tmp_path)


def test_mode_rows_fail_on_a_garbled_figure(tmp_path):
    mode_run(tmp_path)
    log = tmp_path / "spec/channel/typical/post.log"
    log.write_text(log.read_text().replace("fs_step_v = 0.0", "fs_step_v = 0.O"))
    with pytest.raises(results.ResultsError, match="not a number"):
        results.mode_rows(tmp_path)


# ----------------------------------------------------------------------------
# Figures printed by a bench's script
# ----------------------------------------------------------------------------

def test_read_figures_known_answer(tmp_path):
    (tmp_path / "post.log").write_text("inl_mv = 0.0382\n\nfs_step_v = -0.9897\n")
    assert read_figures(tmp_path / "post.log") == {"inl_mv": 0.0382, "fs_step_v": -0.9897}


@pytest.mark.parametrize("text, words", [
    ("inl_mv = 0.1\ninl_mv = 0.2\n", "given twice"),
    ("inl_mv = 0.O\n", "not a number"),
    ("inl_mv 0.1\n", "no figure"),
    (" = 0.1\n", "no figure"),
])
def test_read_figures_bad_input_fails(tmp_path, text, words):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(BenchError, match=words):
        read_figures(tmp_path / "post.log")


def test_read_figures_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_figures(tmp_path / "post.log")


# ----------------------------------------------------------------------------
# Simulated view of each bench
# ----------------------------------------------------------------------------

def cells(folder, bench, corner, text):
    path = folder / "spec" / bench / corner / "cells.spice"
    path.parent.mkdir(parents=True)
    path.write_text(text)


EXTRACTED_CORE = "* kerint_core, extracted by Magic\n.subckt kerint_core vdd vss\n.ends\n"
SCHEMATIC_BIAS = "* kerint_bias\n.subckt kerint_bias vdd vss\n.ends\n"
EXTRACTED_BIAS = "* kerint_bias, extracted by Magic\n.subckt kerint_bias vdd vss\n.ends\n"


def test_view_extracted_when_every_drawn_block_is(tmp_path):
    cells(tmp_path, "ota_dc", "typical", EXTRACTED_BIAS + EXTRACTED_CORE)
    assert results.netlist_of(tmp_path, "ota_dc") == "extracted"


def test_view_core_alone_in_either_order(tmp_path):
    cells(tmp_path, "ota_dc", "typical", SCHEMATIC_BIAS + EXTRACTED_CORE)
    cells(tmp_path, "noise", "typical", EXTRACTED_CORE + SCHEMATIC_BIAS)
    assert results.netlist_of(tmp_path, "ota_dc") == "extracted core"
    assert results.netlist_of(tmp_path, "noise") == "extracted core"


def test_view_schematic_and_one_schematic_run_among_extracted(tmp_path):
    cells(tmp_path, "ota_dc", "typical", SCHEMATIC_BIAS)
    cells(tmp_path, "noise", "typical", EXTRACTED_BIAS + EXTRACTED_CORE)
    cells(tmp_path, "noise", "slow", SCHEMATIC_BIAS + EXTRACTED_CORE)
    assert results.netlist_of(tmp_path, "ota_dc") == "schematic"
    assert results.netlist_of(tmp_path, "noise") == "extracted core"


def test_view_of_a_bench_without_runs_is_empty(tmp_path):
    assert results.netlist_of(tmp_path, "ota_dc") == ""


# ----------------------------------------------------------------------------
# Table of the drawn cells
# ----------------------------------------------------------------------------

def drawn_folder(tmp_path, values, lvs="2 devices and 4 ports match", name="kerint_follower",
                 netlist="layout"):
    """A run folder of the follower's own configuration with the given gains."""
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    report = {"name": name, "verdict": "PASS",
              "figures": {f"{name}.area_um2": 407.68, f"{name}.wiring_fF": 17.2},
              "checks": {"lvs": {"items": [{"name": name, "status": "pass", "text": lvs}]},
                         "drc": {"items": [{"name": name, "status": "pass", "text": "no violation"}]}}}
    (folder / "report.json").write_text(results.json.dumps(report))
    lines = ["row,where,value,unit,netlist"]
    lines += [f"follower_gain,{corner},{value},,{netlist}" for corner, value in values]
    (folder / "spec/values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_drawn_cell_known_answer(tmp_path):
    cell = results.drawn_cell(drawn_folder(tmp_path, [("typical", 0.995), ("slow", 0.975),
                                                      ("slow_cold", 0.99), ("fast", 0.996)]))
    assert (cell["cell"], cell["area"], cell["devices"], cell["drc"]) == ("kerint_follower", 407.68, 2, "pass")
    row = cell["rows"][0]
    assert row["corners"]["slow"] == 0.975 and row["corners"]["fast"] == 0.996
    assert (row["limit"], row["source"], row["status"]) == ("at least 0.97", "extracted", "met")
    _, lines = results.drawn_lines([cell, cell])
    assert lines[-1][:4] == ["all drawn cells", "815", "34", "4"]


@pytest.mark.parametrize("order", [(0.98, 0.96), (0.96, 0.98)])
def test_drawn_cell_worst_sample_in_both_orders(tmp_path, order):
    cell = results.drawn_cell(drawn_folder(tmp_path, [("typical", order[0]), ("typical", order[1])]))
    assert cell["rows"][0]["corners"]["typical"] == 0.96
    assert cell["rows"][0]["status"] == "missed"


def test_drawn_cell_schematic_netlist_is_named(tmp_path):
    cell = results.drawn_cell(drawn_folder(tmp_path, [("typical", 0.99)], netlist="schematic"))
    assert cell["rows"][0]["source"] == "schematic"


@pytest.mark.parametrize("lvs", ["2 devices match", "netlists do not match", ""])
def test_drawn_cell_without_an_lvs_match_fails(tmp_path, lvs):
    with pytest.raises(results.ResultsError):
        results.drawn_cell(drawn_folder(tmp_path, [("typical", 0.99)], lvs=lvs))


def test_drawn_cell_missing_or_garbled_report_fails(tmp_path):
    folder = drawn_folder(tmp_path, [("typical", 0.99)])
    (folder / "report.json").write_text("{ not json")
    with pytest.raises(results.ResultsError):
        results.drawn_cell(folder)
    (folder / "report.json").unlink()
    with pytest.raises(results.ResultsError):
        results.drawn_cell(folder)


def test_drawn_cell_of_another_name_fails(tmp_path):
    folder = drawn_folder(tmp_path, [("typical", 0.99)])
    renamed = folder.rename(tmp_path / "kerint_bias")
    with pytest.raises(results.ResultsError):
        results.drawn_cell(renamed)
