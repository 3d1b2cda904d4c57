# ============================================================================
# records.py  long records of the channel through its model
# ============================================================================
# Records too long for CI, run by `make records`. Each corner's parameter
# file comes from the model bench (signoff sim ... model) at that corner.
#
#   records.py linearity RECORDS  100 currents from 0.1 to 10 nA at six periods
#   records.py noise RECORDS      10,000 cycles at 5 nA with the model's noise
#
# RECORDS holds one folder per corner with model_params.txt in it. Each
# command prints an reStructuredText page, and draws its plot beside
# the page given with --plot.

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import run_model  # noqa: E402
from readout import BenchError, main_guard  # noqa: E402

CORNERS      = ("typical", "slow", "slow_cold", "fast")
CURRENTS     = np.geomspace(0.1e-9, 10e-9, 100)
PERIODS      = (100, 250, 500, 1000, 2000, 4000)
CLOCK        = 100e-9
FULL_SCALE   = 1.0
NOMINAL_CF   = 1e-12
INL_LIMIT_MV = 2.5
NOISE_CYCLES = 10000
NOISE_LIMIT  = 0.6e-3
NOISE_SEED   = 1


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def corner_temperatures(limits=ROOT / "signoff/kerint.limits.toml"):
    with open(limits, "rb") as file:
        corners = tomllib.load(file).get("corner", [])
    temperatures = {corner["name"]: float(corner["temp"]) for corner in corners}
    missing = [name for name in CORNERS if name not in temperatures]
    if missing:
        raise BenchError(f"{limits} has no corner {missing[0]}")
    return temperatures


def read_parameters(path):
    """Scalar parameters and the follower curve of one parameter file."""
    values, follower = {}, []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "follower" and len(words) == 3:
                follower.append((float(words[1]), float(words[2])))
            elif len(words) == 2:
                values[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path} line {number} is garbled: '{line.strip()}'") from None
    if "swing_min_v" not in values or len(follower) < 2:
        raise BenchError(f"{path} lacks swing_min_v or the follower curve")
    return values, np.array(follower)


def follower_at(out, follower):
    """aout for an OTA output, straight lines between the points and the end lines beyond, as the model."""
    segment = int(np.clip(np.searchsorted(follower[:, 0], out) - 1, 0, len(follower) - 2))
    (x0, y0), (x1, y1) = follower[segment], follower[segment + 1]
    return float(y0 + (out - x0) * (y1 - y0) / (x1 - x0))


def parameter_file(records, corner):
    path = Path(records) / corner / "model_params.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing; make records runs the model bench at {corner} first")
    return path


def list_table(header, rows):
    """An RST list-table of text cells under a header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def linearity(currents, period, resets, holds, clip_level):
    """Best-fit line of the steps over the cycles inside full scale and not clipped."""
    steps  = np.asarray(resets) - np.asarray(holds)
    ideal  = np.asarray(currents) * period * CLOCK / NOMINAL_CF
    clipped = np.asarray(holds) <= clip_level + 1e-6
    inside = (ideal <= FULL_SCALE) & ~clipped
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than 3 cycles inside full scale at period {period}")
    slope, intercept = np.polyfit(np.asarray(currents)[inside], steps[inside], 1)
    residual = steps[inside] - (slope * np.asarray(currents)[inside] + intercept)
    return {"period": period, "inside": int(np.count_nonzero(inside)), "clipped": int(np.count_nonzero(clipped)),
            "line": (slope, intercept),
            "slope_v_per_pc": slope / (period * CLOCK) * 1e-12, "intercept_mv": intercept * 1e3,
            "inl_mv": float(np.max(np.abs(residual))) * 1e3}


def linearity_record(records, folder):
    temperatures = corner_temperatures()
    rows = []
    for corner in CORNERS:
        params = parameter_file(records, corner)
        values, follower = read_parameters(params)
        clip_level = follower_at(values["swing_min_v"], follower)
        for period in PERIODS:
            run = folder / corner / f"period_{period}"
            run.mkdir(parents=True, exist_ok=True)
            cycles = run_model(run, params, CURRENTS, temperatures[corner], period=period, step_ns=0.0)
            currents, _, resets, holds = (np.array(column) for column in zip(*cycles))
            row = linearity(currents, period, resets, holds, clip_level)
            row["corner"] = corner
            row["steps"] = resets - holds
            rows.append(row)
    return rows


def linearity_page(rows, command):
    lines = [
        "Linearity through the channel model",
        "===================================",
        "",
        f"This page is written by model/records.py, run as ``{command}``.",
        "Every figure comes from the model, with the parameters that the model bench",
        "derived from block simulations of the extracted core at each corner.",
        "",
        "1 Method",
        "--------",
        "",
        f"The model runs {len(CURRENTS)} cycles at currents spaced evenly on a log scale from",
        f"{CURRENTS[0] * 1e9:g} to {CURRENTS[-1] * 1e9:g} nA, at each period, with trim code 32 and its",
        "noise off. A straight line is fitted to the steps of the cycles whose ideal",
        f"step I·T/(1 pF) lies within the {FULL_SCALE:g} V full scale and that did not reach the swing",
        "limit. INL is the largest distance of those steps from the line. The",
        "model's transfer is straight apart from the follower's curve and the swing",
        "limit, so its INL shows the follower alone. The OTA's gain over the swing is",
        "not in the model, and the channel bench measures it on transistors.",
        "",
        "2 Results",
        "---------",
        "",
        f"The table lists each corner and period. Rows with an INL above the channel's {INL_LIMIT_MV:g} mV",
        "limit are marked. That limit is specified at 100 us only.",
        "",
    ]
    lines += list_table(
        ["Corner", "Period (cycles)", "Cycles fitted", "Cycles clipped", "Slope (V/pC)", "Intercept (mV)",
         "INL (mV)", "Above limit"],
        [[row["corner"], row["period"], row["inside"], row["clipped"], f"{row['slope_v_per_pc']:.4f}",
          f"{row['intercept_mv']:.2f}", f"{row['inl_mv']:.3f}", "yes" if row["inl_mv"] > INL_LIMIT_MV else "no"]
         for row in rows])
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Hold noise
# ----------------------------------------------------------------------------

def noise_statistics(holds, expected):
    holds = np.asarray(holds)
    if len(holds) < 100:
        raise BenchError(f"{len(holds)} cycles are too few for a noise record")
    spread = holds - np.mean(holds)
    rms = float(np.std(spread))
    if rms <= 0:
        raise BenchError("the held values do not vary; the model's noise is off")
    return {"cycles": len(holds), "rms_mv": rms * 1e3, "expected_mv": expected * 1e3,
            "skew": float(np.mean(spread**3) / rms**3), "kurtosis": float(np.mean(spread**4) / rms**4 - 3),
            "largest_sigma": float(np.max(np.abs(spread)) / rms)}


def noise_record(records, folder):
    temperatures = corner_temperatures()
    rows = []
    for corner in CORNERS:
        params = parameter_file(records, corner)
        values, follower = read_parameters(params)
        gain = np.gradient(follower[:, 1], follower[:, 0])
        slope = float(np.interp(values["vref_v"] - 0.5, follower[:, 0], gain))
        expected = np.hypot(values["noise_reset_v"], values["noise_integrate_v"]) * slope
        run = folder / corner
        run.mkdir(parents=True, exist_ok=True)
        cycles = run_model(run, params, [5e-9] * NOISE_CYCLES, temperatures[corner], noise=1, seed=NOISE_SEED,
                           step_ns=0.0)
        holds = np.array([cycle[3] for cycle in cycles])
        row = noise_statistics(holds, expected)
        row["corner"] = corner
        row["holds"] = holds
        rows.append(row)
    return rows


def noise_page(rows, command):
    lines = [
        "Hold noise through the channel model",
        "====================================",
        "",
        f"This page is written by model/records.py, run as ``{command}``.",
        "Every figure comes from the model, with the parameters that the model bench",
        "derived at each corner.",
        "",
        "1 Method",
        "--------",
        "",
        f"The model runs {NOISE_CYCLES} cycles of 5 nA for 100 us at each corner with its noise",
        f"on and seed {NOISE_SEED}. It draws the two terms of the noise bench, the q0/Cf",
        "term frozen as S1 opens and the integrate-state term at the rise of hold,",
        "from a seeded normal generator. ngspice has no periodic noise analysis, so",
        "both terms are estimates from .noise, and this record shows only that the",
        "model draws them as intended. The expected rms is the two terms added in",
        "power, times the follower's slope.",
        "",
        "2 Results",
        "---------",
        "",
        f"The table gives the spread of aout at hold against the expected rms and the {NOISE_LIMIT * 1e3:g} mV",
        "limit of the noise row, with the shape of the distribution.",
        "",
    ]
    lines += list_table(
        ["Corner", "Cycles", "rms (mV)", "Expected (mV)", "Skew", "Excess kurtosis", "Largest (sigma)",
         "Within limit"],
        [[row["corner"], row["cycles"], f"{row['rms_mv']:.3f}", f"{row['expected_mv']:.3f}", f"{row['skew']:+.3f}",
          f"{row['kurtosis']:+.3f}", f"{row['largest_sigma']:.2f}",
          "yes" if row["rms_mv"] < NOISE_LIMIT * 1e3 else "no"] for row in rows])
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def linearity_plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for row in rows:
        if row["period"] != 1000:
            continue
        axes[0].plot(CURRENTS * 1e9, row["steps"], label=row["corner"])
        axes[1].plot(CURRENTS * 1e9, (row["steps"] - np.polyval(row["line"], CURRENTS)) * 1e3, label=row["corner"])
    axes[0].set_xlabel("sensor current (nA)")
    axes[0].set_ylabel("step at hold (V)")
    axes[1].set_xlabel("sensor current (nA)")
    axes[1].set_ylabel("distance from line (mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle("Model, 100 us: transfer and distance from the best-fit line", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def noise_plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for row in rows:
        axis.hist((row["holds"] - np.mean(row["holds"])) * 1e3, bins=60, histtype="step", label=row["corner"])
    axis.set_xlabel("aout at hold minus its mean (mV)")
    axis.set_ylabel("cycles")
    axis.legend(fontsize=7)
    axis.set_title(f"Model, {NOISE_CYCLES} cycles of 5 nA for 100 us", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="long records of the channel through its model")
    parser.add_argument("record", choices=("linearity", "noise"))
    parser.add_argument("records", help="folder with one folder of model_params.txt per corner")
    parser.add_argument("--runs", default="build/records/runs", help="folder for the model runs")
    parser.add_argument("--plot", help="PNG to draw")
    arguments = parser.parse_args(argv[1:])
    command = " ".join(["model/records.py"] + argv[1:])
    runs = Path(arguments.runs) / arguments.record
    if arguments.record == "linearity":
        rows = linearity_record(arguments.records, runs)
        print(linearity_page(rows, command), end="")
        if arguments.plot:
            linearity_plot(rows, arguments.plot)
    else:
        rows = noise_record(arguments.records, runs)
        print(noise_page(rows, command), end="")
        if arguments.plot:
            noise_plot(rows, arguments.plot)


if __name__ == "__main__":
    main_guard(main)
