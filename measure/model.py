"""The channel's real-number model: its parameters from the analog part at one corner, and its
agreement with the transistor channel.

    python3 -m measure.model params      parameters from the path and noise decks (model_blocks)
    python3 -m measure.model agreement   the same, then the model against the channel (model)

Both run as signoff command benches, which give the corner's header and cells and a run folder.
The path deck is the channel's analog part driven by the logic's select pattern (model_path.inc):
three DC levels give gain, curvature and pedestal, a 10 mV/ns ramp the aperture delay, a held
cell the droop, and the read's first microseconds the readout's time constant. The noise is
benches/noise.sp's estimate. The model's parameters are read values, so every figure of the path
deck includes the buffer, the write, the hold and the flip-around read together.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.channel import load, read_table
from measure.waves import MeasureError, at, crossings

ROOT = Path(__file__).resolve().parent.parent
STIM = ROOT / "build" / "stim"
REPLAY = ROOT / "build" / "tb" / "turnstile_model_replay.vvp"
RELEASED = ROOT / "model" / "params"
LEVELS = (0.6, 1.1, 1.6)          # where a parameter set is turned into read values
SETTLED = 0.05                    # fraction of the step left when tau_read is taken


def compose(template, header, netlist, extra=""):
    """A runnable deck from a bench template: the corner's header and cells after the title, the
    template's own corner parameters, models and project cells left out, paths made absolute."""
    lines = Path(template).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}", extra]
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".param" and re.match(r"\.param\s+vdd\s*=", line, re.I):
            continue
        if word == ".lib" or (word == ".include" and ("/build/netlist/" in line or "sca_array.spice" in line)):
            continue
        out.append(line.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
    return "\n".join(out) + "\n"


def sca_cell():
    """The single storage cell of the schematic, for decks that use one cell on its own."""
    text = (ROOT / "spice" / "sca_array.spice").read_text()
    match = re.search(r"^\.subckt sca_cell .*?^\.ends sca_cell", text, re.M | re.S)
    if not match:
        raise MeasureError("spice/sca_array.spice holds no sca_cell")
    return match.group(0)


def simulate(name, text, run_dir):
    """Runs one deck in its own folder (run.log, as every deck of the sign-off); a failed run or
    one that leaves no analysis time fails the bench."""
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if code != 0 or "Total analysis time" not in output:
        raise MeasureError(f"{name}: ngspice failed (exit {code}), see {folder / 'run.log'}")
    for bad in ("Error:", "error:", "Timestep too small", "singular matrix"):
        if bad in output:
            raise MeasureError(f"{name}: '{bad}' in {folder / 'run.log'}")
    return folder


def path_params(w, plan):
    """Parameters from the path deck's waves (time, vout, shaper, t3, b3)."""
    t, vout = w["time"], w["vout"]
    read = at(t, vout, np.array(plan["read_ns"]) * 1e-9)
    mid = plan["mid"]
    written = {int(c): v for c, v in plan["written"].items()}
    by_level = {level: read[c] for c, level in written.items()}
    if sorted(by_level) != sorted(LEVELS):
        raise MeasureError(f"the path deck writes {sorted(by_level)}, not {LEVELS}")
    low, high = LEVELS[0] - mid, LEVELS[-1] - mid
    r_low, r_mid, r_high = (by_level[v] for v in LEVELS)
    pedestal = r_mid - mid
    # read = mid + pedestal + gain x + curvature x^2, x = level - mid, through the three levels
    curvature = ((r_high - r_mid) / high - (r_low - r_mid) / low) / (high - low)
    gain = (r_high - r_mid) / high - curvature * high

    # aperture delay: the ramp cell's level, found from its read, against the ramp
    ramp = plan["ramp"]
    x = solve_level(read[ramp["cell"]] - mid - pedestal, gain, curvature)
    t_ap = -x / ramp["v_per_ns"]

    # droop: the ramp cell's plates across its hold, before its read starts
    first, last = (s * 1e-9 for s in plan["hold_probe_ns"])
    held = at(t, w["t3"] - w["b3"], [first, last])
    droop = (held[1] - held[0]) / (last - first) * 1e-6 * 1e3

    # readout time constant: from the release of the first read to 5 % of its step
    release = plan["release_ns"][0] * 1e-9
    start = at(t, vout, release)[0]
    final = read[0]
    window = (t > release) & (t < plan["read_ns"][0] * 1e-9)
    near = np.abs(vout[window] - final) <= SETTLED * abs(final - start)
    if abs(final - start) < 0.05 or not near.any():
        raise MeasureError("the first read does not settle as a step")
    tau = (t[window][np.argmax(near)] - release) / np.log(1 / SETTLED)

    return {"gain": float(gain), "curvature_per_v": float(curvature), "pedestal_mv": float(pedestal * 1e3),
            "t_ap_ns": float(t_ap), "droop_mv_per_us": float(droop), "tau_read_ns": float(tau * 1e9),
            "v_mid": float(mid)}


def solve_level(y, gain, curvature):
    """x with gain x + curvature x^2 = y, the root near y / gain."""
    if abs(curvature) < 1e-12:
        return y / gain
    roots = np.roots([curvature, gain, -y])
    roots = roots[np.isreal(roots)].real
    return float(roots[np.argmin(np.abs(roots - y / gain))])


def read_value(params, level):
    x = level - params["v_mid"]
    return params["v_mid"] + params["pedestal_mv"] * 1e-3 + params["gain"] * x + params["curvature_per_v"] * x * x


def noise_uv(run_dir, header, netlist):
    folder = simulate("noise", compose(ROOT / "benches" / "noise.sp", header, netlist, sca_cell()), run_dir)
    found = re.findall(r"^total_uv = ([0-9.eE+-]+)", (folder / "run.log").read_text(), re.M)
    if len(found) != 1:
        raise MeasureError("the noise deck printed no total_uv")
    return float(found[0])


def write_params(params, path, source):
    names = ("gain", "curvature_per_v", "pedestal_mv", "t_ap_ns", "noise_uv", "droop_mv_per_us",
             "tau_read_ns", "v_mid")
    lines = [f"# generated by measure/model.py ({source}): do not edit"]
    lines += [f"{name} {params[name]:.6g}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = line.split()
            params[name] = float(value)
    return params


def parameters(run_dir):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    plan = json.loads((STIM / "model_path.json").read_text())
    folder = simulate("model_path", compose(ROOT / "benches" / "model_path.sp", header, netlist), run_dir)
    params = path_params(load_core(folder / "model_path.raw"), plan)
    params["noise_uv"] = noise_uv(run_dir, header, netlist)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    write_params(params, Path(run_dir) / "model_params.txt", f"corner {corner}")
    return params


def load_core(raw_path):
    """Waves of a deck whose channel is xcore: the last part of each name."""
    waves = load(raw_path)
    return {name.split(".")[-1]: values for name, values in waves.items()}


def release_error_mv(params, released):
    """Largest difference of read values over the span between two parameter sets."""
    return max(abs(read_value(params, v) - read_value(released, v)) for v in LEVELS) * 1e3


def model_reads(params_file, events_file):
    output = subprocess.run(["vvp", "-n", str(REPLAY), f"+params={params_file}", f"+stim={events_file}",
                             "+noiseless"], capture_output=True, text=True)
    if output.returncode != 0:
        raise MeasureError(f"the model's replay failed: {output.stderr.strip()[-300:]}")
    reads = []
    for line in output.stdout.splitlines():
        if line.startswith("read "):
            _, t_ns, cell, index, value = line.split()
            reads.append((float(t_ns), int(cell), int(index), float(value)))
    if not reads:
        raise MeasureError("the model's replay printed no read")
    return reads


def agreement(run_dir, params):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    plan = json.loads((STIM / "model.json").read_text())
    folder = simulate("model_channel", compose(ROOT / "benches" / "model_channel.sp", header, netlist), run_dir)
    rows = read_table(load(folder / "model_channel.raw"), plan)
    if list(rows["sample"]) != plan["samples"]:
        raise MeasureError(f"the channel read samples {list(rows['sample'])}, planned {plan['samples']}")
    model = model_reads(Path(run_dir) / "model_params.txt", STIM / "model_events.txt")
    if len(model) != len(rows["value"]):
        raise MeasureError(f"the model read {len(model)} times, the channel {len(rows['value'])}")
    error = []
    for k, (t_ns, cell, index, value) in enumerate(model):
        if (cell, index) != (rows["cell"][k], rows["index"][k]):
            raise MeasureError(f"read {k}: the model read cell {cell} slot {index}, the channel "
                               f"cell {rows['cell'][k]} slot {rows['index'][k]}")
        if abs(t_ns * 1e-9 - rows["read"][k]) > 2e-9:
            raise MeasureError(f"read {k}: the model read at {t_ns} ns, the channel at {rows['read'][k] * 1e9:.2f} ns")
        error.append(value - rows["value"][k])
    table = [{"level_v": level, "cell": int(c), "channel_v": float(v), "model_v": m[3], "error_mv": e * 1e3}
             for level, c, v, m, e in zip(plan["levels"], rows["cell"], rows["value"], model, error)]
    (Path(run_dir) / "model_reads.json").write_text(json.dumps(table, indent=1) + "\n")
    return {"err_mv": float(np.max(np.abs(error)) * 1e3), "reads": len(error)}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("params", "agreement"):
        print("usage: python3 -m measure.model params|agreement", file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        params = parameters(run_dir)
        figures = dict(params)
        if argv[1] == "params":
            released = RELEASED / f"{os.environ.get('SIGNOFF_CORNER', 'tt')}.txt"
            if not released.exists():
                raise MeasureError(f"no released parameters {released}")
            figures["release_err_mv"] = release_error_mv(params, read_params(released))
        else:
            figures.update(agreement(run_dir, params))
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
