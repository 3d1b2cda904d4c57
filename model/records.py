# ============================================================================
# records.py  long records of the channel through its model
# ============================================================================
# Records too long for CI, run by `make records`. Each corner's parameter
# file comes from the model bench (signoff sim ... model) at that corner.
#
#   records.py linearity RECORDS  100 currents from 0.1 to 10 nA at six periods
#   records.py noise RECORDS      10,000 cycles at 5 nA with the model's noise
#
# Both read each cycle at hold, the single sample, and at first and hold,
# the result of correlated double sampling (CDS). RECORDS holds one folder
# per corner with model_params.txt in it. Each command prints an
# reStructuredText page, and draws its plot beside the page given with
# --plot.

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import pole_variance, run_model  # noqa: E402
from noise import CLOCK, FIRST  # noqa: E402
from readout import BenchError, main_guard  # noqa: E402

CORNERS         = ("typical", "slow", "slow_cold", "fast")
CURRENTS        = np.geomspace(0.1e-9, 10e-9, 100)
PERIODS         = (100, 250, 500, 1000, 2000, 4000)
FULL_SCALE      = 1.0
NOMINAL_CF      = 1e-12
INL_LIMIT_MV    = 2.5
NOISE_CYCLES    = 10000
NOISE_PERIOD    = 1000
NOISE_LIMIT     = 0.6e-3
CDS_NOISE_LIMIT = 0.3e-3
NOISE_SEED      = 1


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
    """Scalar parameters, the follower curve and the 1 pF noise poles (tau, rms) of one parameter file."""
    values, follower, poles = {}, [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] in ("follower", "noise_integrate", "noise_integrate_10p"):
                if len(words) != 3:
                    raise ValueError
                pair = (float(words[1]), float(words[2]))
                if words[0] == "follower":
                    follower.append(pair)
                elif words[0] == "noise_integrate":
                    poles.append(pair)
            elif len(words) == 2:
                values[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise BenchError(f"{path} line {number} is garbled: '{line.strip()}'") from None
    missing = [name for name in ("vref_v", "swing_min_v", "noise_reset_v") if name not in values]
    if missing or len(follower) < 2 or not poles:
        raise BenchError(f"{path} lacks {', '.join(missing) or 'the follower curve or noise_integrate'}")
    return values, np.array(follower), poles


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

def linearity(currents, interval, starts, holds, clip_level):
    """Best-fit line of the steps from starts to holds, integrated over interval in s, over the cycles
    inside full scale and not clipped."""
    currents = np.asarray(currents)
    steps   = np.asarray(starts) - np.asarray(holds)
    ideal   = currents * interval / NOMINAL_CF
    clipped = np.asarray(holds) <= clip_level + 1e-6
    inside  = (ideal <= FULL_SCALE) & ~clipped
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than 3 cycles inside full scale over {interval * 1e6:g} us")
    slope, intercept = np.polyfit(currents[inside], steps[inside], 1)
    residual = steps[inside] - (slope * currents[inside] + intercept)
    return {"inside": int(np.count_nonzero(inside)), "clipped": int(np.count_nonzero(clipped)),
            "line": (slope, intercept), "steps": steps,
            "slope_v_per_pc": slope / interval * 1e-12, "intercept_mv": intercept * 1e3,
            "inl_mv": float(np.max(np.abs(residual))) * 1e3}


def linearity_record(records, folder):
    """Rows of the single sample and of the CDS result at each corner and period."""
    temperatures = corner_temperatures()
    rows = []
    for corner in CORNERS:
        params = parameter_file(records, corner)
        values, follower, _ = read_parameters(params)
        clip_level = follower_at(values["swing_min_v"], follower)
        for period in PERIODS:
            run = folder / corner / f"period_{period}"
            run.mkdir(parents=True, exist_ok=True)
            cycles = run_model(run, params, CURRENTS, temperatures[corner], period=period, step_ns=0.0)
            currents = np.array([cycle.current for cycle in cycles])
            resets   = np.array([cycle.aout_reset for cycle in cycles])
            firsts   = np.array([cycle.aout_first for cycle in cycles])
            holds    = np.array([cycle.aout_hold for cycle in cycles])
            single = linearity(currents, period * CLOCK, resets, holds, clip_level)
            cds    = linearity(currents, (period - FIRST) * CLOCK, firsts, holds, clip_level)
            rows.append({"corner": corner, "period": period, "single": single, "cds": cds})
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
        f"{CURRENTS[0] * 1e9:g} to {CURRENTS[-1] * 1e9:g} nA, at each period, with trim code 32, the 1 pF",
        "range and its noise off. Each cycle is read at hold, the single sample, and",
        f"at first and hold, first coming {FIRST} clock cycles after the fall of reset_on. The",
        "CDS result is the output at first less the output at hold. A straight line is",
        "fitted to the steps of the cycles whose ideal step, I·T/(1 pF) for the single",
        f"sample and I·(T - {FIRST * CLOCK * 1e6:g} us)/(1 pF) for the CDS result, lies within the"
        f" {FULL_SCALE:g} V full scale",
        "and that did not reach the swing limit. INL is the largest distance of those",
        "steps from the line. The model's transfer is straight apart from the",
        "follower's curve and the swing limit, so its INL shows the follower alone.",
        "The OTA's gain over the swing is not in the model, and the channel bench",
        "measures it on transistors.",
        "",
        "2 Results",
        "---------",
        "",
        "2.1 Single sample",
        "~~~~~~~~~~~~~~~~~",
        "",
        f"The table lists each corner and period. Rows with an INL above the channel's {INL_LIMIT_MV:g} mV",
        "limit are marked. That limit is specified at 100 us only.",
        "",
    ]
    lines += linearity_table(rows, "single")
    lines += [
        "",
        "2.2 CDS result",
        "~~~~~~~~~~~~~~",
        "",
        "The table lists the CDS result at each corner and period in the same way.",
        "The pedestal and the offset are common to both samples and leave the",
        "intercept.",
        "",
    ]
    lines += linearity_table(rows, "cds")
    return "\n".join(lines) + "\n"


def linearity_table(rows, reading):
    return list_table(
        ["Corner", "Period (cycles)", "Cycles fitted", "Cycles clipped", "Slope (V/pC)", "Intercept (mV)",
         "INL (mV)", "Above limit"],
        [[row["corner"], row["period"], fit["inside"], fit["clipped"], f"{fit['slope_v_per_pc']:.4f}",
          f"{fit['intercept_mv']:.2f}", f"{fit['inl_mv']:.3f}", "yes" if fit["inl_mv"] > INL_LIMIT_MV else "no"]
         for row in rows for fit in [row[reading]]])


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


def expected_noise(values, follower, poles, period=NOISE_PERIOD):
    """rms at aout of the single sample and of the CDS result, from the parameters."""
    gain = np.gradient(follower[:, 1], follower[:, 0])
    slope = float(np.interp(values["vref_v"] - 0.5, follower[:, 0], gain))
    integrate, cds = pole_variance(poles, [period * CLOCK, (period - FIRST) * CLOCK])
    return np.sqrt(values["noise_reset_v"] ** 2 + integrate) * slope, np.sqrt(cds) * slope


def noise_record(records, folder):
    """Rows of the single sample and of the CDS result at each corner."""
    temperatures = corner_temperatures()
    rows = []
    for corner in CORNERS:
        params = parameter_file(records, corner)
        single, cds = expected_noise(*read_parameters(params))
        run = folder / corner
        run.mkdir(parents=True, exist_ok=True)
        cycles = run_model(run, params, [5e-9] * NOISE_CYCLES, temperatures[corner], noise=1, seed=NOISE_SEED,
                           period=NOISE_PERIOD, step_ns=0.0)
        holds = np.array([cycle.aout_hold for cycle in cycles])
        results = np.array([cycle.aout_first - cycle.aout_hold for cycle in cycles])
        rows.append({"corner": corner, "single": {**noise_statistics(holds, single), "values": holds},
                     "cds": {**noise_statistics(results, cds), "values": results}})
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
        f"The model runs {NOISE_CYCLES} cycles of 5 nA for 100 us at each corner in the 1 pF range",
        f"with its noise on and seed {NOISE_SEED}. It draws the q0/Cf term frozen as S1 opens, once",
        "a cycle, and the integrate-state noise as a sum of first-order processes whose",
        "variance between two reads matches the noise bench's spectrum weighted for",
        "their interval. ngspice has no periodic noise analysis, so both terms are",
        "estimates from .noise, and this record shows only that the model draws them",
        "as intended. The expected rms of the single sample is the frozen term and the",
        "integrate-state variance over 100 us added in power, that of the CDS result",
        f"the integrate-state variance over {(NOISE_PERIOD - FIRST) * CLOCK * 1e6:g} us alone, each times the",
        "follower's slope.",
        "",
        "2 Results",
        "---------",
        "",
        "The table gives the spread of aout at hold and of the CDS result against the",
        f"expected rms, with the shape of the distribution. The single sample is held to the {NOISE_LIMIT * 1e3:g} mV",
        f"limit of the noise row, the CDS result to {CDS_NOISE_LIMIT * 1e3:g} mV.",
        "",
    ]
    lines += list_table(
        ["Corner", "Reading", "Cycles", "rms (mV)", "Expected (mV)", "Skew", "Excess kurtosis", "Largest (sigma)",
         "Within limit"],
        [[row["corner"], name, fit["cycles"], f"{fit['rms_mv']:.3f}", f"{fit['expected_mv']:.3f}",
          f"{fit['skew']:+.3f}", f"{fit['kurtosis']:+.3f}", f"{fit['largest_sigma']:.2f}",
          "yes" if fit["rms_mv"] < limit * 1e3 else "no"]
         for row in rows
         for name, fit, limit in [("single sample", row["single"], NOISE_LIMIT), ("CDS", row["cds"], CDS_NOISE_LIMIT)]])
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
        fit = row["single"]
        axes[0].plot(CURRENTS * 1e9, fit["steps"], label=row["corner"])
        axes[1].plot(CURRENTS * 1e9, (fit["steps"] - np.polyval(fit["line"], CURRENTS)) * 1e3, label=row["corner"])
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
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    for axis, reading, label in [(axes[0], "single", "aout at hold"), (axes[1], "cds", "CDS result")]:
        for row in rows:
            values = row[reading]["values"]
            axis.hist((values - np.mean(values)) * 1e3, bins=60, histtype="step", label=row["corner"])
        axis.set_xlabel(f"{label} minus its mean (mV)")
    axes[0].set_ylabel("cycles")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Model, {NOISE_CYCLES} cycles of 5 nA for 100 us", fontsize=9)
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
