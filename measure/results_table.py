"""The results table of the README: each row of a sign-off run at each corner.

Reads a run's spec/values.csv (figures) and spec/table.md (limit and status, as signoff wrote
them) and prints one markdown line a row. Where a row has mismatch samples, a corner shows the
worst of them in the limit's direction.
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def rows_of(config, key="spec"):
    """name -> spec (or bench) table of a configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    if "include" in data:
        rows.update(rows_of(data["include"], key))
    for spec in data.get(key, []):
        rows[spec["name"]] = spec
    return rows


def netlist_of(spec_dir, bench, benches):
    """What a bench's runs simulated: the extracted array, schematics only, or the logic alone.

    Signoff names the cells that each run simulated in its cells.spice, and heads a drawn cell's
    extraction there; a configuration of kind models labels every figure schematic all the same.
    """
    if bench not in benches:
        return ""
    if "command" in benches[bench] and "cell" not in benches[bench]:
        return "logic"             # a command that simulates no cell: the logic alone
    cells = sorted(Path(spec_dir, bench).glob("*/cells.spice"))
    if not cells:
        return ""
    extracted = ["extracted by Magic" in path.read_text() for path in cells]
    if all(extracted):
        return "extracted"
    return "schematic" if not any(extracted) else "mixed"


def status_of(table_md):
    """about -> (limit, status) from signoff's own table."""
    out = {}
    for line in Path(table_md).read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            out[cells[0]] = (cells[1], cells[7])
    return out


def main(argv):
    """CONFIG SPEC_DIR [--netlist]: the last adds a column saying what each row's runs simulated."""
    config, spec_dir = argv[1], Path(argv[2])
    with_netlist = "--netlist" in argv[3:]
    rows = rows_of(config)
    benches = rows_of(config, "bench")
    status = status_of(spec_dir / "table.md")
    values = {}
    netlists = {}
    with open(spec_dir / "values.csv") as f:
        for rec in csv.DictReader(f):
            corner = rec["where"].split()[0]
            values.setdefault(rec["row"], {}).setdefault(corner, []).append(float(rec["value"]))
            netlists.setdefault(rec["row"], set()).add(rec["netlist"])
    extra = " netlist |" if with_netlist else ""
    print("| row | limit | " + " | ".join(CORNERS) + " | unit |" + extra + " status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|" + "---|" * with_netlist + "---|")
    for name, spec in rows.items():
        about = spec.get("about", name)
        limit, verdict = status.get(about, ("", "not in this run"))
        lower = "max" not in spec and "min" in spec
        cells = []
        for corner in CORNERS:
            got = values.get(name, {}).get(corner)
            if not got:
                cells.append("")
                continue
            worst = min(got) if lower else max(got)
            cells.append(f"{worst:.4g}")
        netlist = ""
        if with_netlist:
            kind = netlist_of(spec_dir, spec["figure"].split(".")[0], benches) if name in values else ""
            netlist = f" {kind} |"
        print(f"| {about} ({name}) | {limit} | " + " | ".join(cells) + f" | {spec.get('unit', '')} |"
              + netlist + f" {verdict} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
