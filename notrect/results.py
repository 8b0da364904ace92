import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")


def limits():
    rows = {}
    for config in ("signoff/notrect.limits.toml", "signoff/notrect.toml"):
        for row in tomllib.loads((ROOT / config).read_text()).get("spec", []):
            bound = []
            if "min" in row:
                bound.append(f"≥ {row['min']:g}")
            if "max" in row:
                bound.append(f"≤ {row['max']:g}")
            if row.get("stretch"):
                bound.append("stretch")
            rows[row["name"]] = (" ".join(bound), row.get("unit", ""))
    return rows


def values(run):
    table = defaultdict(lambda: defaultdict(list))
    views = defaultdict(set)
    with open(run / "spec" / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split(" sample ")[0]
            kind = "samples" if " sample " in record["where"] else "nominal"
            table[record["row"]][(corner, kind)].append(float(record["value"]))
            views[record["row"]].add(record["netlist"])
    return table, views


def cell(entries, corner):
    nominal = entries.get((corner, "nominal"))
    samples = entries.get((corner, "samples"))
    text = f"{nominal[0]:.4g}" if nominal else ""
    if samples:
        spread = f"{min(samples):.4g} to {max(samples):.4g}"
        text = f"{text} ({len(samples)} samples {spread})".strip()
    return text or "-"


def results_table(run):
    table, views = values(run)
    lines = [
        "| Row | Limit | Unit | tt | slow_cold | fast_hot | From |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, (bound, unit) in limits().items():
        entries = table.get(name)
        if not entries:
            lines.append(f"| {name} | {bound} | {unit} | not measured | | | |")
            continue
        cells = " | ".join(cell(entries, corner) for corner in CORNERS)
        lines.append(f"| {name} | {bound} | {unit} | {cells} | {', '.join(sorted(views[name]))} |")
    return "\n".join(lines)


def cpu_table(run):
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for log in sorted((run / "spec").glob("*/*/command.log")):
        found = re.findall(r"^cpu_s\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
        if found:
            seconds[log.parent.parent.name] += float(found[-1])
            runs[log.parent.parent.name] += 1
    for log in sorted((run / "spec").glob("*/*/run.log")):
        found = re.findall(r"Total elapsed time \(seconds\)\s*=\s*(\S+)", log.read_text())
        if found:
            seconds[log.parent.parent.name] += sum(float(value) for value in found)
            runs[log.parent.parent.name] += 1
    lines = ["| Testbench | Runs | CPU minutes |", "|---|---|---|"]
    for bench in sorted(seconds):
        lines.append(f"| {bench} | {runs[bench]} | {seconds[bench] / 60:.1f} |")
    lines.append(f"| all | {sum(runs.values())} | {sum(seconds.values()) / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "signoff" / "notrect")
    arguments = parser.parse_args()
    if not (arguments.run / "spec" / "values.csv").is_file():
        sys.exit(f"{arguments.run}: no spec/values.csv")
    print(results_table(arguments.run))
    print()
    print(cpu_table(arguments.run))


if __name__ == "__main__":
    main()
