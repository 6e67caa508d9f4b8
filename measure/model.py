"""The channel's real-number model: its parameters from a few-cell bench at one corner, and its
agreement with the transistor channel.

    python3 -m measure.model params      parameters from the few-cell and noise decks (model_blocks)
    python3 -m measure.model agreement   the same parameters, and the model against the channel's
                                         comparison deck (model)
    python3 -m measure.model release RUN_ROOT "the run"
                                         copies a run's parameters into model/params, the
                                         released set that model_blocks holds the circuit to

Both run as signoff command benches, which give the corner's header and cells and a run folder.
The parameters come from the write and read path of three cells under their own controls
(benches/model_cells.sp on benches/cells_bench.inc: the buffer, the phase generator, the cells'
controls, the drawn array and the readout, biased by sca_bias): four DC levels between the
comparison's give the gain, curvature and pedestal, a 10 mV/ns ramp in each cell the aperture
delay, a held cell the droop, and a read's first nanoseconds the readout's time constant. The
noise is benches/noise.sp's estimate. The comparison deck (model.inc) is the whole channel with
its logic at the five comparison levels, three reads each. Every parameter is a read value, so
each includes the buffer, the write, the hold and the flip-around read together.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.channel import load, read_table
from measure.waves import MeasureError, at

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


def simulate(decks, run_dir):
    """Runs decks side by side, each in its own folder (run.log, as every deck of the sign-off),
    and returns their folders by name; a failed run or one that leaves no analysis time fails the
    bench."""
    started = {}
    for name, text in decks:
        folder = Path(run_dir) / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        log = open(folder / "run.log", "w")
        started[name] = (folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                                        stderr=subprocess.STDOUT))
    folders, failure = {}, None
    for name, (folder, log, process) in started.items():
        code = process.wait()
        log.close()
        output = (folder / "run.log").read_text(errors="replace")
        bad = [word for word in ("Error:", "error:", "Timestep too small") if word in output]
        if unresolved_singular(output):
            bad.append("singular matrix")
        if code != 0 or "Total analysis time" not in output:
            failure = f"{name}: ngspice failed (exit {code}), see {folder / 'run.log'}"
        elif bad:
            failure = f"{name}: '{bad[0]}' in {folder / 'run.log'}"
        if failure:
            for _, other_log, other in started.values():
                other.kill()
                other.wait()
                other_log.close()
            raise MeasureError(failure)
        folders[name] = folder
    return folders


def unresolved_singular(log):
    """A singular matrix that ngspice did not get past: any such warning but one on which gmin
    stepping then found the operating point (the few-cell deck's first Newton step at the
    operating point meets one on a write switch's internal node, and gmin stepping converges)."""
    lines = log.splitlines()
    for k, line in enumerate(lines):
        if "singular matrix" in line:
            if not any("gmin stepping completed" in later for later in lines[k + 1:k + 5]):
                return True
    return False


def path_params(w, plan):
    """Parameters from the few-cell deck's waves (time, vout and the plates of a held cell). Each
    read at a DC level, less the droop over its own hold, is fitted by least squares as
        read - v_mid = pedestal + gain x + curvature x^2
    with x the written level less v_mid; the ramps' reads then give the aperture delay. The
    model's slot terms stay zero. Fitted exactly through each slot's three reads, they took up
    the pedestals of the cells those reads happened to use, and the model's transfer then bowed
    by 2 mV where the channel's bows by 0.6 mV (docs/failures.md)."""
    t, vout = w["time"], w["vout"]
    mid = plan["mid"]
    reads = plan["reads"]
    value = at(t, vout, np.array([r["read_ns"] for r in reads]) * 1e-9)
    hold = np.array([r["read_ns"] - r["sampled_ns"] for r in reads]) * 1e-3      # us

    probe = plan["hold_probe"]
    first, last = (s * 1e-9 for s in probe["ns"])
    cell = probe["cell"]
    held = at(t, w[f"t{cell}"] - w[f"b{cell}"], [first, last])
    droop = (held[1] - held[0]) / (last - first) * 1e-6            # V/us
    y = value - mid - droop * hold

    fitted = [k for k, r in enumerate(reads) if r["level"] != "ramp"]
    x = np.array([reads[k]["level"] - mid for k in fitted])
    rows = np.column_stack([np.ones_like(x), x, x * x])
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise MeasureError("the deck's reads do not determine the model's parameters")
    solution = np.linalg.lstsq(rows, y[fitted], rcond=None)[0]
    pedestal, gain, curvature = solution
    residual = float(np.max(np.abs(rows @ solution - y[fitted])))

    # the ramp's three reads, each against the ramp's level at its own sample
    delays = []
    for k, r in enumerate(reads):
        if r["level"] == "ramp":
            level = solve_level(y[k] - pedestal, gain, curvature)
            delays.append((r["ramp_ns"] * plan["ramp"]["v_per_ns"] - level) / plan["ramp"]["v_per_ns"])
    if not delays:
        raise MeasureError("the deck has no ramp read")

    # readout time constant: from the release of the read at the highest level to 5 % of its step
    top = max(fitted, key=lambda k: reads[k]["level"])
    release = reads[top]["release_ns"] * 1e-9
    start = at(t, vout, release)[0]
    final = value[top]
    window = (t > release) & (t < reads[top]["read_ns"] * 1e-9)
    near = np.abs(vout[window] - final) <= SETTLED * abs(final - start)
    if not near.any():
        raise MeasureError("the read at the top of the span does not settle")
    tau = (t[window][np.argmax(near)] - release) / np.log(1 / SETTLED)

    return {"gain": float(gain), "curvature_per_v": float(curvature), "pedestal_mv": float(pedestal * 1e3),
            "t_ap_ns": float(np.mean(delays)), "droop_mv_per_us": float(droop * 1e3),
            "tau_read_ns": float(tau * 1e9), "v_mid": float(mid), "slot_mv": 0.0,
            "slot_gain": 0.0, "slot_curvature_per_v": 0.0, "fit_mv": residual * 1e3}


def solve_level(y, gain, curvature):
    """x with gain x + curvature x^2 = y, the root near y / gain."""
    if abs(curvature) < 1e-12:
        return y / gain
    roots = np.roots([curvature, gain, -y])
    roots = roots[np.isreal(roots)].real
    return float(roots[np.argmin(np.abs(roots - y / gain))])


def read_value(params, level, slot):
    """The model's read value of a level in read slot `slot`, noiseless, with no droop."""
    def term(name):
        return params.get(f"{name}[{slot}]", params.get(name, 0.0))
    x = level - params["v_mid"]
    pedestal = params["pedestal_mv"] + term("slot_mv")
    gain = params["gain"] + term("slot_gain")
    bow = params["curvature_per_v"] + term("slot_curvature_per_v")
    return params["v_mid"] + pedestal * 1e-3 + gain * x + bow * x * x


def noise_uv(folder):
    found = re.findall(r"^total_uv = ([0-9.eE+-]+)", (folder / "run.log").read_text(), re.M)
    if len(found) != 1:
        raise MeasureError("the noise deck printed no total_uv")
    return float(found[0])


def write_params(params, path, source):
    names = ("gain", "curvature_per_v", "pedestal_mv", "t_ap_ns", "noise_uv", "droop_mv_per_us",
             "tau_read_ns", "v_mid", "slot_mv", "slot_gain", "slot_curvature_per_v")
    lines = [f"# generated by measure/model.py ({source}): do not edit"]
    lines += [f"{name} {params[name]:.6g}" for name in names]
    lines += [f"{name} {value:.6g}" for name, value in params.items() if "[" in name]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = line.split()
            params[name] = float(value)
    return params


def parameters(run_dir, compare):
    """The model's parameters at the corner; with `compare`, the comparison deck runs beside the
    few-cell and noise decks, and its folder is returned too."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    plan = json.loads((STIM / "model_cells.json").read_text())
    decks = [("model_cells", compose(ROOT / "benches" / "model_cells.sp", header, netlist)),
             ("noise", compose(ROOT / "benches" / "noise.sp", header, netlist, sca_cell()))]
    if compare:
        decks.insert(0, ("model_channel", compose(ROOT / "benches" / "model_channel.sp", header, netlist)))
    folders = simulate(decks, run_dir)
    params = path_params(load_core(folders["model_cells"] / "model_cells.raw"), plan)
    params["noise_uv"] = noise_uv(folders["noise"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    write_params(params, Path(run_dir) / "model_params.txt", f"corner {corner}")
    return params, folders.get("model_channel")


def load_core(raw_path):
    """Waves of a deck by the last part of each name (xarr.t1 as t1)."""
    waves = load(raw_path)
    return {name.split(".")[-1]: values for name, values in waves.items()}


def release_error_mv(params, released):
    """Largest difference of read values over the span between two parameter sets."""
    return max(abs(read_value(params, v, k) - read_value(released, v, k)) for v in LEVELS for k in range(3)) * 1e3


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


def agreement(run_dir, folder):
    """The model against the comparison deck (in `folder`), read by read."""
    plan = json.loads((STIM / "model.json").read_text())
    rows = read_table(load(folder / "model_channel.raw"), plan)
    if list(rows["sample"]) != plan["samples"]:
        raise MeasureError(f"the channel read samples {list(rows['sample'])}, planned {plan['samples']}")
    model = model_reads(Path(run_dir) / "model_params.txt", STIM / "model_events.txt")
    if len(model) != len(rows["value"]):
        raise MeasureError(f"the model read {len(model)} times, the channel {len(rows['value'])}")
    error = []
    for k, (t_ns, cell, index, value) in enumerate(model):
        if k < plan["compared"]:
            continue
        if (cell, index) != (rows["cell"][k], rows["index"][k]):
            raise MeasureError(f"read {k}: the model read cell {cell} slot {index}, the channel "
                               f"cell {rows['cell'][k]} slot {rows['index'][k]}")
        if abs(t_ns * 1e-9 - rows["read"][k]) > 2e-9:
            raise MeasureError(f"read {k}: the model read at {t_ns} ns, the channel at {rows['read'][k] * 1e9:.2f} ns")
        error.append(value - rows["value"][k])
    first = plan["compared"]
    table = [{"level_v": level, "cell": int(c), "channel_v": float(v), "model_v": m[3], "error_mv": e * 1e3}
             for level, c, v, m, e in zip(plan["levels"], rows["cell"][first:], rows["value"][first:],
                                          model[first:], error)]
    (Path(run_dir) / "model_reads.json").write_text(json.dumps(table, indent=1) + "\n")
    return {"err_mv": float(np.max(np.abs(error)) * 1e3), "reads": len(error)}


def release(run_root, what):
    """Copies each corner's parameters from a run of the model bench into model/params."""
    found = sorted(Path(run_root).glob("*/model_params.txt"))
    if not found:
        print(f"no */model_params.txt under {run_root}", file=sys.stderr)
        return 1
    RELEASED.mkdir(parents=True, exist_ok=True)
    for path in found:
        lines = path.read_text().splitlines()
        lines[0] = f"# generated by measure/model.py from {what}, corner {path.parent.name}: do not edit"
        (RELEASED / f"{path.parent.name}.txt").write_text("\n".join(lines) + "\n")
        print(f"{RELEASED / path.parent.name}.txt")
    return 0


def main(argv):
    if len(argv) == 4 and argv[1] == "release":
        return release(argv[2], argv[3])
    if len(argv) != 2 or argv[1] not in ("params", "agreement"):
        print("usage: python3 -m measure.model params|agreement, or release RUN_ROOT 'the run'",
              file=sys.stderr)
        return 2
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        params, channel = parameters(run_dir, argv[1] == "agreement")
        figures = dict(params)
        if argv[1] == "params":
            released = RELEASED / f"{os.environ.get('SIGNOFF_CORNER', 'tt')}.txt"
            if not released.exists():
                raise MeasureError(f"no released parameters {released}")
            figures["release_err_mv"] = release_error_mv(params, read_params(released))
        else:
            figures.update(agreement(run_dir, channel))
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if "[" not in name:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
