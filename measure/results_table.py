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


def rows_of(config):
    """name -> spec table of a configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    if "include" in data:
        rows.update(rows_of(data["include"]))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def status_of(table_md):
    """about -> (limit, status) from signoff's own table."""
    out = {}
    for line in Path(table_md).read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            out[cells[0]] = (cells[1], cells[7])
    return out


def main(argv):
    config, spec_dir = argv[1], Path(argv[2])
    rows = rows_of(config)
    status = status_of(spec_dir / "table.md")
    values = {}
    netlists = {}
    with open(spec_dir / "values.csv") as f:
        for rec in csv.DictReader(f):
            corner = rec["where"].split()[0]
            values.setdefault(rec["row"], {}).setdefault(corner, []).append(float(rec["value"]))
            netlists.setdefault(rec["row"], set()).add(rec["netlist"])
    print("| row | limit | " + " | ".join(CORNERS) + " | unit | status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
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
        print(f"| {about} ({name}) | {limit} | " + " | ".join(cells) + f" | {spec.get('unit', '')} | {verdict} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
