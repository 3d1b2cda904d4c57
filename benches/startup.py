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


def rest_state(table, start, stop, vdd):
    """Gate levels while vddd is absent; reset state is sw_b low and sh_b high."""
    time = table[:, 0]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"startup_late.txt holds too few points between {start * 1e6:g} and {stop * 1e6:g} us")
    highest_sw = np.max(table[inside, 2])
    lowest_sh  = np.min(table[inside, 3])
    resting = int(highest_sw < LOW_GATE * vdd and lowest_sh > HIGH_GATE * vdd)
    return highest_sw, lowest_sh, resting


def main(argv):
    folder = run_folder(argv)
    setup  = read_values(folder / "startup_setup.txt", ["ramp_start", "ramp_time", "vddd_delay", "vdd"])
    if setup["vddd_delay"] <= setup["ramp_time"] or setup["vdd"] <= 0:
        raise BenchError("startup_setup.txt needs vddd_delay > ramp_time and vdd > 0")
    together = read_table(folder / "startup_together.txt", 4, 20)
    late     = read_table(folder / "startup_late.txt", 4, 20)

    result = {
        "settle_us":      settle_time(together, setup["ramp_start"], "startup_together.txt") * 1e6,
        "settle_late_us": settle_time(late, setup["ramp_start"], "startup_late.txt") * 1e6,
    }
    highest_sw, lowest_sh, resting = rest_state(late, setup["ramp_start"] + setup["ramp_time"],
                                                setup["ramp_start"] + setup["vddd_delay"], setup["vdd"])
    result |= {"late_sw_b_max_v": highest_sw, "late_sh_b_min_v": lowest_sh, "late_reset_state": resting}
    for name, value in result.items():
        figure(name, value)

if __name__ == "__main__":
    main_guard(main)
