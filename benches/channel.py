# ============================================================================
# channel.py  linearity, full-scale step and power of the channel
# ============================================================================

import re

import numpy as np

from readout import BenchError, figure, main_guard, read_values, run_folder

CURRENTS_NA = (0.5, 1, 2, 4, 6, 8, 10)
TOLERANCE   = 0.02
# Crange puts nine units of Cf beside it, so currents and Cf scale by ten
RANGE_SCALE = {0: 1, 1: 10}

# ngspice takes its analysis time from getrusage, so it is CPU time
CPU_LINE    = re.compile(r"^\s*Total analysis time \(seconds\) = (\S+)\s*$", re.M)

REQUIRED = ([f"current_{k}" for k in range(1, 8)] + [f"step_{k}" for k in range(1, 8)]
            + [f"cds_{k}" for k in range(1, 8)]
            + ["range10", "ivdd_avg", "ivddd_avg", "vdd", "vddd", "t_int", "t_cds", "cf_replica"])


def end_point_line(currents, steps):
    """Slope and points of the line through the first and the last step."""
    slope = (steps[-1] - steps[0]) / (currents[-1] - currents[0])
    return slope, steps[0] + slope * (currents - currents[0])


def figures(values):
    if values["range10"] not in RANGE_SCALE:
        raise BenchError(f"range10 is {values['range10']:g}, not 0 or 1")
    scale    = RANGE_SCALE[int(values["range10"])]
    currents = np.array([values[f"current_{k}"] for k in range(1, 8)])
    steps    = np.array([values[f"step_{k}"] for k in range(1, 8)])
    cds      = np.array([values[f"cds_{k}"] for k in range(1, 8)])

    for current, nominal in zip(currents, CURRENTS_NA):
        if abs(current / (scale * nominal * 1e-9) - 1) > TOLERANCE:
            raise BenchError(f"current {current:g} A is not the expected {scale * nominal:g} nA")
    if values["ivdd_avg"] <= 0 or values["ivddd_avg"] < 0:
        raise BenchError("supply currents must be positive when drawn; check the sign of ivdd_avg and ivddd_avg")
    if values["vdd"] <= 0 or values["vddd"] <= 0:
        raise BenchError("supply voltages must be positive")
    if not 50e-6 < values["t_int"] < 200e-6:
        raise BenchError(f"integration time {values['t_int']:g} s is not near 100 us")
    if not 0.5 * values["t_int"] < values["t_cds"] < values["t_int"]:
        raise BenchError(f"CDS interval {values['t_cds']:g} s is not a little shorter than the integration")
    if not 0.5e-12 * scale < values["cf_replica"] < 2e-12 * scale:
        raise BenchError(f"Cf replica {values['cf_replica']:g} F is not near {scale:g} pF")

    slope, line = end_point_line(currents, steps)

    # the intercept holds the reset pedestal and the offset; the slope the
    # integrate-state lag and the follower gain, against I·T/Cf of this corner
    ideal_slope = values["t_int"] / values["cf_replica"]

    result = {
        "inl_mv":         np.max(np.abs(steps - line)) * 1e3,
        "pedestal_mv":    (steps[0] - slope * currents[0]) * 1e3,
        "gain_error_pct": (slope / ideal_slope - 1) * 100,
        "fs_step_v":      steps[-1],
        "power_mw":       (values["ivdd_avg"] * values["vdd"] + values["ivddd_avg"] * values["vddd"]) * 1e3,
        "monotonic":      int(np.all(np.diff(steps) > 0)),
    }
    # CDS result, aout at first less aout at hold, over the shorter interval
    cds_slope, cds_line = end_point_line(currents, cds)
    result |= {
        "cds_step_v":         cds[-1],
        "cds_zero_mv":        abs(cds[0] - cds_slope * currents[0]) * 1e3,
        "cds_inl_mv":         np.max(np.abs(cds - cds_line)) * 1e3,
        "cds_gain_error_pct": (cds_slope / (values["t_cds"] / values["cf_replica"]) - 1) * 100,
    }
    for nominal, step in zip(CURRENTS_NA, steps):
        label = f"{scale * nominal:g}".replace(".", "p")
        result[f"step_{label}na_v"] = step
    return result


def cpu_seconds(log):
    """CPU time of the deck from the last rusage line of its log."""
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise BenchError(f"{log} is missing; the deck's log is needed for its CPU time") from None
    found = CPU_LINE.findall(text)
    if not found:
        raise BenchError(f"{log} has no 'Total analysis time' line; the deck must end with rusage time")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise BenchError(f"{log}: CPU time {found[-1]!r} is not a number") from None
    if not seconds > 0:
        raise BenchError(f"{log}: CPU time {seconds} is not positive")
    return seconds


def main(argv):
    folder = run_folder(argv)
    values = read_values(folder / "channel_meas.txt", REQUIRED)
    for name, value in figures(values).items():
        figure(name, value)
    figure("cpu_s", cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    main_guard(main)
