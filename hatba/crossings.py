# HATBA crossings

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hatba.toml"
BENCHES = ("loop", "ac", "settle", "hd3", "im3", "function", "startup", "oppoint", "dda_sweep")

# figures printed beside the rows, with no limit of their own
DIAGNOSTICS = (
    ("loop.dm_crossover_mhz", "MHz"),
    ("loop.cm_crossover_mhz", "MHz"),
    ("loop.t15_mag", "V/V"),
    ("settle.out_cm_v", "V"),
    ("hd3.out_cm_v", "V"),
    ("im3.tone_v", "V"),
    ("startup.ibias_headroom_mv", "mV"),
    ("dda_sweep.min_native_source_v", "V"),
)

Crossing = namedtuple("Crossing", "name process vdd temp passives")
Row = namedtuple("Row", "name figure min max unit corners stretch about at", defaults=("", False))
Result = namedtuple("Result", "value status")

CROSSINGS = (
    Crossing("ff_low_supply_hot", "ff", 1.62, 85, "low"),
    Crossing("ss_high_supply_cold", "ss", 1.98, -40, "high"),
    Crossing("ss_cold_low_passives", "ss", 1.62, -40, "low"),
    Crossing("ff_hot_high_passives", "ff", 1.98, 85, "high"),
    Crossing("sf_cold", "sf", 1.62, -40, None),
    Crossing("fs_cold", "fs", 1.62, -40, None),
)

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class CrossingError(RuntimeError):
    pass


# Configuration

def configuration_text(crossings=CROSSINGS, include=CONFIG):
    # The included configuration brings the locked limits and the benches, so neither is typed here.
    lines = ["# HATBA crossings, written by make crossings", f'include = "{include}"']
    for crossing in crossings:
        lines += ["", "[[corner]]",
                  f'name = "{crossing.name}"',
                  f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd}",
                  f"temp = {crossing.temp}"]
        if crossing.passives is not None:
            lines += [f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"']
    return "\n".join(lines) + "\n"


def _load(path, root, seen):
    path = Path(path)
    full = path if path.is_absolute() else Path(root) / path
    if full in seen:
        raise CrossingError(f"{path}: included twice")
    seen.add(full)
    try:
        data = tomllib.loads(full.read_text())
    except OSError as error:
        raise CrossingError(f"{path}: cannot read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: not TOML: {error}") from None
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = [data]
    for name in included:
        tables += _load(name, root, seen)
    return tables


def configuration(path, root=ROOT):
    # the file and everything that it includes, outermost first
    return _load(path, root, set())


def rows(tables):
    # included rows first, so the locked ones lead
    found = []
    for table in reversed(tables):
        for entry in table.get("spec", []):
            try:
                name, figure = entry["name"], entry["figure"]
            except KeyError as error:
                raise CrossingError(f"a [[spec]] row has no {error.args[0]}") from None
            if "min" not in entry and "max" not in entry:
                raise CrossingError(f"row {name} has neither min nor max")
            found.append(Row(name, figure, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                             tuple(entry.get("corners", ())), bool(entry.get("stretch", False)),
                             entry.get("about", ""), bool(entry.get("at"))))
    if not found:
        raise CrossingError("the configuration holds no [[spec]] rows")
    return found


def bench_rows(all_rows, benches=BENCHES):
    # A row held at fewer corners is left out where another row holds its figure at every corner.
    # A row set at parameters, such as the low-power mode's, is left out too, because each
    # crossing runs its benches at their defaults.
    chosen = [row for row in all_rows if row.figure.split(".")[0] in benches and not row.at]
    everywhere = {row.figure for row in chosen if not row.corners}
    return [row for row in chosen if not row.corners or row.figure not in everywhere]


def netlist_kind(tables):
    # Any layout or parasitics key means that signoff simulates an extraction for that cell.
    for table in tables:
        entries = [table.get("library", {})] + list(table.get("cell", []))
        if any("layout" in entry or "parasitics" in entry for entry in entries):
            return "extracted layout"
    return "schematic with its estimated wire loads"


def other_benches(tables, benches=BENCHES):
    names = [entry.get("name", "") for table in reversed(tables) for entry in table.get("bench", [])]
    return [name for name in names if name not in benches]


# Bench output

def read_figures(folder):
    # every 'name = text' line of a run's deck log and post log, in order
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise CrossingError(f"{folder}: no run.log or post.log")
    figures = {}
    for log in logs:
        log_figures(log, figures)
    return figures


def log_figures(path, figures=None):
    # every 'name = text' line of one log, added in order to figures
    figures = {} if figures is None else figures
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def values(figures, name):
    if name not in figures:
        raise CrossingError(f"no line '{name} = number'")
    numbers = []
    for text in figures[name]:
        try:
            number = float(text)
        except ValueError:
            raise CrossingError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(number):
            raise CrossingError(f"{name} is {text}")
        numbers.append(number)
    return numbers


def read_row_values(path, corner):
    # A row that signoff sim voided or could not read is absent from values.csv, whatever its log printed.
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path.name}: not written")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("where") != corner:
                continue
            try:
                number = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise CrossingError(f"{path.name}: row {entry.get('row')} has no number") from None
            found.setdefault(entry["row"], []).append(number)
    return found


def read_statuses(path):
    # status column of table.md, by the row's about text or else its name
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path.name}: not written")
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 2:
            statuses[cells[0]] = cells[-1]
    return statuses


def margin(row, value):
    # distance inside the nearer limit, negative outside
    sides = []
    if row.min is not None:
        sides.append(value - row.min)
    if row.max is not None:
        sides.append(row.max - value)
    return min(sides)


def judge(row, numbers, signoff_status=None):
    # A row is met only where signoff sim also calls it met, so its own rules on a figure are kept.
    if not numbers:
        raise CrossingError(f"row {row.name}: no value")
    worst = min(numbers, key=lambda value: margin(row, value))
    met = margin(row, worst) >= 0
    if signoff_status is not None and not signoff_status.startswith("met"):
        met = False
    return Result(worst, "met" if met else "missed")


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g} {row.unit}".strip()
    if row.min is not None:
        return f"{row.min:g} {row.unit} or more".replace("  ", " ")
    return f"{row.max:g} {row.unit} or less".replace("  ", " ")


# Runs

def run_folder(out, crossing):
    return Path(out) / crossing.name


def command(config, name, out):
    return ["signoff", "sim", str(config), *BENCHES, "--corner", name, "-j", "1",
            "--out", (Path(out) / name).as_posix()]


def simulate(config, crossing, out, root=ROOT):
    # Keep the log beside the run folder, because signoff empties that folder first.
    arguments = command(config, crossing.name, out)
    print(f"crossings: {crossing.name}: started", flush=True)
    with open(Path(root) / out / f"{crossing.name}.log", "w") as log:
        try:
            finished = subprocess.run(arguments, cwd=root, stdout=log, stderr=subprocess.STDOUT)
            code = finished.returncode
        except OSError as error:
            log.write(f"crossings: cannot start signoff: {error}\n")
            code = 127
    print(f"crossings: {crossing.name}: signoff sim exited {code}", flush=True)
    return code


def not_measured(log, row):
    # signoff's own reason for a row with no value, if its log has one
    prefix = f"row {row.name}, not measured: "
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith(prefix):
                return "not measured: " + line[len(prefix):]
    return f"signoff sim gave no value, see {log.name}"


def collect(out, crossing, chosen, diagnostics=DIAGNOSTICS, root=ROOT):
    # rows and figures of one crossing, each a Result or an error text
    folder = Path(root) / run_folder(out, crossing) / "spec"
    log = Path(root) / out / f"{crossing.name}.log"
    judged = {}
    try:
        measured = read_row_values(folder / "values.csv", crossing.name)
        statuses = read_statuses(folder / "table.md")
    except CrossingError as error:
        reason = f"signoff sim left no {error}, see {log.name}"
        return {name: reason for name in [row.name for row in chosen] + [name for name, _ in diagnostics]}

    # rows, as signoff sim measured them
    voided = {}
    for row in chosen:
        if row.name in measured:
            judged[row.name] = judge(row, measured[row.name], statuses.get(row.about or row.name))
        else:
            judged[row.name] = not_measured(log, row)
            voided.setdefault(row.figure.split(".")[0], row.name)

    # figures with no row, from benches whose rows were all measured
    for name, _ in diagnostics:
        bench, figure = name.split(".", 1)
        if bench in voided:
            judged[name] = f"no value, as the {bench} run gave none for row {voided[bench]}"
            continue
        try:
            judged[name] = Result(values(read_figures(folder / bench / crossing.name), figure)[-1], "")
        except CrossingError as error:
            judged[name] = str(error).replace(f"{Path(root)}/", "")
    return judged


def revision(root=ROOT):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "signoff", "hatba"],
                                 cwd=root, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"cannot read the git revision: {error}") from None
    return commit + (" with uncommitted changes to cells, benches, signoff or hatba" if changes else "")


# Record

def _cell(result):
    if isinstance(result, str):
        return "failed, no figure"
    text = f"{result.value:.4g}"
    return f"{text} {result.status}" if result.status else text


def record(crossings, chosen, judged, kind, commit, config_path, out, jobs=3, skipped=(),
           diagnostics=DIAGNOSTICS):
    missed = [(crossing.name, row) for crossing in crossings for row in chosen
              if not isinstance(judged[crossing.name][row.name], str)
              and judged[crossing.name][row.name].status == "missed"]
    absent = [(crossing.name, name) for crossing in crossings for name, result in judged[crossing.name].items()
              if isinstance(result, str)]

    lines = ["# Crossings", ""]
    lines.append(
        "The benches were run once at each crossing of the specification's ranges that no CI corner covers. "
        f"Every figure comes from the {kind}, on commit {commit}, and was made by `make crossings`. "
        f"It writes {config_path}, which includes {CONFIG} with its locked limits and benches "
        "and adds the crossings as corners. Each crossing then runs")
    lines += ["", "    " + " ".join(command(config_path, "CROSSING", out)), ""]
    sentence = (f"with at most {jobs} crossings at a time and one thread for each ngspice run, every bench at its "
                "default parameters, so the rows set at parameters (those of the low-power mode) are not judged here.")
    if skipped:
        names = ", ".join(skipped[:-1]) + " and " + skipped[-1] if len(skipped) > 1 else skipped[0]
        sentence += f" The {names} {'benches were' if len(skipped) > 1 else 'bench was'} not run."
    lines.append(sentence)
    lines += ["", "| Crossing | Process | vdd | Temperature | res, cap |", "|---|---|---|---|---|"]
    for crossing in crossings:
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} V | {crossing.temp:g} C "
                     f"| {crossing.passives or 'typical'} |")

    lines += ["", "## Rows", ""]
    lines.append("Each figure is the worst value at that crossing, marked met or missed against the row's limit. "
                 "A row that the limits hold at fewer corners is judged here as well, and its corners are named "
                 "beside it. A bench that failed to run shows as failed.")
    lines += ["", "| Row | Figure | Limit | " + " | ".join(crossing.name for crossing in crossings) + " |",
              "|---|---|---|" + "---|" * len(crossings)]
    for row in chosen:
        name = row.name + (f" ({', '.join(row.corners)})" if row.corners else "")
        name += " (stretch)" if row.stretch else ""
        cells = [_cell(judged[crossing.name][row.name]) for crossing in crossings]
        lines.append(f"| {name} | {row.figure} | {limit_text(row)} | " + " | ".join(cells) + " |")

    if diagnostics:
        lines += ["", "## Other figures", "", "These have no limit and help to read the rows.", "",
                  "| Figure | Unit | " + " | ".join(crossing.name for crossing in crossings) + " |",
                  "|---|---|" + "---|" * len(crossings)]
    for name, unit in diagnostics:
        cells = [_cell(judged[crossing.name][name]) for crossing in crossings]
        lines.append(f"| {name} | {unit} | " + " | ".join(cells) + " |")

    lines += ["", "## Outcome", ""]
    if missed:
        listed = ", ".join(f"{row.name} at {name}" for name, row in missed)
        lines.append(f"These rows were missed: {listed}.")
    elif absent:
        lines.append("No measured row was missed.")
    else:
        lines.append("Every row was met at every crossing.")
    if absent:
        lines += ["", "These figures were not measured, so they count as failed:", ""]
        for name, figure in absent:
            lines.append(f"- {figure} at {name}: {judged[name][figure]}")
    return "\n".join(lines) + "\n", missed, absent


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.crossings")
    parser.add_argument("--out", default="build/crossings", help="run folders and the configuration")
    parser.add_argument("--record", default="runs/crossings.md")
    parser.add_argument("--jobs", type=int, choices=(1, 2, 3), default=3, help="crossings at a time")
    args = parser.parse_args(argv)

    # write the configuration
    out = Path(args.out)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    config_path = (out / "crossings.toml").as_posix()
    (ROOT / config_path).write_text(configuration_text())
    print(f"crossings: wrote {config_path}", flush=True)

    # read its rows and netlist kind
    try:
        tables = configuration(config_path)
        chosen = bench_rows(rows(tables))
        kind = netlist_kind(tables)
        skipped = other_benches(tables)
        commit = revision()
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # run the crossings, one ngspice each
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(lambda crossing: simulate(config_path, crossing, out), CROSSINGS))

    # collect, judge and record
    judged = {crossing.name: collect(out, crossing, chosen) for crossing in CROSSINGS}
    text, missed, absent = record(CROSSINGS, chosen, judged, kind, commit, config_path, out, args.jobs, skipped)
    (ROOT / args.record).write_text(text)
    print(f"crossings: wrote {args.record}")
    for name, row in missed:
        result = judged[name][row.name]
        print(f"crossings: {row.name} missed at {name}: {result.value:.4g} {row.unit} ({limit_text(row)})")
    for name, figure in absent:
        print(f"crossings: {figure} at {name}: {judged[name][figure]}", file=sys.stderr)
    if missed or absent:
        print(f"crossings: {len(missed)} rows missed, {len(absent)} figures not measured", file=sys.stderr)
        return 1
    print("crossings: every row met at every crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
