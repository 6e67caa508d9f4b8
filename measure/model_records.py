"""Records too long for CI, run on the channel's model through its replay bench.

  linearity  1,001 levels over 0.6-1.6 V, three per trigger, read without noise: endpoint INL
  noise      10,000 reads of 1.1 V: rms about each cell's mean
  latency    one trigger at each latency code 0-15, vin a different level each cycle: the
             latency in cycles is the trigger's cycle less the cycle of the sample read as peak

Usage: python3 -m measure.model_records VVP PARAMS OUT_DIR
"""
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure.channel import endpoint_inl
from measure.stimulus import N_READY_BENCH, PERIOD, RUN_EDGE, after_fall, rise
from measure.waves import MeasureError

EDGE = 0.5                     # vin's steps
TRIGGER_SPACING = 13           # the readout's three slots and a cycle
FIRST_TRIGGER = RUN_EDGE + N_READY_BENCH + 16   # every sample of L = 12 written after ready
SPAN = (0.6, 1.6)


class Stimulus:
    """Lines `t_ns name value` for the replay bench: vin as points joined linearly, the logic
    inputs as steps 2 ns after a falling edge."""

    def __init__(self, vin):
        self.events = [(0.0, 0, "vin", vin)]
        self.vin = vin
        for name, value in (("rst_n", 0), ("run", 0), ("trig", 0), ("lat", 4), ("rd_en", 0)):
            self.logic(0.0, name, value)
        self.logic(after_fall(0), "rst_n", 1)
        self.logic(after_fall(0), "rd_en", 1)
        self.logic(after_fall(RUN_EDGE), "run", 1)

    def logic(self, t, name, value):
        self.events.append((t, len(self.events), name, value))

    def trigger(self, cycle, code):
        self.logic(after_fall(cycle), "lat", code)
        self.logic(after_fall(cycle), "trig", 1)
        self.logic(after_fall(cycle + 1), "trig", 0)

    def point(self, t, v):
        self.events.append((t, len(self.events), "vin", v))
        self.vin = v

    def level_for(self, sample, v):
        """vin at v from the falling edge before sample's rising edge."""
        t = rise(sample) - PERIOD / 2
        self.point(t, self.vin)
        self.point(t + EDGE, v)

    def text(self, stop):
        self.point(stop, self.vin)
        lines = [f"{t:.4f} {name} {value:.6f}" if name == "vin" else f"{t:.4f} {name} {value}"
                 for t, _, name, value in sorted(self.events)]
        return "\n".join(lines) + "\n"


def deck_stimulus(bench):
    """The stimulus of a channel deck (measure.stimulus) as replay lines."""
    from measure import stimulus
    vin, controls, plan = stimulus.BENCHES[bench]()
    return stimulus.events(vin, controls, plan), plan


def parse_reads(text):
    """(time_ns, cell, index, vout) of every `read` line; anything else but $finish fails."""
    reads = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or "$finish" in line:
            continue
        if fields[0] != "read" or len(fields) != 5:
            raise MeasureError(f"unexpected output from the model: {line!r}")
        reads.append((float(fields[1]), int(fields[2]), int(fields[3]), float(fields[4])))
    if not reads:
        raise MeasureError("the model made no reads")
    return np.array(reads)


def replay(vvp, params, stim_path, text, *extra):
    stim_path.write_text(text)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim_path}", f"+params={params}", *extra],
                         capture_output=True, text=True, check=False)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed on {stim_path}: {run.stdout[-400:]}{run.stderr[-400:]}")
    return parse_reads(run.stdout)


def per_trigger(reads, triggers):
    """Reads grouped three to a trigger, in order, rd_idx 0, 1, 2 each."""
    if len(reads) != 3 * triggers:
        raise MeasureError(f"{len(reads)} reads for {triggers} triggers")
    if np.any(reads[:, 2] != np.tile([0, 1, 2], triggers)):
        raise MeasureError("rd_idx does not run 0, 1, 2 for each trigger")
    return reads[:, 3].reshape(triggers, 3)


def rms_about_cell_means(reads):
    """rms of the reads about their own cell's mean, so that a per-cell pedestal is not noise."""
    cells = reads[:, 1].astype(int)
    means = {c: reads[cells == c, 3].mean() for c in set(cells)}
    residual = reads[:, 3] - np.array([means[c] for c in cells])
    if len(residual) <= 2 * len(means):
        raise MeasureError("too few reads a cell for an rms")
    return float(np.sqrt(np.sum(residual ** 2) / (len(residual) - len(means))))


def linearity_stimulus(n_levels=1001, latency=4):
    levels = np.linspace(*SPAN, n_levels)
    triggers = [FIRST_TRIGGER + TRIGGER_SPACING * j for j in range(-(-n_levels // 3))]
    padded = np.concatenate([levels, levels[:3 * len(triggers) - n_levels]])
    stim = Stimulus(SPAN[0])
    for j, t in enumerate(triggers):
        for k in range(3):
            stim.level_for(t - latency - 1 + k, padded[3 * j + k])
        stim.trigger(t, latency)
    return stim.text(rise(triggers[-1] + 14)), padded, len(triggers)


def noise_stimulus(n_reads=10000, level=1.1, latency=4):
    triggers = [FIRST_TRIGGER + TRIGGER_SPACING * j for j in range(-(-n_reads // 3))]
    stim = Stimulus(level)
    for t in triggers:
        stim.trigger(t, latency)
    return stim.text(rise(triggers[-1] + 14)), len(triggers)


def latency_level(sample):
    """A level for each cycle, different over any 20 cycles in a row."""
    return SPAN[0] + 0.05 * (sample % 20)


def latency_stimulus(spacing=30):
    triggers = [FIRST_TRIGGER + spacing * code for code in range(16)]
    stop_cycle = triggers[-1] + 14
    stim = Stimulus(latency_level(0))
    for sample in range(1, stop_cycle):
        stim.level_for(sample, latency_level(sample))
    for code, t in enumerate(triggers):
        stim.trigger(t, code)
    return stim.text(rise(stop_cycle)), triggers


def latency_of(trigger, values):
    """Cycles from each read's sample to the trigger, the sample found by its level."""
    window = np.arange(trigger - 19, trigger + 1)
    levels = latency_level(window)
    found = [int(window[np.argmin(np.abs(levels - v))]) for v in values]
    if np.min(np.abs(np.subtract.outer(values, levels)), axis=1).max() > 0.02:
        raise MeasureError(f"a read of the trigger at cycle {trigger} matches no level written")
    if found[1] - found[0] != 1 or found[2] - found[1] != 1:
        raise MeasureError(f"the trigger at cycle {trigger} read samples {found}, not three in a row")
    return trigger - found[1]


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    vvp, params, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)

    start = time.time()
    text, levels, n = linearity_stimulus()
    values = per_trigger(replay(vvp, params, out / "linearity.stim", text, "+noiseless"), n).ravel()
    inl = endpoint_inl(levels[:1001], values[:1001])
    print(f"# linearity: 1001 levels {SPAN[0]}-{SPAN[1]} V, without noise, {time.time() - start:.1f} s")
    print(f"inl_mv = {inl * 1e3:.4f}")

    start = time.time()
    text, n = noise_stimulus()
    reads = replay(vvp, params, out / "noise.stim", text)[:10000]
    per_trigger(reads[:3 * (len(reads) // 3)], len(reads) // 3)
    rms = rms_about_cell_means(reads)
    print(f"# noise: {len(reads)} reads of 1.1 V, rms about each cell's mean, {time.time() - start:.1f} s")
    print(f"noise_uv = {rms * 1e6:.2f}")

    start = time.time()
    text, triggers = latency_stimulus()
    values = per_trigger(replay(vvp, params, out / "latency.stim", text), len(triggers))
    measured = [latency_of(t, v) for t, v in zip(triggers, values)]
    print(f"# latency: the trigger's cycle less the peak sample's, {time.time() - start:.1f} s")
    for code, cycles in enumerate(measured):
        print(f"latency_code_{code} = {cycles}")
    expected = [min(max(code, 4), 12) for code in range(16)]
    print(f"latency_errors = {sum(m != e for m, e in zip(measured, expected))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
