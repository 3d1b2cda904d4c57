# ============================================================================
# leak.py  open-input leakage from the output drift at hold
# ============================================================================

import numpy as np

from readout import BenchError, figure, main_guard, read_table, read_values, rising, run_folder

READBACK_LIMIT = 0.2


def slope(table, start, stop, name):
    """Output drift from the end points of the hold window, in V/s."""
    time, volts = table[:, 0], table[:, 1]
    rising(time, f"the time column of {name}")
    if time[0] > start or time[-1] < stop:
        raise BenchError(f"{name} covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    return (np.interp(stop, time, volts) - np.interp(start, time, volts)) / (stop - start)


def currents(setup, injected, open_input):
    """Current into the summing node for both runs, from I = -Cf dV/dt."""
    if setup["cf"] <= 0 or setup["i_inject"] <= 0 or setup["t_stop"] <= setup["t_start"]:
        raise BenchError("leak_setup.txt needs cf > 0, i_inject > 0 and t_stop > t_start")
    window = (setup["t_start"], setup["t_stop"])
    leak     = -setup["cf"] * slope(open_input, *window, "leak_open.txt")
    readback = -setup["cf"] * slope(injected, *window, "leak_inject.txt") - leak
    error    = readback / setup["i_inject"] - 1
    if abs(error) > READBACK_LIMIT:
        raise BenchError(f"an injected {setup['i_inject'] * 1e12:g} pA reads back as {readback * 1e12:.3g} pA "
                         f"({error:+.0%}), beyond {READBACK_LIMIT:.0%}, so the leakage reading is not trusted")
    return leak, readback


def main(argv):
    folder = run_folder(argv)
    setup  = read_values(folder / "leak_setup.txt", ["cf", "i_inject", "t_start", "t_stop"])
    leak, readback = currents(setup, read_table(folder / "leak_inject.txt", 2, 10),
                              read_table(folder / "leak_open.txt", 2, 10))
    figure("leak_pa", abs(leak) * 1e12)
    figure("leak_into_sum_pa", leak * 1e12)
    figure("readback_pa", readback * 1e12)


if __name__ == "__main__":
    main_guard(main)
