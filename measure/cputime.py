"""CPU time of a sign-off: ngspice's analysis time summed from the run logs, by bench."""
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def bench_of(log, root):
    """spec/BENCH/CORNER[/...]/run.log -> BENCH; other layouts keep their first folders."""
    parts = log.relative_to(root).parts
    return parts[parts.index("spec") + 1] if "spec" in parts else "/".join(parts[:-2])


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    seconds = defaultdict(float)
    runs = defaultdict(int)
    missing = []
    for log in sorted(root.rglob("run.log")):
        text = log.read_text(errors="replace")
        times = [float(x) for x in LINE.findall(text)]
        if not times:
            missing.append(log)
            continue
        bench = bench_of(log, root)
        seconds[bench] += sum(times)
        runs[bench] += 1
    if not runs:
        print(f"no run log with ngspice's analysis time under {root}")
        return 1
    for bench in sorted(seconds, key=seconds.get, reverse=True):
        print(f"{bench:24s} {runs[bench]:3d} runs {seconds[bench] / 60:8.1f} CPU min")
    total = sum(seconds.values()) / 60
    print(f"ngspice analysis time, {sum(runs.values())} runs: {total:.1f} CPU min")
    if missing:
        print(f"{len(missing)} run logs print no analysis time (not in the sum), for example {missing[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
