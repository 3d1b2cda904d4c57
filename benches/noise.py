# ============================================================================
# noise.py  noise at hold from two .noise runs
# ============================================================================

import numpy as np

from readout import BenchError, figure, main_guard, read_table, read_values, rising, run_folder

# Sequencer timing of every bench: a 100 ns clock, an integration of 1000
# cycles, and the CDS result read between first, 32 cycles after the fall
# of reset_on, and hold. The model bench and its records take it from here.
CLOCK        = 100e-9
PERIOD       = 1000
FIRST        = 32
INTEGRATION  = PERIOD * CLOCK
CDS_INTERVAL = (PERIOD - FIRST) * CLOCK

LOWEST      = 1.0
OP_LIMIT    = 1e-3
SUBSTEPS    = 16
TAIL_LIMIT  = 0.1


# ----------------------------------------------------------------------------
# Band power
# ----------------------------------------------------------------------------

def _refine(frequency, psd):
    """Log-spaced points within each interval, power interpolated log-log."""
    share = np.linspace(0, 1, SUBSTEPS + 1)[:-1]
    logf  = np.log(frequency)
    fine  = np.append((logf[:-1, None] + share * np.diff(logf)[:, None]).ravel(), logf[-1])
    floor = np.maximum(psd, 1e-300)
    return np.exp(fine), np.exp(np.interp(fine, logf, np.log(floor)))


def _weighted_piece(f0, f1, p0, p1, omega):
    """Integral of a straight-line psd times 4 sin^2(omega f / 2) over [f0, f1]."""
    slope = (p1 - p0) / (f1 - f0)
    start = p0 - slope * f0

    def primitive(f):
        return (2 * (start * f + slope * f**2 / 2)
                - 2 * ((start + slope * f) * np.sin(omega * f) / omega + slope * np.cos(omega * f) / omega**2))

    exact = primitive(f1) - primitive(f0)
    # Simpson where the primitive would cancel
    middle = (f0 + f1) / 2

    def weighted(f, p):
        return p * 4 * np.sin(omega * f / 2) ** 2

    simpson = (f1 - f0) / 6 * (weighted(f0, p0) + 4 * weighted(middle, (p0 + p1) / 2) + weighted(f1, p1))
    return np.where(omega * f1 < 1, simpson, exact)


def band_power(frequency, density, weighted, interval=INTEGRATION):
    """Mean-square value above LOWEST, in V^2, with the 1/f^n tail beyond the sweep.

    The weight |1 - exp(-j 2 pi f T)|^2 with T the interval is used unclipped:
    clipping it at 1 reads an ideal integrator's variance S T / 2 only about
    0.6 times.
    """
    rising(frequency, "the frequency column")
    if frequency[0] > LOWEST * (1 + 1e-9):
        raise BenchError(f"the sweep starts at {frequency[0]:g} Hz, above {LOWEST:g} Hz")
    if np.any(density < 0):
        raise BenchError("a noise density is negative")
    psd = density**2
    keep = frequency > LOWEST
    edge = np.exp(np.interp(np.log(LOWEST), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    frequency, psd = np.append(LOWEST, frequency[keep]), np.append(edge, psd[keep])
    fine, power = _refine(frequency, psd)

    if weighted:
        omega = 2 * np.pi * interval
        pieces = _weighted_piece(fine[:-1], fine[1:], power[:-1], power[1:], omega)
    else:
        pieces = np.diff(fine) * (power[:-1] + power[1:]) / 2
    inside = np.sum(pieces)

    # tail beyond the sweep: a power law where the density still falls
    # faster than 1/f, else the last decade once more as an estimate
    last = max(len(frequency) - 5, 0)
    if psd[-1] <= 0:
        tail = 0.0
    elif psd[last] > 0 and (order := np.log(psd[last] / psd[-1]) / np.log(frequency[-1] / frequency[last])) > 1.2:
        tail = psd[-1] * frequency[-1] / (order - 1) * (2 if weighted else 1)
    else:
        tail = np.sum(pieces[fine[:-1] >= frequency[-1] / 10])
    total = inside + tail
    if total > 0 and tail > TAIL_LIMIT * total:
        raise BenchError(f"{tail / total:.0%} of the noise lies beyond {frequency[-1]:g} Hz; extend the sweep")
    return total


# ----------------------------------------------------------------------------
# Noise at hold
# ----------------------------------------------------------------------------

def operating_point(values):
    shift = values["out_integrate"] - values["out_reset"]
    if abs(shift) > OP_LIMIT:
        raise BenchError(f"the integrate-state output sits {shift * 1e3:+.3f} mV from the reset level, "
                         f"beyond {OP_LIMIT * 1e3:g} mV, so that .noise run has no valid operating point")
    if values["noise_gain"] <= 1:
        raise BenchError(f"noise_gain {values['noise_gain']:g} is not above 1")
    return shift


def hold_noise(reset, integrate):
    """q0/Cf frozen in reset and the integrate-state output over T add in power."""
    frozen   = band_power(reset[:, 0], reset[:, 1], weighted=False)
    integral = band_power(integrate[:, 0], integrate[:, 1], weighted=True)
    return np.sqrt(frozen), np.sqrt(integral), np.sqrt(frozen + integral)


def cds_noise(integrate):
    """Integrate-state output noise between the two samples of a CDS result.

    The charge frozen when S1a opens is in both samples and cancels.
    """
    return np.sqrt(band_power(integrate[:, 0], integrate[:, 1], weighted=True, interval=CDS_INTERVAL))


def main(argv):
    folder    = run_folder(argv)
    values    = read_values(folder / "noise_op.txt", ["out_reset", "out_integrate", "noise_gain"])
    shift     = operating_point(values)
    reset     = read_table(folder / "noise_reset.txt", 2, 20)
    integrate = read_table(folder / "noise_integrate.txt", 2, 20)
    frozen, integral, total = hold_noise(reset, integrate)
    figure("out_noise_mv", total * 1e3)
    figure("reset_noise_mv", frozen * 1e3)
    figure("integrate_noise_mv", integral * 1e3)
    figure("cds_noise_mv", cds_noise(integrate) * 1e3)
    figure("op_shift_mv", shift * 1e3)
    figure("noise_gain", values["noise_gain"])


if __name__ == "__main__":
    main_guard(main)
