"""Aperture delay against slope, from the aperture bench (benches/aperture.sp).

A cell written at rising edge n keeps vin(t_n - t_ap), t_n the clock's edge (mid-swing at the
clk pin), as the channel bench and the model define it. Each cell's pedestal is its read at the
mid level less that level; a sample on a ramp or a pulse edge, less its cell's pedestal, is the
shaper's output at t_n - t_ap, which is solved for on the recorded shaper wave. The slope is the
shaper's at that instant.

    python3 -m measure.aperture              figures of one run (signoff's post)
    python3 -m measure.aperture curve DIR OUT   the curves of every corner under DIR, one CSV
    python3 -m measure.aperture plot CSV PNG RUN   the datasheet's plot of that CSV, stamped with
                                                 the run that made it
"""
import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

from measure.channel import load
from measure.dcbench import cell_reads
from measure.waves import MeasureError, at

SEARCH = (-4e-9, 6e-9)     # the physical range of t_ap searched, s
STEP = 1e-12
SLOPE_SPAN = 0.25e-9       # the slope is taken over +-0.25 ns


def name_of(read):
    if read["kind"] == "ramp":
        direction = "up" if read["slope_v_ns"] > 0 else "down"
        return f"{direction}{abs(read['slope_v_ns']) * 1e3:.0f}"
    return f"pulse{read['into_pulse_ns']:.0f}"


def solve_delay(t, shaper, t_n, target, latest):
    """The one t_ap in SEARCH (and before `latest`, s) with shaper(t_n - t_ap) = target."""
    grid = np.arange(SEARCH[0], min(SEARCH[1], latest), STEP)
    residual = at(t, shaper, t_n - grid) - target
    sign = np.sign(residual)
    change = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(change) != 1:
        raise MeasureError(f"{len(change)} instants near {t_n * 1e9:.2f} ns where the shaper had the read level")
    k = change[0]
    return grid[k] + residual[k] / (residual[k] - residual[k + 1]) * STEP


def analyse(w, plan):
    """Each cell's pedestal and every sample's t_ap and slope; one row a ramp or pulse sample."""
    t, shaper = w["time"], w["shaper"]
    values = cell_reads(w, plan)
    reads = plan["reads"]
    pedestal = {}
    for read, value in zip(reads, values):
        if read["kind"] == "dc":
            if read["cell"] in pedestal:
                raise MeasureError(f"cell {read['cell']} has two pedestal reads")
            pedestal[read["cell"]] = value - read["level"]
    rows = []
    for read, value in zip(reads, values):
        if read["kind"] == "dc":
            continue
        if read["cell"] not in pedestal:
            raise MeasureError(f"cell {read['cell']} has no pedestal read")
        t_n = read["sampled_ns"] * 1e-9
        latest = read["lead_ns"] if read["kind"] == "ramp" else read["into_pulse_ns"]
        t_ap = solve_delay(t, shaper, t_n, value - pedestal[read["cell"]], latest * 1e-9)
        instant = t_n - t_ap
        ends = at(t, shaper, [instant - SLOPE_SPAN, instant + SLOPE_SPAN])
        slope = (ends[1] - ends[0]) / (2 * SLOPE_SPAN)
        rows.append({"name": name_of(read), "kind": read["kind"], "cell": read["cell"],
                     "slope_mv_ns": float(slope * 1e-6), "t_ap_ns": float(t_ap * 1e9),
                     "read_v": float(value), "pedestal_mv": float(pedestal[read["cell"]] * 1e3)})
    if len(rows) < 2:
        raise MeasureError("fewer than two samples on a slope")
    return rows


def figures(rows):
    """t_ap of every sample, the slope of each pulse sample, and the spread of t_ap over all of
    them with what it costs a sample at 100 mV/ns."""
    out = {}
    for row in rows:
        out[f"t_ap_{row['name']}_ns"] = row["t_ap_ns"]
        if row["kind"] == "pulse":
            out[f"slope_{row['name']}_mv_ns"] = row["slope_mv_ns"]
    delays = [row["t_ap_ns"] for row in rows]
    out["t_ap_spread_ns"] = max(delays) - min(delays)
    out["spread_at_100_mv"] = out["t_ap_spread_ns"] * 100.0
    return out


def write_curve(rows, path, corner=""):
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["corner", "sample", "kind", "cell", "slope_mv_ns", "t_ap_ns", "read_v", "pedestal_mv"])
        for row in rows:
            out.writerow([corner, row["name"], row["kind"], row["cell"], f"{row['slope_mv_ns']:.3f}",
                          f"{row['t_ap_ns']:.4f}", f"{row['read_v']:.6f}", f"{row['pedestal_mv']:.4f}"])


def collect(folder, out):
    """One CSV of the curves that the runs under `folder` wrote, a corner each; a corner that
    has none fails."""
    found = sorted(Path(folder).rglob("aperture_curve.csv"))
    if not found:
        raise MeasureError(f"no aperture curve under {folder}")
    lines = []
    for path in found:
        corner = path.parent.name
        with open(path) as f:
            table = list(csv.reader(f))
        if len(table) < 3 or table[0][0] != "corner":
            raise MeasureError(f"{path}: no curve")
        lines += [[corner] + row[1:] for row in table[1:]]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(table[0])
        writer.writerows(lines)
    return sorted({line[0] for line in lines})


def plot(csv_path, out, run):
    """t_ap against the slope's size at each corner: rising ramps joined by a line, falling ramps
    dashed, pulse edges as points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with open(csv_path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise MeasureError(f"{csv_path}: no rows")
    fig, ax = plt.subplots(figsize=(7.6, 4.2), dpi=100)
    for k, corner in enumerate(("tt", "ss", "ff", "sf", "fs")):
        mine = [r for r in rows if r["corner"] == corner]
        if not mine:
            raise MeasureError(f"{csv_path}: no curve at {corner}")
        colour = f"C{k}"
        for prefix, style, label in (("up", "-", corner), ("down", "--", None)):
            ramp = sorted((abs(float(r["slope_mv_ns"])), float(r["t_ap_ns"]))
                          for r in mine if r["kind"] == "ramp" and r["sample"].startswith(prefix))
            if ramp:
                ax.plot(*zip(*ramp), style, color=colour, marker="o", markersize=3, label=label)
        pulse = [(abs(float(r["slope_mv_ns"])), float(r["t_ap_ns"])) for r in mine if r["kind"] == "pulse"]
        if pulse:
            ax.plot(*zip(*pulse), "s", color=colour, markersize=5, fillstyle="none")
    ax.set_xlabel("slope of vin at the sampling instant, mV/ns")
    ax.set_ylabel("aperture delay t_ap, ns")
    ax.grid(alpha=0.3)
    ax.legend(title="solid: rising ramps\ndashed: falling ramps\nsquares: 1.0 V pulse\nleading edges",
              fontsize=8, title_fontsize=8, bbox_to_anchor=(1.02, 1.0), loc="upper left")
    ax.set_title(f"aperture delay against slope\n{run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    return 0


def main(argv):
    if len(argv) == 5 and argv[1] == "plot":
        return plot(argv[2], argv[3], argv[4])
    if len(argv) > 1 and argv[1] == "curve":
        corners = collect(argv[2], argv[3])
        print(f"{argv[3]}: corners {' '.join(corners)}")
        return 0
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    plan = json.loads(open(os.path.join("build", "stim", "aperture.json")).read())
    rows = analyse(load(os.path.join(run_dir, "aperture.raw")), plan)
    write_curve(rows, os.path.join(run_dir, "aperture_curve.csv"), os.environ.get("SIGNOFF_CORNER", ""))
    for name, value in figures(rows).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
