# HATBA rejection record

import argparse
import json
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

FIGURES = {
    "psrr": ["psrr_dm_1m_db", "psrr_dm_10m_db", "psrr_cm_1m_db", "psrr_cm_10m_db"],
    "cmrr": ["cmrr_dm_1m_db", "cmrr_dm_10m_db", "cmrr_cm_1m_db", "cmrr_cm_10m_db"],
}

ABOUT = {
    "psrr_dm_1m_db": "vdd to the differential output at 1 MHz",
    "psrr_dm_10m_db": "vdd to the differential output at 10 MHz",
    "psrr_cm_1m_db": "vdd to the output common mode at 1 MHz",
    "psrr_cm_10m_db": "vdd to the output common mode at 10 MHz",
    "cmrr_dm_1m_db": "mixer common mode to the differential output at 1 MHz",
    "cmrr_dm_10m_db": "mixer common mode to the differential output at 10 MHz",
    "cmrr_cm_1m_db": "mixer common mode to the output common mode at 1 MHz",
    "cmrr_cm_10m_db": "mixer common mode to the output common mode at 10 MHz",
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE | re.MULTILINE)
# the first cell of a run on a drawn layout, whole IP or core
EXTRACTED_LINES = ("* hatba, extracted by Magic", "* hatba_core, extracted by Magic")


class RejectionError(ValueError):
    pass


def read_figures(log, names):
    # A name that is missing, printed twice or printed with something other than a finite
    # number fails the sample.
    if not log.is_file():
        raise RejectionError(f"{log}: no such file")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise RejectionError(f"{log}: {match.group(1)} is printed more than once")
            values[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in values:
            raise RejectionError(f"{log}: no line '{name} = number'")
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise RejectionError(f"{log}: {name} is not a number: {values[name]!r}") from None
        if not math.isfinite(figures[name]):
            raise RejectionError(f"{log}: {name} is {values[name]}")
    return figures


def read_sample(folder, names):
    # check the deck's seed and that the core is the extracted one
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RejectionError(f"{deck}: no such file")
    seeds = SEED_LINE.findall(deck.read_text())
    if len(seeds) != 1:
        raise RejectionError(f"{deck}: {len(seeds)} seed options, not one")
    cells = folder / "cells.spice"
    if not cells.is_file() or not set(EXTRACTED_LINES) & set(cells.read_text().splitlines()):
        raise RejectionError(f"{folder}: the IP in cells.spice is not the extracted one")
    return int(seeds[0]), read_figures(folder / "run.log", names)


def read_bench(spec, bench, corner, samples):
    folders = sorted((spec / bench).glob(f"{corner}_sample_*"))
    if len(folders) != samples:
        raise RejectionError(f"{spec / bench}: {len(folders)} sample folders at {corner}, "
                             f"not {samples}")
    results = [read_sample(folder, FIGURES[bench]) for folder in folders]
    seeds = [seed for seed, _ in results]
    if len(set(seeds)) != len(seeds):
        raise RejectionError(f"{spec / bench}: two samples share a seed")
    return results


def summarise(results, name):
    # Rejection is output per volt in dB, so the worst sample is the greatest.
    values = [(figures[name], seed) for seed, figures in results]
    worst, seed = max(values)
    return worst, seed, statistics.median(value for value, _ in values), min(values)[0]


def revision(root):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise RejectionError(f"cannot read the git revision: {done.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True)
    if changed.returncode != 0:
        raise RejectionError(f"cannot read the git status: {changed.stderr.strip()}")
    text = done.stdout.strip()
    return text + " with uncommitted changes" if changed.stdout.strip() else text


def write_record(path, benches, corner, samples, command, revision_text):
    lines = [
        "# Supply and common-mode rejection over mismatch",
        "",
        f"The psrr and cmrr benches were run over {samples} mismatch samples at {corner} on "
        f"revision {revision_text}, on the whole IP (hatba) as drawn and extracted with its capacitance, "
        "by this command from the project root:",
        "",
        f"    {command}",
        "",
        "Each figure is the output's voltage per volt of the source (vdd for psrr, the mixer's "
        "common mode for cmrr) in dB, so a more negative figure rejects more. Without mismatch "
        "the differential output is set only by the asymmetry of the drawn core, which is why "
        "the differential figures are taken over samples. The worst sample is the greatest "
        "figure, and its seed is the one in that sample's deck.",
        "",
        "| Figure | Path | Worst (dB) | Seed of the worst | Median (dB) | Best (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for bench, results in benches.items():
        for name in FIGURES[bench]:
            worst, seed, median, best = summarise(results, name)
            lines.append(f"| {name} | {ABOUT[name]} | {worst:.1f} | {seed} | {median:.1f} | {best:.1f} |")
    Path(path).write_text("\n".join(lines) + "\n")

    # the worst samples again, for the datasheet
    worst = {name: summarise(results, name)[0] for bench, results in benches.items() for name in FIGURES[bench]}
    Path(path).with_suffix(".json").write_text(json.dumps(
        {"revision": revision_text, "command": command, "corner": corner, "samples": samples, "worst_db": worst},
        indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.rejection",
                                     description="Record the worst mismatch sample of the rejection benches.")
    parser.add_argument("spec", help="the spec folder of a signoff sim run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--command", required=True, help="the signoff sim command that made the runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    # read every sample before writing anything
    try:
        spec = Path(args.spec)
        benches = {}
        for bench in FIGURES:
            print(f"rejection: reading {bench} at {args.corner}")
            benches[bench] = read_bench(spec, bench, args.corner, args.samples)
        revision_text = revision(Path(__file__).resolve().parent.parent)
        write_record(args.out, benches, args.corner, args.samples, args.command, revision_text)
    except RejectionError as error:
        print(f"rejection: {error}", file=sys.stderr)
        return 1
    print(f"rejection: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
