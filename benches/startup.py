# ============================================================================
# startup.py  settling of the reset level after power-up
# ============================================================================

import numpy as np

from readout import BenchError, figure, main_guard, read_table, read_values, rising, run_folder

BAND      = 1e-3
LEAST     = 10e-6
LOW_GATE  = 0.3
HIGH_GATE = 0.7


def settle_time(table, ramp_start, name):
    """Time after which the output stays within BAND of its last value."""
    time, volts = table[:, 0], table[:, 1]
    rising(time, f"the time column of {name}")
    error   = np.abs(volts - volts[-1])
    outside = np.nonzero(error > BAND)[0]
    if len(outside) == 0:
        raise BenchError(f"{name}: the output never leaves {BAND * 1e3:g} mV of its last value, so the run did not start from power-down")
    k = outside[-1]
    share = (error[k] - BAND) / (error[k] - error[k + 1])
    settled = time[k] + share * (time[k + 1] - time[k])
    if time[-1] - settled < LEAST:
        raise BenchError(f"{name}: the output settles only {(time[-1] - settled) * 1e6:.3g} us before the end of the run; "
                         f"run at least {LEAST * 1e6:g} us longer")
    return settled - ramp_start


# gate columns of the tables and their rest levels while vddd is absent:
# S1 closed, S2 open, the range switch open and Crange parked
GATES = {"sw_b": (2, "low"), "sh_b": (3, "high"), "range_b": (4, "high"), "park_b": (5, "low")}


def rest_state(table, start, stop, vdd):
    """Worst level of each switch gate while vddd is absent, and whether all rest."""
    time = table[:, 0]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"startup_late.txt holds too few points between {start * 1e6:g} and {stop * 1e6:g} us")
    levels  = {}
    resting = True
    for gate, (column, rest) in GATES.items():
        if rest == "low":
            levels[f"late_{gate}_max_v"] = np.max(table[inside, column])
            resting &= levels[f"late_{gate}_max_v"] < LOW_GATE * vdd
        else:
            levels[f"late_{gate}_min_v"] = np.min(table[inside, column])
            resting &= levels[f"late_{gate}_min_v"] > HIGH_GATE * vdd
    return levels, int(resting)


def main(argv):
    folder = run_folder(argv)
    setup  = read_values(folder / "startup_setup.txt", ["ramp_start", "ramp_time", "vddd_delay", "vdd"])
    if setup["vddd_delay"] <= setup["ramp_time"] or setup["vdd"] <= 0:
        raise BenchError("startup_setup.txt needs vddd_delay > ramp_time and vdd > 0")
    together = read_table(folder / "startup_together.txt", 6, 20)
    late     = read_table(folder / "startup_late.txt", 6, 20)

    result = {
        "settle_us":      settle_time(together, setup["ramp_start"], "startup_together.txt") * 1e6,
        "settle_late_us": settle_time(late, setup["ramp_start"], "startup_late.txt") * 1e6,
    }
    levels, resting = rest_state(late, setup["ramp_start"] + setup["ramp_time"],
                                 setup["ramp_start"] + setup["vddd_delay"], setup["vdd"])
    result |= levels | {"late_rest_state": resting}
    for name, value in result.items():
        figure(name, value)

if __name__ == "__main__":
    main_guard(main)
