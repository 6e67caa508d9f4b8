"""Channel bench figures: match_mv, inl_mv, settle_mv, run_mw, with t_ap and the pedestal.

Each read is compared with the shaper's output at the instant that its trigger and the latency
predict (the clock's rising edge of the sample's cycle), less the aperture delay t_ap, plus a
pedestal. The pedestal is the staircase's mean offset, and t_ap is fitted on the reads of edges
of 30 mV/ns or more, where 0.1 ns is 3 mV or more; the fit is held to the physical range of t_ap,
so a latency slip of a whole cycle shows as a large match error.
"""
import json
import os
import sys

import numpy as np

from measure import raw
from measure.waves import MeasureError, at, bits, crossings, mean_between

PERIOD = 25e-9
T_AP_RANGE = 5e-9          # physical range of the aperture delay
SETTLE_AFTER = 20e-9       # after the top switch closes
WSEL_PROBE = 6e-9          # after rising edge n-1, wsel holds the cell of sample n
HELD_PROBE = 2e-9          # before rising edge n-1, the cell of sample n still holds its old sample
EDGE_SLOPE = 30e6          # V/s: t_ap is fitted on reads of edges at least this steep
EDGE_READS = 3
SPAN_TOLERANCE = 0.05      # V: a settling cell must change by the planned step, its reference not at all


def clock_edges(t, clk, vddl):
    edges = crossings(t, clk, vddl / 2, +1)
    if len(edges) < 10:
        raise MeasureError("fewer than ten clock edges")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - PERIOD) > 0.01 * PERIOD):
        raise MeasureError("clock edges are not 25 ns apart")
    return edges


def triggers(w, edges, vddl):
    """Cycles whose rising edge saw trig high, and whether each was refused."""
    level = at(w["time"], w["trig"], edges) > vddl / 2
    cycles = np.nonzero(level)[0]
    lost = at(w["time"], w["trig_lost"], edges[cycles] + PERIOD / 2) > vddl / 2
    return cycles, lost


def reads(w, vddl):
    """(time, value, cell, index) of every read, taken where rd_valid falls."""
    t = w["time"]
    when = crossings(t, w["rd_valid"], vddl / 2, -1)
    probe = when - 3e-9
    cell = bits(t, [w[f"rd_addr{i}"] for i in range(4)], probe, vddl)
    index = bits(t, [w["rd_idx0"], w["rd_idx1"]], probe, vddl)
    return when, at(t, w["vout"], when), cell, index


def read_table(w, plan):
    """Every read of a run, checked against its plan: the triggers seen are the planned ones,
    none was refused, each gave three reads with rd_idx 0, 1, 2. One entry per read."""
    t = w["time"]
    vddl = float(np.median(w["vddl"]))
    edges = clock_edges(t, w["clk"], vddl)
    cycles, lost = triggers(w, edges, vddl)
    planned = sorted(p["cycle"] for p in plan["triggers"])
    if list(cycles) != planned:
        raise MeasureError(f"triggers seen at cycles {list(cycles)}, planned {planned}")
    if lost.any():
        raise MeasureError(f"trigger refused at cycle {cycles[lost][0]}")
    when, value, cell, index = reads(w, vddl)
    if len(when) != 3 * len(cycles):
        raise MeasureError(f"{len(when)} reads for {len(cycles)} triggers")
    if np.any(index != np.tile([0, 1, 2], len(cycles))):
        raise MeasureError("rd_idx does not run 0, 1, 2 for each trigger")
    latency = {p["cycle"]: int(p.get("latency", plan["latency"])) for p in plan["triggers"]}
    samples = np.array([c - latency[c] - 1 + k for c in cycles for k in range(3)])
    return {"sample": samples, "sampled": edges[samples], "read": when, "cell": cell, "value": value,
            "index": index, "edges": edges, "cycles": cycles}


def written_cell(w, edges, sample, vddl):
    """Cell on wsel just after rising edge sample-1: the one that stores s(sample)."""
    probe = edges[sample - 1] + WSEL_PROBE
    high = [i for i in range(16) if at(w["time"], w[f"wsel{i}"], probe)[0] > vddl / 2]
    if len(high) != 1:
        raise MeasureError(f"wsel is not one-hot before sample {sample}")
    return high[0]


def fit_delay(times, values, t, vin):
    """The delay d that minimises the squared residual of values - vin(times - d)."""
    grid = np.arange(-12.5e-9, 12.5e-9, 1e-12)
    residual = values[None, :] - at(t, vin, (times[None, :] - grid[:, None]).ravel()).reshape(len(grid), -1)
    return float(grid[int(np.argmin(np.sum(residual ** 2, axis=1)))])


def slope_at(t, vin, when, half=0.1e-9):
    return (at(t, vin, when + half) - at(t, vin, when - half)) / (2 * half)


def analyse(w, plan):
    """Figures of one channel run from its waves (a dict of arrays, volts, amperes, seconds)."""
    t = w["time"]
    vddl = float(np.median(w["vddl"]))
    vdd = float(np.median(w["vdd"]))
    rows = read_table(w, plan)
    edges, cycles = rows["edges"], rows["cycles"]
    when, value, cell, index = rows["read"], rows["value"], rows["cell"], rows["index"]
    planned = {p["cycle"]: p["kind"] for p in plan["triggers"]}

    samples = rows["sample"]
    kinds = [planned[c] for c in cycles for _ in range(3)]
    if np.any(when <= edges[samples]):
        raise MeasureError("a read came before its sample")
    addr_errors = sum(int(cell[i] != written_cell(w, edges, s, vddl)) for i, s in enumerate(samples))

    predicted = edges[samples]
    stair = np.array([k == "stair" for k in kinds])
    if stair.sum() < 9:
        raise MeasureError("fewer than nine staircase reads")
    pedestal = float(np.mean(value[stair] - at(t, w["shaper"], predicted[stair])))
    slope = slope_at(t, w["shaper"], predicted)
    steep = np.abs(slope) >= EDGE_SLOPE
    if steep.sum() < EDGE_READS:
        raise MeasureError(f"fewer than {EDGE_READS} reads on edges of 30 mV/ns or more to fit the aperture delay")
    t_ap = fit_delay(predicted[steep], value[steep] - pedestal, t, w["shaper"])
    held = float(np.clip(t_ap, -T_AP_RANGE, T_AP_RANGE))
    expected = at(t, w["shaper"], predicted - held)
    error = value - pedestal - expected
    inl = endpoint_inl(expected[stair], value[stair] - pedestal)

    settle, steps = [], {}
    pt_rise = crossings(t, w["pt"], vdd / 2, +1)
    for step in plan["settle_steps"]:
        pair = []
        for role, sample in (("cell", step["sample"]), ("reference", step["reference"])):
            c = written_cell(w, edges, sample, vddl)
            later = pt_rise[pt_rise > edges[sample - 1]]
            if not len(later):
                raise MeasureError("no top-switch closing after the step")
            plates = w[f"t{c}"] - w[f"b{c}"]
            old, new = at(t, plates, [edges[sample - 1] - HELD_PROBE, later[0] + SETTLE_AFTER])
            planned = step["written_v"] - (step["held_v"] if role == "cell" else step["reference_held_v"])
            if abs((new - old) - planned) > SPAN_TOLERANCE:
                raise MeasureError(f"the {step['direction']} step's {role} changed by {new - old:.3f} V, "
                                   f"not the planned {planned:.3f} V")
            steps[f"settle_{step['direction']}_{role}_old_v"] = float(old)
            steps[f"settle_{step['direction']}_{role}_new_v"] = float(new)
            pair.append(new)
        settle.append(abs(pair[0] - pair[1]))

    start, stop = (x * 1e-9 for x in plan["window_ns"])
    power = -(mean_between(t, w["vdd"] * w["i(vdd)"], start, stop)
              + mean_between(t, w["vddl"] * w["i(vddl)"], start, stop))

    return {
        "match_mv": float(np.max(np.abs(error)) * 1e3),
        "inl_mv": inl * 1e3,
        "settle_mv": float(max(settle) * 1e3),
        "run_mw": float(power * 1e3),
        "t_ap_ns": float(t_ap * 1e9),
        "pedestal_mv": float(pedestal * 1e3),
        "addr_errors": addr_errors,
        "reads": int(len(when)),
        "edge_reads": int(steep.sum()),
        **steps,
        "table": [{"sample": int(s), "kind": k, "cell": int(c), "index": int(i), "predicted_ns": p * 1e9,
                   "slope_mv_per_ns": float(d * 1e-6), "read_v": float(v), "expected_v": float(e + pedestal),
                   "error_mv": float(x * 1e3)}
                  for s, k, c, i, p, d, v, e, x in zip(samples, kinds, cell, index, predicted, slope, value,
                                                       expected, error)],
    }


def endpoint_residual(x, y):
    """y less the line through its two extreme points in x, point by point."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    low, high = np.argmin(x), np.argmax(x)
    if x[high] - x[low] < 0.5:
        raise MeasureError("the staircase spans less than 0.5 V")
    line = y[low] + (x - x[low]) * (y[high] - y[low]) / (x[high] - x[low])
    return y - line


def endpoint_inl(x, y):
    """Largest distance of y from the line through its two extreme points in x."""
    return float(np.max(np.abs(endpoint_residual(x, y))))


def load(raw_path, names=None):
    waves = raw.read(raw_path)
    renamed = {}
    for name, values in waves.items():
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        renamed[key.split(".")[-1] if key.startswith("xchan.") else key] = values
        if key.endswith("#branch"):
            renamed[f"i({key[:-7]})"] = values
    return renamed


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    plan = json.loads(open(os.path.join("build", "stim", "channel.json")).read())
    figures = analyse(load(os.path.join(run_dir, "channel.raw")), plan)
    with open(os.path.join(run_dir, "channel_reads.json"), "w") as out:
        json.dump(figures["table"], out, indent=1)
    for name, value in figures.items():
        if name != "table":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
