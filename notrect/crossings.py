import argparse
import csv
import datetime
import fnmatch
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/notrect_crossings.toml"
BENCHES = "signoff/notrect.toml"
LIMITS = ("signoff/notrect.limits.toml", "signoff/notrect.toml")

# benches left out because a shorter one exercises the same blocks
SHORTER = {"startup": "rectifier"}

# figures shown beside those that feed a row
SHOWN = {
    "switch": ["ron_p_ohm", "ron_n_ohm"],
    "idle": ["iq_code0_ua", "iq_code15_ua", "st_*"],
    "comparator": ["threshold_code0_mv", "threshold_code15_mv", "step_min_mv", "step_max_mv"],
    "bias_start": ["i_ramp_ua", "i_settled_ua"],
    "halfbridge": ["lateness_2pct_ns", "t_on_held_ns"],
    "rectifier": ["code_a", "code_b", "turn_off_late_min_ns", "turn_off_late_max_ns", "p_out_uw"],
}
UNITS = {"ohm": "Ohm", "ua": "uA", "mv": "mV", "ns": "ns", "us": "us", "v": "V", "pct": "%", "uw": "uW", "s": "s"}
SUMMARY = re.compile(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)(?!\s*bytes)")


@dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    corners: list = None
    samples: int = 0
    applies: bool = True

    @property
    def limit(self):
        bound = []
        if self.min is not None:
            bound.append(f"≥ {self.min:g}")
        if self.max is not None:
            bound.append(f"≤ {self.max:g}")
        if self.stretch:
            bound.append("stretch")
        if self.corners:
            bound.append("at " + ", ".join(self.corners))
        return " ".join(bound) or "reported"

    def verdict(self, value):
        if not self.applies or self.min is None and self.max is None:
            return "reported"
        if self.min is not None and value < self.min or self.max is not None and value > self.max:
            return "stretch missed" if self.stretch else "missed"
        return "met"


@dataclass
class Run:
    crossing: str
    bench: str
    figures: dict = field(default_factory=dict)
    failure: str = ""
    netlist: str = ""
    seconds: float = 0.0


def load(path):
    return tomllib.loads((ROOT / path).read_text())


def rows():
    """Locked and own rows, with those set at fewer corners than the locked ones kept as reported only."""
    everywhere = {corner["name"] for corner in load(LIMITS[0]).get("corner", [])}
    found = []
    for config in LIMITS:
        for entry in load(config).get("spec", []):
            row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                      entry.get("stretch", False), entry.get("corners"), entry.get("samples", 0))
            row.applies = not row.corners or everywhere <= set(row.corners)
            if row.applies:
                row.corners = None
            found.append(row)
    return found


def crossings():
    return [corner for corner in load(CONFIG).get("corner", [])]


def benches():
    """Testbenches of sign-off, those with the longest time allowance first."""
    entries = load(BENCHES).get("bench", [])
    kept = [entry for entry in entries if entry["name"] not in SHORTER]
    return [entry["name"] for entry in sorted(kept, key=lambda entry: -entry.get("minutes", 0))]


def simulate(crossing, bench, out):
    folder = out / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "-j", "1", "--out", str(folder)]
    run = Run(crossing, bench)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as error:
        run.failure = f"signoff did not start: {error}"
        return run
    run.seconds = time.monotonic() - start
    text = done.stdout + done.stderr
    (out / crossing / f"{bench}.log").write_text(shlex.join(command) + "\n" + text)
    read(run, text, folder / "spec" / bench / crossing)
    return run


def read(run, text, folder):
    """The figures of a run that signoff found sound, from its log, or the reason it gave none."""
    label = f"{run.bench} {run.crossing}: "
    lines = [line for line in text.splitlines() if line.strip()]
    summary = next((line[len(label):] for line in lines if line.startswith(label)), None)
    if summary is None:
        run.failure = lines[-1] if lines else "signoff printed nothing"
        return
    if not SUMMARY.fullmatch(summary):
        run.failure = summary
        return
    logs = [log for log in (folder / "run.log", folder / "command.log") if log.is_file()]
    if not logs:
        run.failure = f"no log in {folder}"
        return

    # the last value printed under a name counts, as in sign-off
    for log in logs:
        for match in FIGURE.finditer(log.read_text(errors="replace")):
            run.figures[match[1].lower()] = float(match[2])
    read_by_signoff = [item.split("=", 1)[0].lower() for item in re.sub(r" and \d+ more$", "", summary).split(", ")]
    if unread := [name for name in read_by_signoff if name not in run.figures]:
        run.failure = f"signoff read {', '.join(unread)}, which is missing from {', '.join(log.name for log in logs)}"
        run.figures = {}
        return
    run.netlist = netlist_named(text) or "extraction"


def netlist_named(output):
    """The netlist that signoff sim's closing line says it simulated, or None if it names none."""
    view = next((line for line in output.splitlines() if line.startswith("Not a sign-off.")), "")
    return "schematic" if "Schematic of" in view else "configured netlist" if "Configured" in view else None


def unit(name, row=None):
    if row and row.unit:
        return row.unit
    return UNITS.get(name.rsplit("_", 1)[-1], "")


def lines_of(bench, runs, table_rows):
    """Table lines of one bench: figure, its row, and the figure's value at each crossing."""
    printed = list(dict.fromkeys(name for run in runs if run.bench == bench for name in run.figures))
    patterns = SHOWN.get(bench, ["*"])
    wanted = list(dict.fromkeys(
        [row.figure.split(".", 1)[1] for row in table_rows if row.figure.startswith(bench + ".")]
        + [name for pattern in patterns for name in printed if fnmatch.fnmatch(name, pattern)]
    ))
    result = []
    for name in wanted:
        fed = [row for row in table_rows if row.figure == f"{bench}.{name}"]
        applying = [row for row in fed if row.applies]
        for row in applying or fed[:1] or [None]:
            result.append((name, row))
    return result or [("", None)]


def cell(run, name, row):
    if run is None:
        return "not run", ""
    if run.failure:
        return "failed", "failed"
    value = run.figures.get(name)
    if value is None:
        return "no figure", "failed"
    verdict = row.verdict(value) if row else "reported"
    text = f"{value:.4g}"
    if verdict == "missed":
        return f"**{text} missed**", verdict
    if verdict == "stretch missed":
        return f"{text} (stretch missed)", verdict
    return text, verdict


def write_csv(path, corners, names, runs, table_rows):
    by_key = {(run.crossing, run.bench): run for run in runs}
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["crossing", "process", "temp", "vpk", "vdd", "res_cap", "bench", "figure", "value", "unit",
                        "row", "limit", "verdict", "netlist", "seconds", "reason"])
        for corner in corners:
            where = [corner["name"], corner["process"], corner["temp"], corner["params"]["vpk"], corner["vdd"],
                     corner.get("res", "typical")]
            for bench in names:
                run = by_key.get((corner["name"], bench))
                if run is None:
                    continue
                if run.failure:
                    table.writerow(where + [bench, "", "", "", "", "", "failed", "", f"{run.seconds:.1f}", run.failure])
                    continue
                for name, value in run.figures.items():
                    fed = [row for row in table_rows if row.figure == f"{bench}.{name}"] or [None]
                    for row in fed:
                        verdict = row.verdict(value) if row else "reported"
                        table.writerow(where + [bench, name, f"{value:.6g}", unit(name, row), row.name if row else "",
                                                row.limit if row else "", verdict, run.netlist, f"{run.seconds:.1f}", ""])


def rst_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for entries in [header, *body]:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return lines + [""]


def write_rst(path, corners, names, runs, table_rows, context):
    by_key = {(run.crossing, run.bench): run for run in runs}
    labels = [corner["name"] for corner in corners]
    views = sorted({run.netlist for run in runs if run.netlist})
    shown = [row for row in table_rows if row.figure.split(".", 1)[0] in names]
    sampled = ", ".join(row.name for row in shown if row.samples and row.applies)
    fewer = {}
    for row in shown:
        if not row.applies:
            fewer.setdefault(", ".join(row.corners), []).append(row.name)
    fewer = "; ".join(f"{', '.join(rows)} at {corners}" for corners, rows in fewer.items())
    lines = [
        "Corner crossings",
        "================",
        "",
        f"This page is generated by ``make crossings`` ({context['script']}). Edit the script, not the page.",
        "",
        "Each block's shortest testbench is run once, nominal and outside CI, at the crossings of process,",
        "temperature, drive and passives that the specification's ranges allow. The crossings are added to the",
        f"sign-off configuration in ``{CONFIG}``, so every testbench runs as it does in",
        "sign-off. Each figure is compared with the specification's limit of every row that it feeds.",
    ]
    if sampled:
        lines.append(f"Rows that sign-off judges on mismatch samples ({sampled}) are compared with the nominal figure.")
    if fewer:
        lines.append(f"Rows that the specification sets at fewer corners ({fewer}) are reported without a verdict.")
    lines += [
        "",
        f"The run of {context['date']} took {context['minutes']:.1f} minutes with {context['jobs']} runs at a time",
        f"(``{context['command']}``). It was made on commit {context['commit']}.",
    ]
    if views:
        lines.append(f"Every figure is from the {' and '.join(views)}.")
    if context["left_out"]:
        lines.append(context["left_out"])
    lines.append("")

    lines += ["Crossings", "---------", ""]
    body = [[corner["name"], corner["process"], f"{corner['temp']:g}", f"{corner['params']['vpk']:g}", f"{corner['vdd']:g}",
             corner.get("res", "typical")] for corner in corners]
    lines += rst_table(["Crossing", "Process", "Temperature (C)", "vpk (V)", "VREC (V)", "Resistors and capacitors"], body)

    lines += ["Results", "-------", ""]
    body = []
    missing = []
    for bench in names:
        for name, row in lines_of(bench, runs, table_rows):
            cells = []
            for label in labels:
                text, verdict = cell(by_key.get((label, bench)), name, row)
                cells.append(text)
                if text == "no figure" and row:
                    missing.append(f"- {bench} at {label} printed no ``{name}``")
            limit = row.limit if row else "reported" if name else ""
            body.append([bench, f"``{name}``" if name else "", row.name if row else "", limit, unit(name, row), *cells])
    lines += rst_table(["Testbench", "Figure", "Row", "Limit", "Unit", *labels], body)

    misses = []
    for run in runs:
        for name, value in run.figures.items():
            for row in table_rows:
                verdict = row.verdict(value) if row.figure == f"{run.bench}.{name}" else "met"
                if verdict in ("missed", "stretch missed"):
                    kind = " (stretch)" if row.stretch else ""
                    misses.append(f"- {row.name}{kind} at {run.crossing}: {value:.4g} {unit(name, row)} against {row.limit}")
    failures = [f"- {run.bench} at {run.crossing}: {run.failure}" for run in runs if run.failure] + missing
    lines += ["Missed limits", "-------------", ""]
    lines += ["These figures miss the limit of their row:", "", *misses, ""] if misses else ["No figure misses its limit.", ""]
    lines += ["Failed runs", "-----------", ""]
    lines += ["These runs failed or left a row without its figure:", "", *failures, ""] if failures else ["Every run completed.", ""]
    path.write_text("\n".join(lines))
    return misses, failures


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--bench", action="append", help="only these testbenches")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "crossings.rst")
    arguments = parser.parse_args()
    out = arguments.out.resolve()

    corners = crossings()
    if arguments.crossing:
        corners = [corner for corner in corners if corner["name"] in arguments.crossing]
        if len(corners) != len(arguments.crossing):
            sys.exit(f"unknown crossing among {', '.join(arguments.crossing)}")
    names = arguments.bench or benches()
    if not corners or not names:
        sys.exit("no crossing or no testbench to run")
    table_rows = rows()

    started = time.monotonic()
    runs = []
    jobs = [(corner["name"], bench) for bench in names for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        waiting = [pool.submit(simulate, crossing, bench, out) for crossing, bench in jobs]
        for number, future in enumerate(as_completed(waiting), start=1):
            run = future.result()
            runs.append(run)
            state = f"failed: {run.failure}" if run.failure else "done"
            print(f"[{number}/{len(jobs)}] {run.bench} at {run.crossing}, {run.seconds / 60:.1f} min, {state}", flush=True)
    order = {key: index for index, key in enumerate(jobs)}
    runs.sort(key=lambda run: order[(run.crossing, run.bench)])

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("diff", "--name-only", "HEAD").split()
    if changed:
        commit += ", with uncommitted changes to " + ", ".join(changed)
    left_out = [f"The {bench} testbench is not run, because the {shorter} testbench covers the same blocks in less time."
                for bench, shorter in SHORTER.items() if not arguments.bench]
    context = {
        "script": "``notrect/crossings.py``",
        "date": datetime.date.today().isoformat(),
        "commit": commit,
        "minutes": (time.monotonic() - started) / 60,
        "jobs": arguments.jobs,
        "command": shlex.join(["python3", "notrect/crossings.py", *sys.argv[1:]]),
        "left_out": " ".join(left_out),
    }
    write_csv(out / "crossings.csv", corners, names, runs, table_rows)
    misses, failures = write_rst(arguments.table, corners, names, runs, table_rows, context)
    print(f"{len(runs)} runs, {len(failures)} failed, {len(misses)} misses; "
          f"{out / 'crossings.csv'} and {arguments.table}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
