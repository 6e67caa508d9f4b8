"""Figures of the DC benches: pedestal (sigma_mv), droop (droop_mv), wake (t_us, sleep_ua).

In the channel decks (pedestal, wake) each read is taken where rd_valid falls, as the ADC does,
and matched to its trigger and sample. The droop deck is a few-cell bench with no logic: its
reads are taken at the instants where the logic's rd_valid would fall, and checked against the
selects that the bench gave.
"""
import json
import os
import sys

import numpy as np

from measure.channel import PERIOD, clock_edges, load, read_table
from measure.waves import MeasureError, at, mean_between

WAKE_BAND = 1e-3           # a settled pedestal is within 1 mV
SETTLED_READS = 6          # the last reads define the settled pedestal
SETTLED_SPAN = 0.5e-6


def cell_pedestals(w, plan):
    """Each cell's pedestal (V), read less the DC level, averaged over its reads; cells 0 to 15."""
    offset = cell_reads(w, plan) - plan["level"]
    cell = np.array([r["cell"] for r in plan["reads"]])
    if sorted(set(cell.tolist())) != list(range(16)):
        raise MeasureError(f"reads cover cells {sorted(set(cell.tolist()))}, not all sixteen")
    return np.array([offset[cell == c].mean() for c in range(16)])


def pedestal(w, plan):
    per_cell = cell_pedestals(w, plan)
    return {"sigma_mv": float(np.std(per_cell, ddof=1) * 1e3), "mean_mv": float(per_cell.mean() * 1e3),
            "spread_mv": float(np.ptp(per_cell) * 1e3)}


READ_WINDOW = 0.1          # a read more than 0.1 V from its written level did not take place


def cell_reads(w, plan):
    """The reads of a bench whose logic bits come from the bench (the few-cell benches and the
    pedestal deck), each taken by the ADC at its planned instant, checked against the record: the
    clock's edges where the plan has them, the read's cell alone on rsel and the readout out of
    reset at that instant, and the value near the level written. One value (V) for each of
    plan["reads"]."""
    t = w["time"]
    vddl = float(np.median(w["vddl"]))
    edges = clock_edges(t, w["clk"], vddl)
    period, first = plan["period_ns"] * 1e-9, plan["clk0_ns"] * 1e-9
    if abs(edges[0] - first) > 0.05 * period or abs(np.median(np.diff(edges)) - period) > 1e-3 * period:
        raise MeasureError("the clock's edges are not where the plan has them")
    values = []
    for read in plan["reads"]:
        when = read["read_ns"] * 1e-9
        if when > t[-1] or when > edges[-1] + period:
            raise MeasureError(f"the record ends before the read of cell {read['cell']} at {read['read_ns']:.1f} ns")
        w[f"a_rsel{read['cell']}"]              # the read cell's select must be in the record
        selected = [c for c in range(16) if f"a_rsel{c}" in w and at(t, w[f"a_rsel{c}"], when)[0] < vddl / 2]
        if selected != [read["cell"]]:
            raise MeasureError(f"cells {selected} on rsel at {read['read_ns']:.1f} ns, planned {read['cell']}")
        if at(t, w["a_ro_rst"], when)[0] < vddl / 2:
            raise MeasureError(f"the readout is in reset at the read at {read['read_ns']:.1f} ns")
        value = float(at(t, w["vout"], when)[0])
        if "level" in read and abs(value - read["level"]) > READ_WINDOW:
            raise MeasureError(f"cell {read['cell']} read {value:.4f} V where {read['level']} V was written")
        values.append(value)
    return np.array(values)


def droop(w, plan):
    """The held cell's change between its read after the short hold and its read after the long
    one, per microsecond of extra hold, at each level: droop_low_mv held at the bottom of the
    span while the bus writes the top, droop_high_mv the other way (signed, mV in 1 us), and
    droop_mv, the worse of the two in size."""
    values = cell_reads(w, plan)
    levels = sorted({r["level"] for r in plan["reads"]})
    if len(levels) != 2:
        raise MeasureError(f"droop needs two levels, the plan has {levels}")
    figures = {}
    for name, level in zip(("low", "high"), levels):
        mine = [(r, v) for r, v in zip(plan["reads"], values) if r["level"] == level]
        holds = {r["hold"]: (r, v) for r, v in mine}
        if len(mine) != 2 or sorted(holds) != ["long", "short"]:
            raise MeasureError(f"at {level} V the plan needs one read after the short hold and one after the long one")
        (short, v_short), (long_, v_long) = holds["short"], holds["long"]
        if short["cell"] != long_["cell"]:
            raise MeasureError(f"at {level} V the two reads are of cells {short['cell']} and {long_['cell']}")
        extra = (long_["read_ns"] - long_["sampled_ns"]) - (short["read_ns"] - short["sampled_ns"])
        if abs(extra - plan["extra_hold_ns"]) > 1.0:
            raise MeasureError(f"at {level} V the long hold is {extra:.1f} ns longer, planned {plan['extra_hold_ns']} ns")
        figures[f"droop_{name}_mv"] = (v_long - v_short) * 1e3 * (1e3 / extra)
    figures["droop_mv"] = max(abs(figures["droop_low_mv"]), abs(figures["droop_high_mv"]))
    return {k: float(v) for k, v in sorted(figures.items())}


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
