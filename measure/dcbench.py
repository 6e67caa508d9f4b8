"""Figures of the DC benches: pedestal (sigma_mv), droop (droop_mv), wake (t_us, sleep_ua).

Each read is taken where rd_valid falls, as the ADC does, and matched to its trigger and sample.
"""
import json
import os
import sys

import numpy as np

from measure.channel import PERIOD, load, read_table
from measure.waves import MeasureError, mean_between

WAKE_BAND = 1e-3           # a settled pedestal is within 1 mV
SETTLED_READS = 6          # the last reads define the settled pedestal
SETTLED_SPAN = 0.5e-6


def cell_pedestals(w, plan):
    """Each cell's pedestal (V), read less the DC level, averaged over its reads; cells 0 to 15."""
    rows = read_table(w, plan)
    offset = rows["value"] - plan["level"]
    cells = sorted(set(rows["cell"].tolist()))
    if cells != list(range(16)):
        raise MeasureError(f"reads cover cells {cells}, not all sixteen")
    return np.array([offset[rows["cell"] == c].mean() for c in range(16)])


def pedestal(w, plan):
    per_cell = cell_pedestals(w, plan)
    return {"sigma_mv": float(np.std(per_cell, ddof=1) * 1e3), "mean_mv": float(per_cell.mean() * 1e3),
            "spread_mv": float(np.ptp(per_cell) * 1e3)}


def droop(w, plan):
    rows = read_table(w, plan)
    if len(rows["value"]) != 6:
        raise MeasureError("droop needs exactly two triggers")
    if list(rows["cell"][:3]) != list(rows["cell"][3:]):
        raise MeasureError(f"the second trigger read cells {list(rows['cell'][3:])}, not {list(rows['cell'][:3])}")
    hold_short = rows["read"][:3] - rows["sampled"][:3]
    hold_long = rows["read"][3:] - rows["sampled"][3:]
    extra = hold_long - hold_short
    if np.any(np.abs(extra - plan["extra_hold_cycles"] * PERIOD) > 0.1 * PERIOD):
        raise MeasureError("the second hold is not the planned length")
    change = (rows["value"][3:] - rows["value"][:3]) * (1e-6 / extra)
    worst = int(np.argmax(np.abs(change)))
    return {"droop_mv": float(abs(change[worst]) * 1e3), "droop_signed_mv": float(change[worst] * 1e3)}


def wake(w, plan):
    t = w["time"]
    start, stop = (x * 1e-9 for x in plan["sleep_ns"])
    sleep = -(mean_between(t, w["i(vdd)"], start, stop) + mean_between(t, w["i(vddl)"], start, stop))

    rows = read_table(w, plan)
    run_at = plan["run_ns"] * 1e-9
    if len(rows["value"]) < 2 * SETTLED_READS:
        raise MeasureError("too few reads to see the channel settle")
    offset = rows["value"] - plan["level"]
    settled = offset[-SETTLED_READS:].mean()
    outside = np.nonzero(np.abs(offset - settled) > WAKE_BAND)[0]
    first_good = 0 if not len(outside) else outside[-1] + 1
    # settled means it then stays in the band for at least half a microsecond of samples
    if rows["sampled"][-1] - rows["sampled"][min(first_good, len(offset) - 1)] < SETTLED_SPAN:
        raise MeasureError("the pedestal had not settled within 1 mV half a microsecond before the last read")
    t_wake = rows["sampled"][first_good] - run_at

    # The shipped logic takes run at the first edge after it rises, is ready N_READY - 1 edges
    # later, and accepts samples from two edges after that. Its first samples are settled when
    # the pedestal has settled before the first of them (ship_lead_us >= 0); from then on the
    # channel holds a DC steady state, so this needs no reads that late in the deck.
    edges = rows["edges"]
    taken = int(np.searchsorted(edges, run_at))
    first_shipped = taken + plan["n_ready_shipped"] + 1
    t_first = edges[0] + first_shipped * PERIOD - run_at
    t_ship = t_first + 2 * PERIOD
    return {"t_us": float(t_wake * 1e6), "sleep_ua": float(sleep * 1e6), "t_ship_us": float(t_ship * 1e6),
            "ship_lead_us": float((t_first - t_wake) * 1e6), "settled_mv": float(settled * 1e3)}


MEASURES = {"pedestal": pedestal, "droop": droop, "wake": wake}


def main(argv):
    bench = argv[1]
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    plan = json.loads(open(os.path.join("build", "stim", f"{bench}.json")).read())
    figures = MEASURES[bench](load(os.path.join(run_dir, f"{bench}.raw")), plan)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
