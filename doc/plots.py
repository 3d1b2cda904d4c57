# ============================================================================
# plots.py  datasheet plots from the run folders of one signoff run
# ============================================================================
# Draws the datasheet's curves from what the benches of one
# `signoff run signoff/kerint.toml` left in their run folders:
#
#   datasheet_transfer.png      steps and INL of the channel bench at each corner
#   datasheet_transfer_10p.png  the same of the channel_10p bench, 10 pF range
#   datasheet_offset.png        offset of the 30 trim samples before and after trim
#   datasheet_noise.png         the noise bench's two spectra at typical, 70 C
#   datasheet_noise_modes.png   noise at hold of each mode at each corner, 70 C
#
#   plots.py RUN OUT        RUN such as build/signoff/kerint, OUT such as doc

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from channel import end_point_line  # noqa: E402
from readout import BenchError, main_guard, read_figures, read_table, read_values  # noqa: E402

CORNERS    = ("typical", "slow", "slow_cold", "fast")
SAMPLES    = 30
NOISE_RUN  = "typical_temp_70"
SOURCE     = "signoff run signoff/kerint.toml, extracted core"


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ----------------------------------------------------------------------------
# Transfer and INL
# ----------------------------------------------------------------------------

def channel_steps(run, corner, bench="channel"):
    path = Path(run) / "spec" / bench / corner / "channel_meas.txt"
    names = [f"current_{k}" for k in range(1, 8)] + [f"step_{k}" for k in range(1, 8)]
    values = read_values(path, names)
    currents = np.array([values[f"current_{k}"] for k in range(1, 8)])
    steps = np.array([values[f"step_{k}"] for k in range(1, 8)])
    return currents, steps


def end_point_inl(currents, steps):
    """Distance of each step from the channel bench's end-point line."""
    return steps - end_point_line(currents, steps)[1]


def transfer_plot(run, path, bench="channel", title="Channel bench, 1 pF range"):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        currents, steps = channel_steps(run, corner, bench)
        axes[0].plot(currents * 1e9, steps, "o-", markersize=3, label=corner)
        axes[1].plot(currents * 1e9, end_point_inl(currents, steps) * 1e3, "o-", markersize=3, label=corner)
    axes[0].set_xlabel("sensor current (nA)")
    axes[0].set_ylabel("step at aout after 100 us (V)")
    axes[1].set_xlabel("sensor current (nA)")
    axes[1].set_ylabel("INL, end-point line (mV)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"{title}, {SOURCE}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# ----------------------------------------------------------------------------
# Offset before and after trim
# ----------------------------------------------------------------------------

def trim_sample(run, sample):
    path = Path(run) / "spec/trim" / f"typical_sample_{sample}" / "trim.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    offsets, chosen, held = trim.read_log(text)
    return offsets[trim.UNTRIMMED], offsets[chosen], held


def offset_plot(run, path):
    plt = pyplot()
    rows = [trim_sample(run, sample) for sample in range(1, SAMPLES + 1)]
    untrimmed = np.array([row[0] for row in rows]) * 1e3
    trimmed   = np.array([row[1] for row in rows]) * 1e3
    held      = {temp: np.array([row[2][temp] for row in rows]) * 1e3 for temp in trim.HELD_TEMPS}
    samples   = np.arange(1, SAMPLES + 1)
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(samples, untrimmed, "o", markersize=4, label="code 32, untrimmed, 27 C")
    axis.plot(samples, trimmed, "s", markersize=4, label="chosen code, 27 C")
    for temp, marker in zip(trim.HELD_TEMPS, ("v", "^")):
        axis.plot(samples, held[temp], marker, markersize=4, label=f"chosen code held, {temp} C")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset at the OTA output (mV)")
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Trim bench, 30 samples at typical, {SOURCE}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# ----------------------------------------------------------------------------
# Noise spectrum
# ----------------------------------------------------------------------------

def post_figure(folder, name):
    """One figure that a bench's script printed into the run folder's post.log."""
    figures = read_figures(folder / "post.log")
    if name not in figures:
        raise BenchError(f"{folder / 'post.log'} lacks a number for {name}")
    return figures[name]


def noise_plot(run, path):
    plt = pyplot()
    folder = Path(run) / "spec/noise" / NOISE_RUN
    reset = read_table(folder / "noise_reset.txt", 2, 20)
    integrate = read_table(folder / "noise_integrate.txt", 2, 20)
    figures = {name: f"{post_figure(folder, name):.3f}"
               for name in ("reset_noise_mv", "integrate_noise_mv", "out_noise_mv")}
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.loglog(reset[:, 0], reset[:, 1], label=f"reset state, q0/Cf ({figures['reset_noise_mv']} mV rms)")
    axis.loglog(integrate[:, 0], integrate[:, 1],
                label=f"integrate state at aout ({figures['integrate_noise_mv']} mV rms weighted for 100 us)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (V/sqrt(Hz))")
    axis.legend(fontsize=7)
    axis.set_title(f"Noise bench at typical, 70 C, total {figures['out_noise_mv']} mV rms, estimated from .noise",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def noise_modes_plot(run, path):
    """Noise at hold of each mode at each corner, 70 C."""
    plt = pyplot()
    modes = (("1 pF, single sample", "", "out_noise_mv"), ("1 pF, CDS", "", "cds_noise_mv"),
             ("10 pF, single sample", "range10_1_", "out_noise_mv"))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    width = 0.8 / len(modes)
    for k, (mode, tokens, name) in enumerate(modes):
        values = []
        for corner in CORNERS:
            folder = Path(run) / "spec/noise" / f"{corner}_{tokens}temp_70"
            values.append(post_figure(folder, name))
        axis.bar(np.arange(len(CORNERS)) + (k - 1) * width, values, width, label=mode)
    axis.axhline(0.6, color="grey", linewidth=0.8, linestyle="--", label="0.6 mV, single sample")
    axis.axhline(0.3, color="grey", linewidth=0.8, linestyle=":", label="0.3 mV, CDS")
    axis.set_xticks(np.arange(len(CORNERS)), CORNERS)
    axis.set_ylabel("rms noise at hold, 70 C (mV)")
    axis.legend(fontsize=7)
    axis.set_title(f"Noise bench, estimated from .noise, {SOURCE}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) != 3:
        raise BenchError("usage: plots.py RUN OUT")
    run, out = Path(argv[1]), Path(argv[2])
    if not (run / "spec").is_dir():
        raise BenchError(f"{run} holds no spec folder of a signoff run")
    transfer_plot(run, out / "datasheet_transfer.png")
    transfer_plot(run, out / "datasheet_transfer_10p.png", "channel_10p", "channel_10p bench, 10 pF range")
    offset_plot(run, out / "datasheet_offset.png")
    noise_plot(run, out / "datasheet_noise.png")
    noise_modes_plot(run, out / "datasheet_noise_modes.png")


if __name__ == "__main__":
    main_guard(main)
