"""The datasheet's curves from a sign-off run: transfer and INL, the cells' pedestals, noise spectra.

    python3 -m measure.plot_datasheet RUN_ROOT OUT_DIR [NOISE_ROOT]

RUN_ROOT is a run's spec folder, with BENCH/CORNER below it. The noise spectra are taken from
NOISE_ROOT/noise/tt (RUN_ROOT by default), since only a noise deck that writes them can be used.
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import raw, stimulus  # noqa: E402
from measure.channel import endpoint_residual, load  # noqa: E402
from measure.dcbench import cell_pedestals  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SAMPLES = [1, 2, 3]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
SPECTRA = ["frequency", "track_density", "source_density", "read_density"]
STAIR_LEVELS = 9

# about 600 x 400 pixels
SIZE = (6.0, 4.0)
DPI = 100


def run_folder(root, bench, where):
    folder = Path(root) / bench / where
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    return folder


def post_figures(log):
    """The name = value lines of a run's post.log."""
    log = Path(log)
    if not log.is_file():
        raise MeasureError(f"no {log}")
    figures = {}
    for line in log.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    return figures


def staircase(reads, pedestal_mv):
    """Written level (V), read less written (mV) and INL to the endpoint line (mV) of the staircase
    reads, in level order. The written level is the shaper at the sampling instant, which the
    reads carry with the channel's fitted pedestal added."""
    rows = sorted((r for r in reads if r["kind"] == "stair"), key=lambda r: r["expected_v"])
    if len(rows) < STAIR_LEVELS:
        raise MeasureError(f"{len(rows)} staircase reads, {STAIR_LEVELS} expected")
    written = np.array([r["expected_v"] for r in rows]) - pedestal_mv * 1e-3
    read = np.array([r["read_v"] for r in rows])
    return written, (read - written) * 1e3, endpoint_residual(written, read) * 1e3


def band_rms(frequency, density):
    """rms (V) of a density (V/sqrt(Hz)) over its band, each interval integrated as a power law
    between its end points, as ngspice integrates its noise."""
    f, s = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(s <= 0):
        raise MeasureError("density must be positive")
    ratio = f[1:] / f[:-1]
    exponent = np.log(s[1:] / s[:-1]) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9       # a 1/f interval
    shape = np.where(flat, np.log(ratio), (ratio ** exponent - 1) / np.where(flat, 1.0, exponent))
    return float(np.sqrt(np.sum(s[:-1] * f[:-1] * shape)))


def spectra(path):
    """The noise deck's input-referred densities, every vector present."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {path}: benches/noise.sp writes it, a run of an older deck has none")
    waves = raw.read(path)
    missing = [name for name in SPECTRA if name not in waves]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return waves


def plot_transfer(root, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        folder = run_folder(root, "channel", corner)
        reads = json.loads((folder / "channel_reads.json").read_text())
        pedestal_mv = post_figures(folder / "post.log")["pedestal_mv"]
        written, offset_mv, inl_mv = staircase(reads, pedestal_mv)
        style = dict(color=COLOURS[corner], marker="o", ms=3, lw=0.8)
        top.plot(written, offset_mv, label=corner, **style)
        bottom.plot(written, inl_mv, **style)
    top.axhline(0, color="0.7", lw=0.5)
    bottom.axhline(0, color="0.7", lw=0.5)
    top.set_ylabel("read - written, mV")
    bottom.set_ylabel("INL, mV")
    bottom.set_xlabel("written level, V")
    figure.legend(*top.get_legend_handles_labels(), loc="center right", fontsize=8)
    figure.tight_layout(rect=(0, 0, 0.88, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_pedestals(root, out):
    """Each cell's pedestal as read, and less its run's mean: the mismatch draw moves the whole
    channel by millivolts, the cells about it by a few tenths."""
    # the plan as measure/stimulus.py makes it; a run of another plan fails its trigger check
    plan = stimulus.pedestal()[2]
    absolute, relative = {}, {}
    for corner in CORNERS:
        runs = [cell_pedestals(load(run_folder(root, "pedestal", f"{corner}_sample_{n}") / "pedestal.raw"),
                               plan) * 1e3 for n in SAMPLES]
        absolute[corner] = np.concatenate(runs)
        relative[corner] = np.concatenate([r - r.mean() for r in runs])
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True,
                                         gridspec_kw={"width_ratios": [3, 2]})
    for axes, values, label in ((left, absolute, "cell pedestal, mV"),
                                (right, relative, "less the run's mean, mV")):
        everything = np.concatenate(list(values.values()))
        bins = np.arange(np.floor(everything.min() * 10) / 10, everything.max() + 0.1, 0.1)
        axes.hist([values[c] for c in CORNERS], bins=bins, stacked=True,
                  color=[COLOURS[c] for c in CORNERS], label=CORNERS)
        axes.set_xlabel(label)
    left.set_ylabel("cells")
    left.legend(fontsize=8, title=f"{len(SAMPLES)} seeds x 16 cells", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_noise(root, out):
    waves = spectra(run_folder(root, "noise", "tt") / "noise_spectra.raw")
    f = waves["frequency"]
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label, style in (("track_density", "track (write), added", "-"),
                               ("read_density", "read (flip-around)", "-"),
                               ("source_density", "shaper's 1 kOhm, not counted", "--")):
        rms_uv = band_rms(f, waves[name]) * 1e6
        axes.loglog(f, waves[name] * 1e9, style, lw=1, label=f"{label}: {rms_uv:.0f} uV rms")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("input-referred noise, nV/sqrt(Hz)")
    axes.grid(True, which="major", color="0.9", lw=0.5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: python3 -m measure.plot_datasheet RUN_ROOT OUT_DIR [NOISE_ROOT]")
    root, out = Path(argv[1]), Path(argv[2])
    noise_root = Path(argv[3]) if len(argv) == 4 else root
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_transfer(root, out / "transfer_inl.png")
        plot_pedestals(root, out / "pedestal_cells.png")
        plot_noise(noise_root, out / "noise_spectrum.png")
    except (MeasureError, raw.RawError, KeyError, OSError) as error:
        sys.exit(f"plot_datasheet: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
