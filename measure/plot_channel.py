"""Plot of a channel run: the shaper's output and the samples read back, at their predicted instants."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.channel import load  # noqa: E402


def main(argv):
    run_dir, out = Path(argv[1]), Path(argv[2])
    waves = load(run_dir / "channel.raw")
    reads = json.loads((run_dir / "channel_reads.json").read_text())
    t_us = waves["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t_us, waves["shaper"], lw=0.8, color="0.4", label="shaper output (vin source)")
    for kind, colour in (("stair", "tab:green"), ("pulse", "tab:red")):
        rows = [r for r in reads if r["kind"] == kind]
        top.plot([r["predicted_ns"] * 1e-3 for r in rows], [r["read_v"] for r in rows],
                 "o", ms=4, color=colour, label=f"read back ({kind})")
    edges = [r for r in reads if abs(r["slope_mv_per_ns"]) >= 30]
    top.plot([r["predicted_ns"] * 1e-3 for r in edges], [r["read_v"] for r in edges], "o", ms=8,
             mfc="none", color="tab:blue", label="edge reads (aperture fit)")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    first = min(r["predicted_ns"] for r in reads) * 1e-3
    top.set_xlim(first - 0.3, t_us[-1])
    bottom.plot([r["predicted_ns"] * 1e-3 for r in reads], [r["error_mv"] for r in reads], "k.", ms=5)
    bottom.axhline(0, color="0.7", lw=0.5)
    bottom.set_ylabel("error, mV")
    bottom.set_xlabel("time, us")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
