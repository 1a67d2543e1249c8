# HATBA characterisation sweeps

import argparse
import json
import math
import re
import resource
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

from hatba.measure import Levels, MeasureError, compression_point, gain_range

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hatba.toml"
CORNERS = ("ss_cold", "ff_hot")
FIGURES = ("gain", "phase_deg", "in_vppd", "out_vppd", "in_cm_v", "out_cm_v")
# the first cell of a run that simulates a drawn layout, whole IP or core
EXTRACTED = ("* hatba, extracted by Magic", "* hatba_core, extracted by Magic")

# Mixer levels in the specification's surroundings
MIXER_CM = 0.9
TARGET_GAIN = 2.0
TOLERANCE = 0.01
PHASE_TOLERANCE_DEG = 10.0

Sweep = namedtuple("Sweep", "name bench parameter values record")
Step = namedtuple("Step", "value figures")

SWEEPS = {
    "compression": Sweep("compression", "compression", "amp",
                         (0.02, 0.11, 0.22, 0.28, 0.33, 0.38, 0.44, 0.5), "runs/compression.md"),
    "cm-range": Sweep("cm-range", "cm_range", "mixcm",
                      (0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 1.1, 1.4), "runs/cm_range.md"),
}

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class SweepError(RuntimeError):
    pass


# Runs

def value_text(value):
    return f"{value:g}"


def command(sweep, out, jobs=2, corners=CORNERS):
    values = ",".join(value_text(value) for value in sweep.values)
    return ["signoff", "sim", CONFIG, sweep.bench, "--corner", ",".join(corners),
            "--at", f"{sweep.parameter}={values}", "-j", str(jobs), "--out", Path(out).as_posix()]


def run_folder(out, sweep, corner, value):
    return Path(out) / "spec" / sweep.bench / f"{corner}_{sweep.parameter}_{value_text(value)}"


def simulate(arguments, log_path, root=ROOT):
    # Keep the log beside the run folder, because signoff empties that folder first.
    print(f"sweeps: {' '.join(arguments)}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(Path(root) / log_path, "w") as log:
        try:
            code = subprocess.run(arguments, cwd=root, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write(f"sweeps: cannot start signoff: {error}\n")
            code = 127
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"sweeps: signoff sim exited {code} after {wall:.0f} s, {cpu:.0f} s of CPU", flush=True)
    return code, wall, cpu


# Run output

def read_step(post):
    # Only post.log is read, because it prints nothing until every figure is known.
    post = Path(post)
    if not post.is_file():
        raise SweepError(f"{post}: no such file, the run or its measurement did not finish")
    found = {}
    for line in post.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in FIGURES:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise SweepError(f"{post}: {len(texts)} lines '{name} = number', not one")
        try:
            number = float(texts[0])
        except ValueError:
            raise SweepError(f"{post}: {name} is not a number: {texts[0]!r}") from None
        if not math.isfinite(number):
            raise SweepError(f"{post}: {name} is {texts[0]}")
        figures[name] = number
    return figures


def is_extracted(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise SweepError(f"{folder}: no cells.spice")
    head = cells.read_text(errors="replace").splitlines()[:5]
    return any(line in head for line in EXTRACTED)


def collect(sweep, out, corners=CORNERS, root=ROOT):
    # every step at every corner, or one error that lists all that is missing
    steps = {}
    errors = []
    for corner in corners:
        steps[corner] = []
        for value in sweep.values:
            folder = Path(root) / run_folder(out, sweep, corner, value)
            try:
                if not is_extracted(folder):
                    raise SweepError(f"{folder}: neither hatba nor hatba_core is the extracted layout")
                steps[corner].append(Step(value, read_step(folder / "post.log")))
            except SweepError as error:
                errors.append(str(error).replace(f"{Path(root)}/", ""))
    if errors:
        raise SweepError("\n".join(errors))
    return steps


def check_levels(sweep, steps):
    # Check that the deck took each value, since a parameter it ignored would give a flat sweep.
    for corner, found in steps.items():
        for step in found:
            if sweep.parameter == "amp":
                ratio = step.figures["in_vppd"] / (4 * step.value)
                if not 0.8 < ratio <= 1.0:
                    raise SweepError(f"{corner}, amp {value_text(step.value)}: the input is {ratio:.3g} "
                                     "of the mixer's amplitude, not 0.8 to 1")
            elif abs(step.figures["in_cm_v"] - step.value) > 0.05:
                raise SweepError(f"{corner}, mixcm {value_text(step.value)}: the input common mode is "
                                 f"{step.figures['in_cm_v']:.4g} V, more than 50 mV away")


# Analysis

def compression_points(steps):
    points = {}
    for corner, found in steps.items():
        levels = [Levels(step.figures["in_vppd"], step.figures["out_vppd"], step.figures["gain"])
                  for step in found]
        try:
            points[corner] = compression_point(levels)
        except MeasureError as error:
            raise SweepError(f"{corner}: {error}") from None
    return points


def gain_ranges(steps, centre=MIXER_CM):
    # The cm_range bench signs its gain only by the half-plane of its phase, so a level whose
    # gain is in the band must also be in phase to count.
    low_limit, high_limit = TARGET_GAIN * (1 - TOLERANCE), TARGET_GAIN * (1 + TOLERANCE)
    ranges = {}
    for corner, found in steps.items():
        for step in found:
            figures = step.figures
            if low_limit <= figures["gain"] <= high_limit and abs(figures["phase_deg"]) > PHASE_TOLERANCE_DEG:
                raise SweepError(f"{corner}, mixcm {value_text(step.value)}: the gain is {figures['gain']:.4g} "
                                 f"but {figures['phase_deg']:.1f} deg from the input")
        try:
            ranges[corner] = gain_range([step.value for step in found],
                                        [step.figures["gain"] for step in found],
                                        centre, TARGET_GAIN, TOLERANCE)
        except MeasureError as error:
            raise SweepError(f"{corner}: {error}") from None
    return ranges


# Records

def revision(root=ROOT):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!runs"], cwd=root,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"cannot read the git revision: {error}") from None
    if changes:
        return f"commit {commit}, with uncommitted changes outside runs/"
    return f"commit {commit}, with no uncommitted changes"


def provenance(sweep, arguments, commit, wall, cpu, jobs):
    return [
        f"Every figure comes from the drawn IP as extracted with its capacitance by `signoff` "
        f"(hatba where the whole IP is drawn, else hatba_core inside the schematic straps), "
        f"inside the test surroundings, on {commit}. "
        f"`make {sweep.name}` ran this command, with {jobs} runs at a time and one thread for each ngspice run:",
        "", "    " + " ".join(arguments), "",
        f"It took {wall:.0f} s of wall time and {cpu:.0f} s of CPU time. "
        f"Each run is a 4 us transient of the {sweep.bench} bench, and `python3 -m hatba.measure level` "
        "takes the fundamentals of the differential input pins and outputs over its last two periods.",
    ]


def compression_record(sweep, steps, points, arguments, commit, wall, cpu, jobs):
    lines = ["# Output swing at 1 dB compression", ""]
    lines.append(
        "The closed-loop gain of HATBA at 1 MHz stays at two until the outputs approach their rails. "
        "The figure below is the differential output level, peak to peak at the fundamental, at which "
        "the gain has fallen 1 dB below its small-signal value. The mixer drives a 1 MHz sine at a 0.9 V "
        "common mode, and its amplitude per side (amp) is stepped.")
    lines += ["", "| Corner | Small-signal gain | Output at 1 dB (Vppd) | Input at 1 dB (Vppd) "
              "| Between amp steps | Their outputs (Vppd) | Fraction |",
              "|---|---|---|---|---|---|---|"]
    for corner, point in points.items():
        below, above = steps[corner][point.below], steps[corner][point.above]
        lines.append(f"| {corner} | {point.small_signal_gain:.4f} | {point.output_vppd:.3f} | "
                     f"{point.input_vppd:.3f} | {value_text(below.value)} and {value_text(above.value)} V | "
                     f"{below.figures['out_vppd']:.3f} and {above.figures['out_vppd']:.3f} | {point.fraction:.2f} |")
    lines += ["", "## Interpolation", ""]
    lines.append(
        "The small-signal gain is the gain at the smallest step, which agrees with the next step within 0.1 dB. "
        "The gain drop in dB is interpolated linearly between the last step short of 1 dB and the first step "
        "past it, and the output and input levels are read at the same fraction of that interval. "
        "As long as the output keeps rising between those two steps, their outputs bound the true point. "
        "The output level is that of the fundamental, which in hard clipping can exceed the waveform's own "
        "peak-to-peak swing.")
    lines += ["", "## Method", ""] + provenance(sweep, arguments, commit, wall, cpu, jobs)
    lines += ["", "## Steps", ""]
    for corner, found in steps.items():
        drops = points[corner].drops_db
        lines += [f"### {corner}", "",
                  "| amp (V) | Input (Vppd) | Output (Vppd) | Gain | Drop (dB) | Output common mode (V) |",
                  "|---|---|---|---|---|---|"]
        for step, drop in zip(found, drops):
            figures = step.figures
            lines.append(f"| {value_text(step.value)} | {figures['in_vppd']:.4f} | {figures['out_vppd']:.4f} | "
                         f"{figures['gain']:.4f} | {drop:.3f} | {figures['out_cm_v']:.3f} |")
        lines.append("")
    return "\n".join(lines)


def _edge(level, is_open, side):
    if is_open:
        return f"{level:.2f} or {side} (end of the sweep)"
    return f"{level:.3f}"


def _between(levels):
    return "" if levels is None else f"{value_text(min(levels))} and {value_text(max(levels))} V"


def cm_range_record(sweep, steps, ranges, arguments, commit, wall, cpu, jobs):
    low_limit, high_limit = TARGET_GAIN * (1 - TOLERANCE), TARGET_GAIN * (1 + TOLERANCE)
    lines = ["# Mixer common-mode range", ""]
    lines.append(
        f"The mixer sits at a {MIXER_CM:g} V common mode in the specification's surroundings, and HATBA's "
        f"feedback network carries that level to the input pair. The range below is the span of mixer "
        f"common mode (mixcm) around {MIXER_CM:g} V over which the closed-loop gain at 1 MHz and 0.8 Vppd "
        f"out stays within {TOLERANCE:.0%} of {TARGET_GAIN:g}, that is {low_limit:g} to {high_limit:g}.")
    lines += ["", "| Corner | Gain at 0.9 V | Lowest mixer common mode (V) | Between | "
              "Highest mixer common mode (V) | Between |",
              "|---|---|---|---|---|---|"]
    for corner, found in ranges.items():
        centre = next(step for step in steps[corner] if math.isclose(step.value, MIXER_CM))
        lines.append(f"| {corner} | {centre.figures['gain']:.4f} | {_edge(found.low, found.low_open, 'lower')} | "
                     f"{_between(found.low_steps)} | {_edge(found.high, found.high_open, 'higher')} | "
                     f"{_between(found.high_steps)} |")
    lines += ["", "## Interpolation", ""]
    lines.append(
        "From 0.9 V the sweep is followed outward to the first level on each side whose gain is outside the band. "
        "The edge is interpolated linearly in gain between that level and its inner neighbour. "
        "Where every level on one side is inside the band, the range reaches at least the end of the sweep. "
        "The gain is the magnitude of the output's fundamental over the input's, signed by whether the output "
        f"lies within 90 deg of the input, and a level inside the band must also lie within "
        f"{PHASE_TOLERANCE_DEG:g} deg of it.")
    lines += ["", "## Method", ""] + provenance(sweep, arguments, commit, wall, cpu, jobs)
    lines += ["", "## Steps", ""]
    for corner, found in steps.items():
        lines += [f"### {corner}", "",
                  "| mixcm (V) | Input common mode (V) | Gain | Phase (deg) | Output (Vppd) "
                  "| Output common mode (V) | Within 1% |",
                  "|---|---|---|---|---|---|---|"]
        for step in found:
            figures = step.figures
            inside = "yes" if low_limit <= figures["gain"] <= high_limit else "no"
            lines.append(f"| {value_text(step.value)} | {figures['in_cm_v']:.3f} | {figures['gain']:.4f} | "
                         f"{figures['phase_deg']:.1f} | {figures['out_vppd']:.3f} | {figures['out_cm_v']:.3f} "
                         f"| {inside} |")
        lines.append("")
    return "\n".join(lines)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.sweeps")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--out", default="build/sweeps", help="run folders and logs")
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="runs at a time")
    args = parser.parse_args(argv)
    sweep = SWEEPS[args.sweep]

    # run every step at both corners
    out = Path(args.out) / sweep.bench
    (ROOT / args.out).mkdir(parents=True, exist_ok=True)
    log = Path(args.out) / f"{sweep.bench}.log"
    arguments = command(sweep, out, args.jobs)
    try:
        commit = revision()
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    code, wall, cpu = simulate(arguments, log)

    # read, check and analyse every figure
    try:
        if code != 0:
            raise SweepError(f"signoff sim exited {code}, see {log}")
        steps = collect(sweep, out)
        check_levels(sweep, steps)
        if sweep.parameter == "amp":
            points = compression_points(steps)
            text = compression_record(sweep, steps, points, arguments, commit, wall, cpu, args.jobs)
        else:
            ranges = gain_ranges(steps)
            text = cm_range_record(sweep, steps, ranges, arguments, commit, wall, cpu, args.jobs)
    except SweepError as error:
        print(f"sweeps: {sweep.name} failed, {sweep.record} is not written:\n{error}", file=sys.stderr)
        return 1

    # write the record, and its figures for the datasheet
    (ROOT / sweep.record).write_text(text)
    print(f"sweeps: wrote {sweep.record}")
    if sweep.parameter == "amp":
        figures = {corner: {"output_vppd": point.output_vppd, "input_vppd": point.input_vppd}
                   for corner, point in points.items()}
    else:
        figures = {corner: {"low_v": found.low, "high_v": found.high, "low_open": found.low_open,
                            "high_open": found.high_open} for corner, found in ranges.items()}
    summary = Path(sweep.record).with_suffix(".json")
    (ROOT / summary).write_text(json.dumps({"revision": commit, "command": " ".join(arguments),
                                            "corners": figures}, indent=1) + "\n")
    print(f"sweeps: wrote {summary}")
    if sweep.parameter == "amp":
        for corner, point in points.items():
            print(f"sweeps: {corner}: 1 dB compression at {point.output_vppd:.3f} Vppd out "
                  f"({point.input_vppd:.3f} Vppd in)")
    else:
        for corner, found in ranges.items():
            print(f"sweeps: {corner}: gain within 1% for mixer common mode "
                  f"{_edge(found.low, found.low_open, 'lower')} to {_edge(found.high, found.high_open, 'higher')} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
