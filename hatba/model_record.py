# HATBA model record

import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hatba.crossings import CrossingError, read_figures, revision, values
from hatba.model_bench import FIT_SPAN, IM3_AMPLITUDE, IM3_SETTLE, IM3_TONES, PAIR_TOLERANCE, SPANS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hatba.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BENCHES = ("model", "hd3", "im3", "noise")
SETTLING_LIMIT = 15.0
HD3_LIMIT = 3.0
IM3_LIMIT = 2.0
# the corners at which the model_hd3 rows hold the model, in both modes
HD3_CORNERS = ("ss_cold", "ss_hot")
FORMS = ("two poles and a zero", "with the pole pair")


class RecordError(RuntimeError):
    pass


def log(message):
    print(f"model record: {message}", file=sys.stderr, flush=True)


# Each mode's runs are named as signoff names a run with lp set. lp is set in both, because rows
# of the low-power mode would otherwise add a second model run to every corner of the full mode.
FULL = "_lp_0.0"
LOW_POWER = "_lp_1.0"


def simulate(corner, out, low_power=False):
    # one corner in one mode, one thread for each ngspice run
    # signoff owns its --out folder, so the log sits beside it
    name = corner + (LOW_POWER if low_power else FULL)
    folder = out / name
    out.mkdir(parents=True, exist_ok=True)
    arguments = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "-j", "1", "--out", str(folder),
                 "--at", f"lp={1 if low_power else 0}"]
    log(f"{name}: started")
    with open(out / f"{name}.log", "w") as output:
        finished = subprocess.run(arguments, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    log(f"{name}: signoff sim exited {finished.returncode}")
    return finished.returncode


def read_corner(corner, out, commit, low_power=False):
    name = corner + (LOW_POWER if low_power else FULL)
    folder = out / name / "spec"
    path = folder / "model" / name / "model.json"
    if not path.is_file():
        raise RecordError(f"{name}: the model bench wrote no {path}")
    record = json.loads(path.read_text())
    try:
        hd3 = values(read_figures(folder / "hd3" / name), "hd3_dbc")[-1]
        im3 = values(read_figures(folder / "im3" / name), "im3_dbc")[-1]
        noise = values(read_figures(folder / "noise" / name), "en_nv")[-1]
    except CrossingError as error:
        raise RecordError(f"{name}: {error}") from None
    span_cells(record)
    record["revision"] = commit
    record["transistor"]["hd3_dbc"] = hd3
    record["transistor"]["im3_dbc"] = im3
    record["transistor"]["noise_nv"] = noise
    return record


# record

def _number(value, digits=3):
    return f"{value:.{digits}g}" if math.isfinite(value) else str(value)


def _pair(record, key):
    return f"{_number(record['figures'][key])} / {_number(record['transistor'][key])}"


def _settled(record, key, flag):
    text = _number(record["figures"][key])
    return text if record["figures"][flag] else f"{text} or more (window)"


def _flag(figures, name):
    value = figures.get(name)
    if value not in (0, 1):
        raise RecordError(f"the model bench's {name} is {value!r}, not 0 or 1")
    return value


def _percent(figures, name):
    value = figures.get(name)
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise RecordError(f"the model bench's {name} is {value!r}, not a percentage")
    return value


def span_cells(record):
    # the cells of one corner in the span table, its figures checked: the form of A(s) with both
    # misfits, the settling agreement at each fit span and the worst of them; a span whose fit
    # failed has no model time, and a span with a time but no difference must be one where
    # neither step settled
    figures = record["figures"]
    pair = _flag(figures, "pole_pair")
    misfits = [_percent(figures, name) for name in ("two_pole_misfit_pct", "pair_misfit_pct")]
    transistor_settled = _flag(figures, "transistor_settled")
    cells, errors = [], []
    for span in SPANS:
        if f"t_model_span{span}_ns" not in figures:
            cells.append("no fit")
            continue
        model_settled = _flag(figures, f"model_settled_span{span}")
        if f"settle_error_span{span}_pct" not in figures:
            if model_settled or transistor_settled:
                raise RecordError(f"the model bench gave no settle_error_span{span}_pct, though a step settled")
            cells.append("not given, neither step settles")
            continue
        error = _percent(figures, f"settle_error_span{span}_pct")
        errors.append(error)
        cells.append(_number(error) + ("" if model_settled and transistor_settled else " or more (window)"))
    if errors:
        worst = max(errors)
        verdict = "within" if worst <= SETTLING_LIMIT else "beyond"
        cells.append(f"{_number(worst)}, {verdict} {SETTLING_LIMIT:g}%")
    else:
        cells.append("not given")
    form = f"{FORMS[pair]} ({' / '.join(_number(value) for value in misfits)})"
    return [form] + cells


def _span_list():
    others = [str(span) for span in SPANS if span != FIT_SPAN]
    return ", ".join(others[:-1]) + " and " + others[-1] if len(others) > 1 else "".join(others)


def span_section(records, title="## Settling at each fit span"):
    # the settling agreement at every fit span, with the form of A(s) that the bench chose
    lines = [
        "",
        title,
        "",
        f"The model bench fits A(s) up to {FIT_SPAN} crossovers for the row and its other figures, and again up "
        f"to {_span_list()} crossovers in the same form, each against the same transistor step, so that no row "
        "rests on one chosen span. A(s) is the specification's two poles and a zero, "
        "A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), unless that form, fitted up to "
        f"{FIT_SPAN} crossovers, misses the extracted closed loop from the mixer by more than "
        f"{100 * PAIR_TOLERANCE:g}% of its DC gain somewhere up to that span and the form with the resonant pole "
        "pair fits it closer (PAIR_TOLERANCE in hatba/model_bench.py). The misfits of both forms are given beside "
        "the form kept. A difference marked \"or more\" is against a step that did not settle in its window.",
        "",
        "| Corner | Form of A(s) (closed-loop misfit, two poles / with the pair, % of DC gain) | "
        + " | ".join(f"{span} crossovers{', the row' if span == FIT_SPAN else ''} (%)" for span in SPANS)
        + " | Worst (%) |",
        "|---|---|" + "---|" * len(SPANS) + "---|",
    ]
    for corner, record in records.items():
        lines.append(f"| {corner} | " + " | ".join(span_cells(record)) + " |")
    return lines


def _verdict(value, limit, held=True):
    if not held:
        return "recorded"
    return "met" if value <= limit else "missed"


def distortion_section(records, title, low_power=False):
    # the model's HD3 and IM3 beside the model bench's own transistor figures and the hd3 and im3
    # benches on the whole IP, with the rows that hold them
    lines = [
        "",
        title,
        "",
        "| Corner | HD3 (dBc), model | HD3 (dBc), extracted core | Difference (dB) | Row "
        "| HD3 (dBc), hd3 bench on the extracted IP | IM3 (dBc), model | IM3 (dBc), extracted core "
        "| Difference (dB) | Row | IM3 (dBc), im3 bench on the extracted IP |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        model, transistor = record["figures"], record["transistor"]
        hd3_held = corner in HD3_CORNERS
        im3_held = not low_power
        lines.append(
            f"| {corner} | {_number(model['hd3_dbc'])} | {_number(model['transistor_hd3_dbc'])} | "
            f"{_number(model['hd3_error_db'])} | {_verdict(model['hd3_error_db'], HD3_LIMIT, hd3_held)} | "
            f"{_number(transistor['hd3_dbc'])} | {_number(model['im3_dbc'])} | "
            f"{_number(model['transistor_im3_dbc'])} | {_number(model['im3_error_db'])} | "
            f"{_verdict(model['im3_error_db'], IM3_LIMIT, im3_held)} | {_number(transistor['im3_dbc'])} |")
    return lines


def low_power_section(records):
    # the same comparison with lp high, held by the rows lp_model_settling and lp_model_hd3
    lines = [
        "",
        "## Low-power mode",
        "",
        "The same benches with lp high (`--at lp=1`), the model fitted from those runs. The row "
        f"lp_model_settling holds the settling within {SETTLING_LIMIT:g}% at every corner, and lp_model_hd3 the "
        f"HD3 within {HD3_LIMIT:g} dB at {' and '.join(HD3_CORNERS)}. No row holds IM3 in this mode, whose own "
        "rows sit at half the frequency, so the tones at 18.6 and 19.8 MHz lie above its band.",
        "",
        "| Corner | Settling, model / extracted (ns) | Difference (%) | Row | dm crossover (MHz), model / extracted "
        "| dm margin (deg), model / extracted |",
        "|---|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        error = record["figures"].get("settle_error_pct", math.nan)
        cells = [f"{_settled(record, 't_model_ns', 'model_settled')} / "
                 f"{_settled(record, 't_transistor_ns', 'transistor_settled')}", _number(error),
                 _verdict(error, SETTLING_LIMIT) if math.isfinite(error) else "missed, not given"]
        cells += [_pair(record, key) for key in ("dm_crossover_mhz", "dm_pm_deg")]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += distortion_section(records, "### Distortion, lp high", low_power=True)
    return lines + span_section(records, "### Settling at each fit span, lp high")


def markdown(records, commit, low_power=None):
    lines = [
        "# Behavioural model against the transistors",
        "",
        "This file is generated by hatba/model_record.py (`make model`). "
        f"It was made on commit {commit}, with `signoff sim {CONFIG} {' '.join(BENCHES)} --corner CORNER -j 1 "
        "--at lp=0` at each corner, and with `--at lp=1` for the low-power mode.",
        "",
        "The model bench fits hatba/model.py at each corner from its own runs: the Tian probes and the closed loop "
        "of the extracted core (A(s), the divider's pole, the common-mode loop), the extracted core's 0.8 V step "
        "(the slew rate from the steepest nanosecond of o2), o1's own capacitance C1 and the Miller capacitor Cc "
        "from an admittance run of the extracted core with o2 held, the static curves of o1 and o2 against the "
        "output and the input pair's .noise share from the schematic leaves at tight tolerances, the input pair "
        "block's differential current against its gate voltage on the schematic, and the feedback resistors as "
        "measured at 1 kHz in the extracted core. It also runs the hd3 and im3 decks on the extracted core with "
        "shorter records, and the rows compare those figures with the model's. Each figure is tagged by where it "
        "comes from.",
        "",
        "## Settling",
        "",
        f"The row model_settling holds the model's 0.1% settling time within {SETTLING_LIMIT:g}% of the "
        "transistors' at every corner.",
        "",
        "| Corner | Model (ns), model | Transistors (ns), extracted | Difference (%) | Limit |",
        "|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        figures = record["figures"]
        error = figures.get("settle_error_pct", math.nan)
        verdict = "met" if error <= SETTLING_LIMIT else "missed"
        lines.append(f"| {corner} | {_settled(record, 't_model_ns', 'model_settled')} | "
                     f"{_settled(record, 't_transistor_ns', 'transistor_settled')} | "
                     f"{_number(error) if math.isfinite(error) else 'not given, neither step settles'} | "
                     f"{SETTLING_LIMIT:g}% or less, {verdict} |")
    lines += span_section(records)
    lines += [
        "",
        "## Loops",
        "",
        "Crossover and phase margin of the model's loops against the Tian probes of the extracted core.",
        "",
        "| Corner | dm crossover (MHz), model / extracted | dm margin (deg), model / extracted "
        "| cm crossover (MHz), model / extracted | cm margin (deg), model / extracted |",
        "|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        cells = [_pair(record, key) for key in ("dm_crossover_mhz", "dm_pm_deg", "cm_crossover_mhz", "cm_pm_deg")]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Distortion",
        "",
        "HD3 at 5 MHz and 0.8 Vppd, and IM3 of two tones at "
        f"{sorted(IM3_TONES)[0] / 1e6:g} and {sorted(IM3_TONES)[1] / 1e6:g} MHz, each levelled to "
        f"{IM3_AMPLITUDE:g} V peak differential at the output by the closed-loop gain at its own frequency, "
        "against the smaller tone. The model's figures are the benches' signals through the whole model: the "
        "degenerated pair and the output stages' error, which the drivers' and followers' static curves and o1's "
        "capacitive divider set (runs/hd3_mechanism.md gives the mechanism). The model's IM3 is read over one "
        f"period of the tones' common frequency after {IM3_SETTLE * 1e6:g} us. The extracted core's figures come "
        "from the model bench's own decks (two periods of the sine ending at 0.6 us, and one period of the tones "
        "after 0.3 us); the rows model_hd3 and model_im3 hold the model against them, model_hd3 at "
        f"{' and '.join(HD3_CORNERS)} only, model_im3 at every corner. The hd3 and im3 benches on the whole IP's "
        "extraction are given beside them.",
    ]
    lines += distortion_section(records, "")[2:]
    lines += [
        "",
        "The stages' error alone in closed form, |e(Y cos wt)| at 3w over |1 + T| at 15 MHz, and the noise at "
        "1 MHz: the model sums the resistors' thermal noise and the pair's share, against the noise bench's "
        ".noise estimate on the extracted core and the schematic leaves' own total.",
        "",
        "| Corner | HD3, stages' error alone (dBc), model | Noise (nV/rtHz), model | Noise, schematic leaves "
        "| Noise, extracted |",
        "|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        model, transistor = record["figures"], record["transistor"]
        lines.append(f"| {corner} | {_number(model['hd3_stage_dbc'])} | {_number(model['noise_nv'])} | "
                     f"{_number(transistor['leaf_noise_nv'])} | {_number(transistor['noise_nv'])} |")
    lines += [
        "",
        "## Parameters",
        "",
        "| Corner | A0 (dB) | p1 (kHz) | p2 (MHz) | zero (MHz) | pole pair f0 (MHz) | Q | beta0 | divider pole (MHz) "
        "| Cf zero (MHz) | slew (V/us) | C1/Cc | pair degeneration | pair Gm (mS) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        figures = record["figures"]
        cells = [_number(figures[key], 4) if figures["pole_pair"] or key not in ("f0_mhz", "q_pair") else "none"
                 for key in ("a0_db", "p1_khz", "p2_mhz", "z_mhz", "f0_mhz", "q_pair", "beta0", "beta_pole_mhz",
                             "beta_zero_mhz", "slew_v_per_us", "miller_ratio", "pair_degeneration", "pair_gm_ms")]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "A negative zero lies in the right half-plane. The divider's pole and Cf's zero are fitted to vx over "
              "the output in the loop run; where they lie close together the divider is flat and their place means "
              "little. The slew rate is differential, at the output. The pair's degeneration is the share of its "
              "1/Gm that its source resistors hold in the model's curve, set so that the curve's cubic is the pair "
              "block's own."]
    if low_power:
        lines += low_power_section(low_power)
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.model_record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    parser.add_argument("--record", default=str(ROOT / "runs"))
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    out = Path(args.out)

    try:
        commit = revision()
    except CrossingError as error:
        print(f"model record: {error}", file=sys.stderr)
        return 1

    # run the corners, a few at a time
    runs = [(corner, mode) for mode in (False, True) for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        codes = dict(zip(runs, pool.map(lambda run: simulate(run[0], out, run[1]), runs)))

    # gather every corner in both modes, failing on any that gave nothing
    records, low_power = {}, {}
    failed = []
    for corner, mode in runs:
        try:
            (low_power if mode else records)[corner] = read_corner(corner, out, commit, mode)
        except (OSError, ValueError, KeyError, RecordError) as error:
            failed.append(f"{corner}{LOW_POWER if mode else FULL}: {error}")
    if failed:
        for line in failed:
            print(f"model record: {line}", file=sys.stderr)
        return 1

    # write the record and each corner's parameters
    record_folder = Path(args.record)
    (record_folder / "model").mkdir(parents=True, exist_ok=True)
    for corner, record in records.items():
        record["note"] = "generated by hatba/model_record.py from the model bench"
        (record_folder / "model" / f"{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
    for corner, record in low_power.items():
        record["note"] = "generated by hatba/model_record.py from the model bench with lp high"
        (record_folder / "model" / f"{corner}_lp.json").write_text(json.dumps(record, indent=1) + "\n")
    (record_folder / "model.md").write_text(markdown(records, commit, low_power))
    log(f"wrote {record_folder / 'model.md'}")
    missed = missed_rows(records, low_power)
    for row in missed:
        log(f"missed: {row}")
    # A missed low-power row is listed in signoff/pending, so only a run that gave nothing fails that mode.
    if [row for row in missed if not row.startswith("lp_")] or any(
            code != 0 for (corner, mode), code in codes.items() if not mode):
        log("a row of the full mode is missed" if missed else "a signoff sim run failed")
        return 1
    return 0


def missed_rows(records, low_power):
    # the model rows that a corner misses, by row and corner
    missed = []
    for prefix, group in (("", records), ("lp_", low_power)):
        for corner, record in group.items():
            figures = record["figures"]
            if not figures.get("settle_error_pct", math.nan) <= SETTLING_LIMIT:
                missed.append(f"{prefix}model_settling at {corner}")
            if corner in HD3_CORNERS and not figures.get("hd3_error_db", math.nan) <= HD3_LIMIT:
                missed.append(f"{prefix}model_hd3 at {corner}")
            if not prefix and not figures.get("im3_error_db", math.nan) <= IM3_LIMIT:
                missed.append(f"model_im3 at {corner}")
    return missed


if __name__ == "__main__":
    sys.exit(main())
