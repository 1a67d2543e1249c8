# HATBA distortion mechanism record

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hatba.crossings import CrossingError, log_figures, revision, values
from hatba.hd3_mechanism import PARTS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hatba.toml"
# (bench, corner, lp) of every run, the hd3 cases first
SETTINGS = (
    ("hd3", "ss_cold", 0), ("hd3", "ss_hot", 0), ("hd3", "ss_cold", 1), ("hd3", "ss_hot", 1), ("hd3", "ff_hot", 1),
    ("im3", "tt", 0), ("im3", "ss_cold", 0), ("im3", "ss_hot", 0), ("im3", "ff_cold", 0), ("im3", "ff_hot", 0),
    ("settle", "tt", 0), ("settle", "tt", 1), ("settle", "ff_cold", 1),
)
# an overshoot below this share of the step is taken as none
NO_OVERSHOOT_PCT = 0.1
# a part whose share is this far below the drawn circuit's figure is listed as minor
MINOR_DB = 10.0


class RecordError(RuntimeError):
    pass


def log(message):
    print(f"mechanism record: {message}", file=sys.stderr, flush=True)


def name(bench, corner, lp):
    return f"{bench}_{corner}_lp{lp}"


def command(bench, corner, lp, out):
    return ["signoff", "sim", CONFIG, f"{bench}_mechanism", "--corner", corner, "--at", f"lp={lp}", "-j", "1",
            "--out", str(out / name(bench, corner, lp))]


def simulate(setting, out):
    # one setting, one thread for its ngspice runs; signoff owns its --out folder, so the log sits beside it
    label = name(*setting)
    log(f"{label}: started")
    out.mkdir(parents=True, exist_ok=True)
    with open(out / f"{label}.log", "w") as output:
        finished = subprocess.run(command(*setting, out), cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    log(f"{label}: signoff sim exited {finished.returncode}")
    return finished.returncode


def read_setting(bench, corner, lp, out):
    # the figures that the mechanism bench printed, every one of them a number
    path = (out / name(bench, corner, lp) / "spec" / f"{bench}_mechanism" / f"{corner}_lp_{float(lp)}"
            / "command.log")
    if not path.is_file():
        raise RecordError(f"{name(bench, corner, lp)}: no {path}")
    printed = log_figures(path)
    if bench == "settle":
        wanted = [f"{part}_{key}" for part in ["base"] + [part for part, _, _ in PARTS]
                  for key in ("settle_ns", "overshoot_pct")]
    else:
        wanted = [f"base_{bench}_dbc", "base_level_v"]
        for part, _, _ in PARTS:
            wanted += [f"{part}_{bench}_dbc", f"{part}_level_v", f"{part}_share_dbc", f"{part}_share_phase_deg"]
    try:
        return {key: values(printed, key)[-1] for key in wanted}
    except CrossingError as error:
        raise RecordError(f"{name(bench, corner, lp)}: {error}") from None


def dominant(bench, figures):
    # the parts ranked by their share, leaving out the two that hold every transistor or only half a driver
    shares = [(figures[f"{part}_share_dbc"], part) for part, _, _ in PARTS
              if part not in ("all", "driver_outputs", "driver_inputs", "switch_short")]
    return sorted(shares, reverse=True)


def table(bench, figures):
    base = figures[f"base_{bench}_dbc"]
    lines = [
        f"| Part made ideal | {bench.upper()} (dBc) | Change (dB) | Share removed (dBc) | Phase of the share (deg) "
        "| Output level (V) |",
        "|---|---|---|---|---|---|",
        f"| none, as drawn | {base:.1f} | | | | {figures['base_level_v']:.4f} |",
    ]
    for part, description, _ in PARTS:
        value = figures[f"{part}_{bench}_dbc"]
        lines.append(f"| {part}: {description} | {value:.1f} | {value - base:+.1f} | "
                     f"{figures[f'{part}_share_dbc']:.1f} | {figures[f'{part}_share_phase_deg']:.0f} | "
                     f"{figures[f'{part}_level_v']:.4f} |")
    return lines


def step_table(figures):
    lines = ["| Part made ideal | 0.1% settling (ns) | Overshoot (% of the step) |", "|---|---|---|",
             f"| none, as drawn | {figures['base_settle_ns']:.1f} | {figures['base_overshoot_pct']:.2f} |"]
    for part, description, _ in PARTS:
        lines.append(f"| {part}: {description} | {figures[f'{part}_settle_ns']:.1f} | "
                     f"{figures[f'{part}_overshoot_pct']:.2f} |")
    return lines


def step_finding(corner, lp, figures):
    # name the parts whose ideal form removes the overshoot of the drawn circuit
    text = (f"At {corner} with lp {'high' if lp else 'low'} the 0.8 V step of the drawn leaves settles in "
            f"{figures['base_settle_ns']:.1f} ns with {figures['base_overshoot_pct']:.2f}% overshoot.")
    if figures["base_overshoot_pct"] < NO_OVERSHOOT_PCT:
        return text
    removed = [part for part, _, _ in PARTS
               if part != "all" and figures[f"{part}_overshoot_pct"] < NO_OVERSHOOT_PCT]
    if removed:
        text += " The overshoot falls below 0.1% with " + ", ".join(
            f"the {part.replace('_', ' ')} ideal ({figures[f'{part}_settle_ns']:.1f} ns)" for part in removed) + "."
    else:
        text += " No single part made ideal takes the overshoot below 0.1%."
    return text


def finding(bench, corner, lp, figures):
    # one sentence that names the largest share and those within MINOR_DB of it
    base = figures[f"base_{bench}_dbc"]
    ranked = dominant(bench, figures)
    top_share, top = ranked[0]
    close = [part for share, part in ranked[1:] if share > top_share - MINOR_DB]
    text = (f"At {corner} with lp {'high' if lp else 'low'} the {bench.upper()} of the drawn leaves is {base:.1f} dBc. "
            f"The largest share is the {top.replace('_', ' ')} ({top_share:.1f} dBc, and "
            f"{figures[f'{top}_{bench}_dbc']:.1f} dBc with that part ideal)")
    if close:
        text += ", and within 10 dB of it " + ", ".join(
            f"the {part.replace('_', ' ')} ({figures[f'{part}_share_dbc']:.1f} dBc)" for part in close)
    text += ". Every other part's share is more than 10 dB below it."
    if top == "drivers" or "drivers" in close:
        text += (f" Of the drivers, the drain side held linear gives {figures[f'driver_outputs_{bench}_dbc']:.1f} dBc "
                 f"and the gate side held linear {figures[f'driver_inputs_{bench}_dbc']:.1f} dBc.")
    return text


def markdown(results, commit, out):
    lines = [
        "# Distortion mechanism",
        "",
        "This file is generated by hatba/mechanism_record.py (`make hd3-mechanism`). "
        f"It was made on commit {commit}, each setting with "
        f"`signoff sim {CONFIG} BENCH_mechanism --corner CORNER --at lp=LP -j 1`, on the schematic leaf blocks.",
        "",
        "The mechanism bench (hatba/hd3_mechanism.py) runs the hd3, im3 or settle bench on the core built from its "
        "schematic leaves, then again with one part made ideal at a time. An ideal transistor is a linear "
        "transconductance, output and body conductance about the operating point of the unedited leaves, with the "
        "gate capacitances and junction capacitances that the kit's model gives there. The junctions part keeps "
        "the transistors and zeroes the drain areas and perimeters on o1 and o2, with the linear junction "
        "capacitance in their place. The drivers are also split: once with each drain held at its operating point "
        "and the current copied into o2 beside a linear output conductance, once with each gate-source voltage held "
        "and a linear transconductance from o1. The supply switch is made ideal twice: as a linear resistor, which "
        "keeps its drop, and as a short, which removes it. Every edited circuit starts from the leaves' own "
        "operating point, because linear devices never cut off and leave a second state with both outputs below "
        "vss.",
        "",
        "The share of a part is the complex difference of the third-order product with and without it, each "
        "turned by the phase that a cube gives the fundamental, so that shares of the same phase add. The HD3 "
        "record is ten periods at 5 MHz and 0.8 Vppd out after 1 us, the im3 record one period of 0.6 MHz after "
        "0.6 us, each the bench's own. The schematic figures lie within about 0.3 dB (HD3) and 2 dB (IM3) of "
        "the extracted core's.",
    ]
    titles = (("hd3", "HD3 at 5 MHz"), ("im3", "IM3 of two tones at 18.6 and 19.8 MHz"),
              ("settle", "The 0.8 V step"))
    for bench, title in titles:
        settings = [setting for setting in SETTINGS if setting[0] == bench]
        lines += ["", f"## {title}", ""]
        if bench == "settle":
            lines += ["The settle bench's 0.8 V step, rising at 20 ns and falling at 220 ns, read as the worse "
                      "0.1% settling time of the two edges and the overshoot of the rising one.", ""]
        for setting in settings:
            lines.append(step_finding(*setting[1:], results[setting]) if bench == "settle"
                         else finding(*setting, results[setting]))
            lines.append("")
        for setting in settings:
            _, corner, lp = setting
            lines += [f"### {corner}, lp {'high' if lp else 'low'}", "",
                      f"Command: `{' '.join(command(*setting, out.relative_to(ROOT)))}`", ""]
            lines += step_table(results[setting]) if bench == "settle" else table(bench, results[setting])
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.mechanism_record")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "mechanism"))
    parser.add_argument("--record", default=str(ROOT / "runs" / "hd3_mechanism.md"))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()

    try:
        commit = revision()
    except CrossingError as error:
        print(f"mechanism record: {error}", file=sys.stderr)
        return 1

    # run every setting, a few at a time
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        codes = list(pool.map(lambda setting: simulate(setting, out), SETTINGS))

    # gather them, failing on any that gave nothing
    results, failed = {}, []
    for setting, code in zip(SETTINGS, codes):
        try:
            if code != 0:
                raise RecordError(f"{name(*setting)}: signoff sim exited {code}")
            results[setting] = read_setting(*setting, out)
        except (OSError, RecordError) as error:
            failed.append(str(error))
    if failed:
        for line in failed:
            print(f"mechanism record: {line}", file=sys.stderr)
        return 1
    Path(args.record).write_text(markdown(results, commit, out))
    log(f"wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
