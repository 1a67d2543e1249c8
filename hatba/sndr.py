# HATBA multitone SNDR from the model

import argparse
import json
import math
import os
import shlex
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

from hatba.crossings import CrossingError, log_figures, values
from hatba.model import Corner, ModelError

ROOT = Path(__file__).resolve().parent.parent

FULL_SCALE = 0.4  # peak of the differential output, V
LOWEST_HZ = 1e6
BAND_HZ = 20e6
RESOLUTION_HZ = 100e3
TONES = 9
SAMPLES = 4096
START_UP = 0.5e-6
ATTEMPTS = 20000

Tones = namedtuple("Tones", "bins phases amplitudes")
Analysis = namedtuple("Analysis", "sndr_db spur_bin spur_dbc tone_amplitudes spectrum")


class SndrError(ValueError):
    pass


# Parameters file

def load(path):
    path = Path(path)
    if not path.is_file():
        raise SndrError(f"{path}: no such parameters file")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SndrError(f"{path}: not a JSON file: {error}") from None
    if not isinstance(data, dict):
        raise SndrError(f"{path}: holds no mapping of corner, revision and parameters")
    missing = [key for key in ("corner", "revision", "parameters") if key not in data]
    if missing:
        raise SndrError(f"{path}: missing {', '.join(missing)}")
    parameters = data["parameters"]

    # check the groups, so that a garbled file names what it lacks
    if not isinstance(parameters, dict) or not all(
            isinstance(parameters.get(group), dict) for group in ("ota", "feedback", "common_mode", "noise")):
        raise SndrError(f"{path}: parameters need the groups ota, feedback, common_mode and noise")
    if parameters.get("stage") is not None and not isinstance(parameters["stage"], dict):
        raise SndrError(f"{path}: the stage parameters are not a mapping")
    try:
        corner = Corner.from_dict(parameters)
    except ModelError as error:
        raise SndrError(f"{path}: {error}") from None
    return str(data["corner"]), str(data["revision"]), corner


# Tones

def third_order(bins):
    # every product a + b + c and a + b - c that is not a tone cancelling itself
    bins = [int(value) for value in bins]
    products = set()
    for a in bins:
        for b in bins:
            for c in bins:
                products.add(a + b + c)
                if c != a and c != b:
                    products.add(abs(a + b - c))
    return products


def choose_tones(rng, count=TONES, lowest=LOWEST_HZ, highest=BAND_HZ, resolution=RESOLUTION_HZ):
    first = int(round(lowest / resolution))
    last = int(round(highest / resolution))
    if first < 1 or last - first + 1 < 2 * count:
        raise SndrError(f"{count} tones do not fit between bins {first} and {last}")

    # draw one bin in each equal segment until no product lands on a tone
    edges = np.linspace(first, last + 1, count + 1).astype(int)
    for _ in range(ATTEMPTS):
        bins = [int(rng.integers(low, high)) for low, high in zip(edges[:-1], edges[1:])]
        if len(set(bins)) == count and not third_order(bins) & set(bins):
            phases = rng.uniform(0, 2 * math.pi, count)
            return np.array(bins), phases
    raise SndrError(f"no set of {count} tones in {ATTEMPTS} draws keeps the third-order products off the tones")


def scale(amplifier, bins, phases, resolution=RESOLUTION_HZ, full_scale=FULL_SCALE):
    # Give every tone the same input amplitude, sized so that the linear model's output
    # peaks at full scale over one period of the record.
    frequency = np.asarray(bins, dtype=float) * resolution
    response = amplifier.closed_loop(frequency)
    times = np.linspace(0, 1 / resolution, 1 << 16, endpoint=False)
    output = np.cos(2 * math.pi * np.outer(times, frequency) + phases + np.angle(response)) @ np.abs(response)
    return np.full(len(frequency), full_scale / np.max(np.abs(output)))


# Input noise

def input_noise(noise, feedback, rng, step, length):
    # Colour a seeded white sequence with the model's input-referred density, one-sided, on
    # the record's own sample grid.
    white = rng.standard_normal(length)
    frequency = np.fft.rfftfreq(length, step)
    density = np.zeros_like(frequency)
    density[1:] = noise.input_nv(feedback, frequency[1:]) * 1e-9
    shaped = np.fft.rfft(white) * density * math.sqrt(0.5 / step)
    return np.fft.irfft(shaped, length)


# Transient record

def simulate(amplifier, tones, resolution=RESOLUTION_HZ, samples=SAMPLES, noise=None, start_up=START_UP):
    step = 1 / (resolution * samples)
    skip = int(math.ceil(start_up / step))
    t_eval = (skip + np.arange(samples)) * step
    omega = 2 * math.pi * resolution * np.asarray(tones.bins, dtype=float)
    phases = np.asarray(tones.phases, dtype=float)
    amplitudes = np.asarray(tones.amplitudes, dtype=float)
    if noise is not None and len(noise) < skip + samples + 1:
        raise SndrError(f"the noise sequence holds {len(noise)} points, the record needs {skip + samples + 1}")

    def source(t):
        value = float(amplitudes @ np.cos(omega * t + phases))
        if noise is None:
            return value
        index = min(int(t / step), len(noise) - 2)
        fraction = t / step - index
        return value + noise[index] + fraction * (noise[index + 1] - noise[index])

    t, v = amplifier.transient(source, t_eval[-1], t_eval)
    return t, np.asarray(v, dtype=float)


def analyse(values, tone_bins, band_bin):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 * band_bin + 2:
        raise SndrError(f"a record of {values.size} samples does not reach bin {band_bin}")
    if not np.all(np.isfinite(values)):
        raise SndrError("the record holds NaN or infinite values")

    # take the window-free spectrum as one-sided power per bin
    spectrum = np.fft.rfft(values) / values.size
    power = 2 * np.abs(spectrum) ** 2
    tone_bins = np.asarray(tone_bins, dtype=int)
    band = np.zeros(power.size, dtype=bool)
    band[1:band_bin + 1] = True
    tones = np.zeros(power.size, dtype=bool)
    tones[tone_bins] = True
    if np.any(tones & ~band):
        raise SndrError("a tone lies outside the band")

    # sum the tones against the rest of the band
    signal = power[tones].sum()
    rest = band & ~tones
    error = power[rest].sum()
    if signal == 0:
        raise SndrError("no tone power in the record")
    sndr = 10 * math.log10(signal / error) if error > 0 else math.inf
    spur_bin = int(np.flatnonzero(rest)[np.argmax(power[rest])])
    mean_tone = signal / tone_bins.size
    spur_dbc = 10 * math.log10(power[spur_bin] / mean_tone) if power[spur_bin] > 0 else -math.inf
    return Analysis(sndr, spur_bin, spur_dbc, np.sqrt(2 * power[tone_bins]), power)


# One corner

def measure(corner, seed, resolution=RESOLUTION_HZ, samples=SAMPLES, count=TONES, noise=True, log=print):
    rng = np.random.default_rng(seed)
    amplifier = corner.amplifier

    # pick and scale the tones
    bins, phases = choose_tones(rng, count, resolution=resolution)
    amplitudes = scale(amplifier, bins, phases, resolution)
    tones = Tones(bins, phases, amplitudes)
    log(f"sndr: {count} tones from {bins[0] * resolution / 1e6:g} to {bins[-1] * resolution / 1e6:g} MHz, "
        f"{amplitudes[0] * 1e3:.2f} mV each at the source")

    # draw the noise
    step = 1 / (resolution * samples)
    sequence = None
    if noise:
        length = int(math.ceil(START_UP / step)) + samples + 2
        sequence = input_noise(corner.noise, amplifier.feedback, rng, step, length)
        log(f"sndr: input noise {np.std(sequence) * 1e6:.1f} uV rms over {0.5 / step / 1e6:.0f} MHz")

    # integrate and analyse
    log(f"sndr: integrating {START_UP * 1e6:g} us of start-up and {1e6 / resolution:g} us of record")
    start = time.process_time()
    _, values = simulate(amplifier, tones, resolution, samples, sequence)
    log(f"sndr: integrated in {time.process_time() - start:.1f} s of CPU")
    analysis = analyse(values, bins, int(round(BAND_HZ / resolution)))
    return tones, analysis, values


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--", "hatba"], capture_output=True, text=True,
                                 check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SndrError(f"the revision is unknown, git rev-parse failed: {error}") from None
    text = head.stdout.strip()
    return f"{text} with local changes in hatba/" if changes.stdout.strip() else text


# Record and picture

def write_record(path, command, corner_name, parameters_revision, code_revision, seed, resolution, samples,
                 tones, analysis, quiet=None, transistors=None):
    origin = ("Every figure comes from the behavioural model, not from a transistor-level run."
              if transistors is None else
              "Every figure comes from the behavioural model but those of the extracted whole IP in the last "
              "section, which come from a transistor-level run.")
    products = third_order(tones.bins)
    spur_kind = "a third-order product" if analysis.spur_bin in products else "not a third-order product"
    rows = "\n".join(
        f"| {bin_ * resolution / 1e6:.1f} | {bin_} | {math.degrees(phase):.1f} | {amplitude * 1e3:.2f} |"
        for bin_, phase, amplitude in zip(tones.bins, tones.phases, analysis.tone_amplitudes))
    text = f"""# Multitone SNDR of the model at {corner_name}

This record is generated by hatba/sndr.py on revision {code_revision}. {origin} The command was:

```
{command}
```

The model's parameters are those of corner {corner_name} from revision {parameters_revision}. The tones have the same amplitude at the source and are scaled so that the linear model's differential output peaks at {FULL_SCALE * 2:g} Vppd. The model's input-referred noise is added at the source as a seeded sequence. The first {START_UP * 1e6:g} us are dropped, and the spectrum is taken without a window over exactly one period of the record.

| Setting | Value |
|---|---|
| Corner | {corner_name} |
| Seed | {seed} |
| Record | {1e6 / resolution:g} us in {samples} samples, {resolution / 1e3:g} kHz bins |
| Band | {resolution / 1e3:g} kHz to {BAND_HZ / 1e6:g} MHz |

| Tone (MHz) | Bin | Phase (deg) | Output amplitude (mV) |
|---|---|---|---|
{rows}

| Result (model) | Value |
|---|---|
| SNDR | {analysis.sndr_db:.1f} dB |
| Largest spur | {analysis.spur_dbc:.1f} dB against one tone, at {analysis.spur_bin * resolution / 1e6:.1f} MHz, {spur_kind} |
"""
    if quiet is not None and transistors is not None:
        text += transistor_section(corner_name, resolution, quiet, transistors)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def transistor_section(corner_name, resolution, quiet, transistors):
    # the same tones through the model without its noise and through the extracted whole IP
    sndr_db, spur_dbc, spur_mhz, command = transistors
    return f"""
## The same tones on the transistors

The same tones, with the same amplitudes and phases at the mixer, were run through the extracted whole IP at
{corner_name} by the multitone bench (hatba/multitone.py), which has no noise source, and through the model with
its noise left out, so that both figures are distortion alone. The command was:

```
{command}
```

| Result, no noise | SNDR (dB) | Largest spur (dB against one tone) | at (MHz) |
|---|---|---|---|
| model | {quiet.sndr_db:.1f} | {quiet.spur_dbc:.1f} | {quiet.spur_bin * resolution / 1e6:.1f} |
| extracted whole IP | {sndr_db:.1f} | {spur_dbc:.1f} | {spur_mhz:.1f} |
| model less extracted | {quiet.sndr_db - sndr_db:+.1f} | {quiet.spur_dbc - spur_dbc:+.1f} | |
"""


def transistor_run(corner_name, tones, resolution, samples, folder, log=print):
    # the multitone bench on the extracted whole IP, through signoff, with the tones in a file
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tones_path = folder / "tones.json"
    tones_path.write_text(json.dumps({
        "note": "written by hatba/sndr.py for the multitone bench",
        "bins": [int(value) for value in tones.bins], "phases": [float(value) for value in tones.phases],
        "amplitudes": [float(value) for value in tones.amplitudes], "resolution_hz": resolution,
        "samples": samples}, indent=1) + "\n")
    out = folder / "signoff"
    arguments = ["signoff", "sim", "signoff/hatba.toml", "multitone", "--corner", corner_name, "-j", "1",
                 "--out", str(out)]
    log(f"sndr: running the tones on the extracted whole IP at {corner_name}, which takes a few minutes")
    finished = subprocess.run(arguments, cwd=ROOT, env=dict(os.environ, HATBA_TONES=str(tones_path.resolve())),
                              capture_output=True, text=True)
    (folder / "signoff.log").write_text(finished.stdout + finished.stderr)
    path = out / "spec" / "multitone" / corner_name / "command.log"
    if finished.returncode != 0 or not path.is_file():
        raise SndrError(f"the multitone bench failed, see {folder / 'signoff.log'}")
    printed = log_figures(path)
    try:
        figures = [values(printed, key)[-1] for key in ("sndr_db", "spur_dbc", "spur_mhz")]
    except CrossingError as error:
        raise SndrError(f"{path}: {error}") from None
    command = f"HATBA_TONES={tones_path.relative_to(ROOT) if tones_path.is_relative_to(ROOT) else tones_path} " \
              + shlex.join(arguments[:-2])
    return (*figures, command)


def plot(path, corner_name, seed, resolution, analysis):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # show the spectrum against one tone, out to the third-order products
    power = analysis.spectrum
    reference = np.mean(analysis.tone_amplitudes ** 2 / 2)
    last = min(power.size - 1, int(round(3 * BAND_HZ / resolution)))
    frequency = np.arange(1, last + 1) * resolution / 1e6
    level = 10 * np.log10(np.maximum(power[1:last + 1], 1e-30) / reference)
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    axes.plot(frequency, level, linewidth=0.6, color="#1f4e8c")
    axes.axvline(BAND_HZ / 1e6, color="#b03030", linewidth=0.8, linestyle="--")
    axes.set_ylim(max(-160.0, min(level.min(), -100.0)), 10)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power against one tone (dB)")
    axes.set_title(f"Model, {corner_name}, seed {seed}: SNDR {analysis.sndr_db:.1f} dB over {BAND_HZ / 1e6:g} MHz",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def run(parameters, seed, out, png, resolution=RESOLUTION_HZ, samples=SAMPLES, count=TONES, command=None,
        log=print, transistors=None):
    corner_name, parameters_revision, corner = load(parameters)
    code_revision = revision()
    log(f"sndr: corner {corner_name}, parameters of revision {parameters_revision}, seed {seed}")
    tones, analysis, _ = measure(corner, seed, resolution, samples, count, log=log)
    log(f"sndr: SNDR {analysis.sndr_db:.1f} dB, largest spur {analysis.spur_dbc:.1f} dB against one tone "
        f"at {analysis.spur_bin * resolution / 1e6:.1f} MHz")
    if not math.isfinite(analysis.sndr_db):
        raise SndrError("the record holds no noise and no distortion, so its SNDR is not a figure")

    # run the same tones through the model without noise and through the transistors
    quiet = transistor_figures = None
    if transistors is not None:
        _, quiet_values = simulate(corner.amplifier, tones, resolution, samples)
        quiet = analyse(quiet_values, tones.bins, int(round(BAND_HZ / resolution)))
        log(f"sndr: without noise the model gives {quiet.sndr_db:.1f} dB")
        transistor_figures = transistor_run(corner_name, tones, resolution, samples, transistors, log)
        log(f"sndr: the extracted whole IP gives {transistor_figures[0]:.1f} dB")

    # write the record and the picture
    write_record(Path(out), command or "python3 -m hatba.sndr", corner_name, parameters_revision, code_revision,
                 seed, resolution, samples, tones, analysis, quiet, transistor_figures)
    log(f"sndr: wrote {out}")
    if png is not None:
        plot(Path(png), corner_name, seed, resolution, analysis)
        log(f"sndr: wrote {png}")
    return analysis


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m hatba.sndr",
                                     description="Multitone SNDR of one corner's behavioural model")
    parser.add_argument("parameters", help="runs/model/CORNER.json from the model bench")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True, help="the record, for example runs/sndr.md")
    parser.add_argument("--png", help="the spectrum, for example doc/img/sndr.png")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_HZ, help="bin width in Hz")
    parser.add_argument("--transistors", help="a folder for the same tones on the extracted whole IP, "
                        "run through signoff; left out, only the model runs")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "hatba.sndr", *argv])
    try:
        run(args.parameters, args.seed, args.out, args.png, args.resolution, command=command,
            transistors=args.transistors)
    except (SndrError, ModelError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
