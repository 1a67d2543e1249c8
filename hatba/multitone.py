# HATBA multitone bench

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hatba import measure, sndr
from hatba.model_bench import common_lines

# the record's own sample step is cut this many times for the simulator's step
SUBSTEPS = 5


class MultitoneError(RuntimeError):
    pass


def log(message):
    print(f"multitone: {message}", file=sys.stderr, flush=True)


def read_tones(path):
    # the tones that make sndr drew: bins, phases and source amplitudes, with the record's grid
    path = Path(path)
    if not path.is_file():
        raise MultitoneError(f"{path}: no such tones file")
    try:
        data = json.loads(path.read_text())
        tones = sndr.Tones(np.array(data["bins"], dtype=int), np.array(data["phases"], dtype=float),
                           np.array(data["amplitudes"], dtype=float))
        resolution, samples = float(data["resolution_hz"]), int(data["samples"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise MultitoneError(f"{path}: not a tones file: {error}") from None
    if not (tones.bins.size == tones.phases.size == tones.amplitudes.size > 0):
        raise MultitoneError(f"{path}: bins, phases and amplitudes differ in length")
    if not (resolution > 0 and samples > 0 and np.all(np.isfinite(tones.amplitudes))):
        raise MultitoneError(f"{path}: the grid or an amplitude is not a positive number")
    return tones, resolution, samples


def deck(header, netlist, tones, resolution, samples, start_up=sndr.START_UP):
    # The mixer carries every tone as a cosine, half of its differential amplitude on each side,
    # from a chain of sine sources turned by 90 degrees; there is no noise.
    step = 1 / (resolution * samples)
    skip = int(math.ceil(start_up / step))
    end = (skip + samples) * step
    lines = common_lines(header, netlist, "HATBA multitone record of the whole IP")
    for side, sign, last in (("p", 1, "mixp"), ("n", -1, "mixn")):
        previous = "0"
        for index, (bin_, phase, amplitude) in enumerate(zip(tones.bins, tones.phases, tones.amplitudes)):
            node = last if index == len(tones.bins) - 1 else f"tone{side}{index}"
            offset = 0.9 if index == 0 else 0
            lines.append(f"vtone{side}{index} {node} {previous} sin({offset} {sign * amplitude / 2:.9e} "
                         f"{bin_ * resolution:.9e} 0 0 {math.degrees(phase) + 90:.9f})")
            previous = node
    lines += [
        "xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings",
        "xdut inp inn outp outn vocm ibias en lp vdd 0 hatba",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)",
        f"tran {step / SUBSTEPS:.9e} {end:.9e} 0 {step / SUBSTEPS:.9e}",
        "linearize v(outp) v(outn)",
        "wrdata multitone.dat v(outp) v(outn)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", skip


def record(path, resolution, samples, skip):
    # the output on the record's grid, from the simulator's finer fixed step
    data = measure.read_wrdata(path)
    time = data["time"].real
    out = (data["v(outp)"] - data["v(outn)"]).real
    step = 1 / (resolution * samples)
    grid = (skip + np.arange(samples)) * step
    if time[0] > grid[0] or time[-1] < grid[-1] * (1 - 1e-9):
        raise MultitoneError("the transient does not span the record")
    return np.interp(grid, time, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.multitone")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        tones_path = os.environ["HATBA_TONES"]
    except KeyError as error:
        print(f"multitone: error: {error.args[0]} is not set; make sndr runs this bench through signoff sim",
              file=sys.stderr)
        return 1
    try:
        tones, resolution, samples = read_tones(tones_path)
        text, skip = deck(header, netlist, tones, resolution, samples)
        (folder / "multitone.sp").write_text(text)
        log(f"running {len(tones.bins)} tones for {(skip + samples) / (resolution * samples) * 1e6:.2f} us")
        result = subprocess.run(["ngspice", "-b", "multitone.sp"], cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (folder / "multitone.log").write_text(output)
        if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
            raise MultitoneError(f"ngspice failed, see {folder / 'multitone.log'}")
        values = record(folder / "multitone.dat", resolution, samples, skip)
        analysis = sndr.analyse(values, tones.bins, int(round(sndr.BAND_HZ / resolution)))
    except (MultitoneError, sndr.SndrError, measure.MeasureError, OSError) as error:
        print(f"multitone: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {analysis.sndr_db:.6g}")
    print(f"spur_dbc = {analysis.spur_dbc:.6g}")
    print(f"spur_mhz = {analysis.spur_bin * resolution / 1e6:.6g}")
    for index, amplitude in enumerate(analysis.tone_amplitudes):
        print(f"tone{index}_v = {amplitude:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
