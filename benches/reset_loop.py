# ============================================================================
# reset_loop.py  loop phase margin from the closed-loop response
# ============================================================================

import numpy as np

from readout import BenchError, figure, main_guard, read_table, rising, run_folder


def loop_gain(closed):
    """L = H/(1 - H) for a follower loop with H = V(sum)/V(ref)."""
    return closed / (1 - closed)


def margins(frequency, loop):
    """Crossover frequency and phase margin at each fall of |L| through 1."""
    magnitude = np.log(np.abs(loop))
    phase     = np.degrees(np.unwrap(np.angle(loop)))
    logf      = np.log(frequency)
    found = []
    for k in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at    = logf[k] + share * (logf[k + 1] - logf[k])
        found.append((np.exp(at), 180 + phase[k] + share * (phase[k + 1] - phase[k])))
    return found


def worst_margin(frequency, closed):
    rising(frequency, "the frequency column")
    if np.any(frequency <= 0):
        raise BenchError("frequencies must be positive")
    if np.any(closed == 1):
        raise BenchError("H is exactly 1 at some frequency, so L is unbounded there")
    loop = loop_gain(closed)
    if abs(loop[0]) <= 1:
        raise BenchError(f"|L| is {abs(loop[0]):.3g} at the lowest frequency, so the loop never crosses unity")
    found = margins(frequency, loop)
    if not found:
        raise BenchError("|L| stays above 1 over the whole sweep; extend the sweep")
    return min(found, key=lambda crossing: crossing[1])


def main(argv):
    folder = run_folder(argv)
    table  = read_table(folder / "loop_h.txt", 3, 20)
    crossover, margin = worst_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])
    figure("pm_deg", margin)
    figure("crossover_mhz", crossover * 1e-6)


if __name__ == "__main__":
    main_guard(main)
