# HATBA operating-point margins

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["cells/hatba_core.spice", "cells/hatba.spice", "benches/surroundings.spice"]
BENCH = "benches/oppoint.sp"
# devices below this current are switches and logic, whose vdsat means nothing
SWITCH_CURRENT = 1e-6
# supply switches carry bias current in triode by design; their drop is listed, not their vdsat
SUPPLY_SWITCHES = ("xgain.xhead",)
KIT_FET = re.compile(r"sky130_fd_pr__([np]fet_\w+)$")


class OppointError(RuntimeError):
    pass


def _logical_lines(text):
    # join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    # map each subcircuit to its X instances as (name, cell)
    cells = {}
    current = None
    for text in texts:
        for line in _logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                cell = next(word for word in reversed(words) if "=" not in word)
                cells[current].append((keyword, cell.lower()))
    return cells


def top_instances(text):
    # take X instances outside any subcircuit and before the control block
    instances = []
    depth = 0
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            break
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            cell = next(word for word in reversed(words) if "=" not in word)
            instances.append((keyword, cell.lower()))
    return instances


def transistors(cells, instances, prefix=""):
    # walk down to the kit transistors, giving each one's ngspice path and type
    found = []
    for name, cell in instances:
        path = f"{prefix}.{name}" if prefix else name
        kit = KIT_FET.match(cell)
        if kit:
            found.append((path, kit.group(1)))
        elif cell in cells:
            found.extend(transistors(cells, cells[cell], path))
        elif not cell.startswith("sky130_fd_pr__"):
            raise OppointError(f"{path}: subcircuit {cell} is not defined")
    return found


def write_deck(header, netlist, devices, body, path):
    lines = ["* HATBA operating-point margins, written by hatba.oppoint",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += body
    lines += [".control", "op"]
    for device, kind in devices:
        probe = f"@m.{device}.msky130_fd_pr__{kind}"
        lines.append(f'echo "device {device} {kind} $&{probe}[id] $&{probe}[vds] $&{probe}[vdsat]"')
    lines += [".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def bench_body(text):
    # keep the circuit lines of the bench, without its includes and control block
    body = []
    for line in text.splitlines()[1:]:
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            break
        if stripped.startswith(".include") or stripped.startswith(".lib"):
            continue
        body.append(line)
    return body


def parse(log):
    rows = []
    for line in log.splitlines():
        if not line.startswith("device "):
            continue
        words = line.split()
        if len(words) != 6:
            raise OppointError(f"unparsed line: {line}")
        try:
            current, vds, vdsat = (float(word) for word in words[3:])
        except ValueError:
            raise OppointError(f"unparsed line: {line}") from None
        rows.append((words[1], words[2], abs(current), vds, vdsat))
    return rows


def split(rows):
    # devices judged by their margin, supply switches by their drop, and switches and logic
    supply = [row for row in rows if row[0].endswith(SUPPLY_SWITCHES)]
    rest = [row for row in rows if row not in supply]
    switches = [row for row in rest if row[2] < SWITCH_CURRENT]
    judged = [row for row in rest if row[2] >= SWITCH_CURRENT]
    return judged, supply, switches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.oppoint")
    parser.add_argument("--bench", default=str(ROOT / BENCH))
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"oppoint: {missing} is not set, run it as a signoff command bench", file=sys.stderr)
        return 1

    try:
        # find every transistor below the bench's instances
        bench = Path(args.bench).read_text()
        texts = [Path(netlist).read_text()] + [(ROOT / level).read_text() for level in LEVELS]
        devices = transistors(subcircuits(texts), top_instances(bench))
        if not devices:
            raise OppointError("no kit transistors found")
        print(f"oppoint: {len(devices)} transistors", file=sys.stderr)

        # simulate the operating point
        deck = folder / "oppoint_run.sp"
        write_deck(header, netlist, devices, bench_body(bench), deck)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True)
        (folder / "oppoint_run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "rror" in result.stdout + result.stderr:
            raise OppointError(f"ngspice failed, see {folder / 'oppoint_run.log'}")
        rows = parse(result.stdout)
        if len(rows) != len(devices):
            raise OppointError(f"{len(rows)} of {len(devices)} devices reported")
    except (OSError, OppointError) as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1

    # list the margins, tightest first, switches apart
    rows, supply, switches = split(rows)
    if not rows:
        print("oppoint: no device carries bias current", file=sys.stderr)
        return 1
    rows.sort(key=lambda row: row[3] - row[4])
    print(f"{'device':44s} {'type':16s} {'id uA':>9s} {'vds V':>7s} {'vdsat V':>8s} {'margin mV':>10s}",
          file=sys.stderr)
    for device, kind, current, vds, vdsat in rows:
        print(f"{device:44s} {kind:16s} {current * 1e6:9.2f} {vds:7.3f} {vdsat:8.3f} "
              f"{(vds - vdsat) * 1e3:10.0f}", file=sys.stderr)
    for device, kind, current, vds, vdsat in supply:
        print(f"{device:44s} {kind:16s} supply switch in triode, {current * 1e6:.2f} uA, "
              f"drop {abs(vds) * 1e3:.1f} mV, not judged", file=sys.stderr)
    for device, kind, current, vds, vdsat in switches:
        print(f"{device:44s} {kind:16s} switch or logic, {current * 1e6:.3f} uA, not judged",
              file=sys.stderr)
    device, kind, current, vds, vdsat = rows[0]
    print(f"min_margin_mv = {(vds - vdsat) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
