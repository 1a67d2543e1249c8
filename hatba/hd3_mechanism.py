# HATBA HD3 mechanism bench

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from hatba import measure, resonance
from hatba.oppoint import KIT_FET

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 5e6
PERIODS = 10
TONES = (18.6e6, 19.8e6)
STEP_TIMES = (20e-9, 220e-9)

# the parts that are made ideal one at a time, each with the devices that it picks and the edit
# that it makes to each, both defined below
PARTS = (
    ("switch", "the drivers' supply switch as a linear resistor at its operating point",
     ("named", [("xgain", "xhead")], "linear")),
    ("switch_short", "the drivers' supply switch shorted, which also removes its drop",
     ("named", [("xgain", "xhead")], "short")),
    ("drivers", "the stage-2 drivers", ("named", [("xgain", "xm2p"), ("xgain", "xm2n")], "linear")),
    ("driver_outputs", "the drivers' drain side: each drain held at its operating point, the current copied to o2 "
     "with a linear output conductance", ("named", [("xgain", "xm2p"), ("xgain", "xm2n")], "held_drain")),
    ("driver_inputs", "the drivers' gate side: each vsg held at its operating point, a linear transconductance "
     "from o1 in its place", ("named", [("xgain", "xm2p"), ("xgain", "xm2n")], "held_gate")),
    ("followers", "the output followers", ("named", [("xfol", "xm4p"), ("xfol", "xm4n")], "linear")),
    ("driver_sinks", "the stage-2 sinks", ("named", [("xgain", "xm3p"), ("xgain", "xm3n")], "linear")),
    ("follower_sinks", "the followers' sinks", ("named", [("xfol", "xm5p"), ("xfol", "xm5n")], "linear")),
    ("junctions", "the junction capacitance on o1 and o2, linear at the operating point",
     ("on_o1_o2", None, "junction")),
    ("cmfb", "every transistor of the CMFB amplifier", ("block", "xcmfb", "linear")),
    ("pair", "every transistor of the input-pair block (pair, tail and loads)", ("block", "xin", "linear")),
    ("all", "every transistor of the core", ("every", None, "linear")),
)

# drains on o1 and o2, whose junctions the junctions part makes linear
O1_O2 = ("o1p", "o1n", "o2p", "o2n")


class MechanismError(RuntimeError):
    pass


def log(message):
    print(f"hd3_mechanism: {message}", file=sys.stderr, flush=True)


# netlist reading

def logical(text):
    # join continuation lines, as the resonance bench does
    return resonance._logical(text.splitlines())


def subcircuits(lines):
    # each subcircuit's name, ports and the index span of its body
    found = {}
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "start": index}
        elif keyword == ".ends" and current is not None:
            found[current]["end"] = index
            current = None
    return found


def block_cells(core_text):
    # block instance to subcircuit, from the schematic core
    cells = {}
    for line in logical(core_text):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cells[words[0].lower()] = words[-1]
    if not cells:
        raise MechanismError("the core has no block instances")
    return cells


def devices(lines, span):
    # every kit transistor in a subcircuit body: name, nodes d g s b, kind and the line index
    found = []
    for index in range(span["start"] + 1, span["end"]):
        words = lines[index].split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        kit = KIT_FET.match(words[5])
        if kit:
            found.append((words[0].lower(), words[1:5], kit.group(1), index))
    return found


# operating point

OP_PARAMETERS = ("id", "vgs", "vds", "vbs", "gm", "gds", "gmbs", "cgs", "cgd", "cgb",
                 "cgso", "cgdo", "cgbo", "capbd", "capbs")


def bench_text(bench, header, netlist, lp):
    # the hd3, im3 or settle bench with the kit, the edited leaves and absolute paths
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = text.replace(".include cells/hatba.spice",
                        f".include {header}\n.include {netlist}\n.include {ROOT}/cells/hatba.spice")
    text = text.replace(".include cells/", f".include {ROOT}/cells/")
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    replaced = text.replace(".param lp=0", f".param lp={lp}")
    if replaced == text and lp != "0":
        raise MechanismError(f"the {bench} bench has no lp parameter")
    return replaced


def op_deck(text, paths):
    # the bench's circuit at its operating point, with each device's parameters echoed
    body = text.split(".control")[0]
    lines = [body, ".control", "op", "print all"]
    for path, kind in paths:
        probe = f"@m.xdut.xcore.{path}.msky130_fd_pr__{kind}"
        values = " ".join(f"$&{probe}[{name}]" for name in OP_PARAMETERS)
        lines.append(f'echo "device {path} {values}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_op(output, count):
    found = {}
    for line in output.splitlines():
        if not line.startswith("device "):
            continue
        words = line.split()
        if len(words) != 2 + len(OP_PARAMETERS):
            raise MechanismError(f"unparsed line: {line}")
        try:
            found[words[1]] = dict(zip(OP_PARAMETERS, (float(word) for word in words[2:])))
        except ValueError:
            raise MechanismError(f"unparsed line: {line}") from None
    if len(found) != count:
        raise MechanismError(f"{len(found)} of {count} devices reported at the operating point")
    return found


def parse_nodes(output):
    # every node voltage that print all gave
    nodes = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(?:v\()?([\w.#]+)\)?\s*=\s*(\S+)\s*$", line)
        if match and not match.group(1).endswith("#branch"):
            try:
                nodes[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if not nodes:
        raise MechanismError("the operating point printed no node voltages")
    return nodes


def nodesets(nodes):
    # Start each edited circuit at the leaves' own operating point. Linear devices never cut off,
    # so the edited circuit also has a state with both outputs below vss, where the solver can land.
    return [f".nodeset v({name})={value:.6e}" for name, value in sorted(nodes.items())]


# ideal parts

def linear_device(name, nodes, kind, line, op):
    # A linear transconductance, output and body conductance about the operating point, with the
    # gate and junction capacitances there. ngspice reports a PMOS's voltages and current with the
    # signs turned, so one form serves both, written from source to drain for a PMOS.
    drain, gate, source, body = nodes
    sign = 1 if kind.startswith("n") else -1
    high, low = (drain, source) if sign == 1 else (source, drain)
    current = (f"{op['id']:.6e} + {op['gm']:.6e}*({sign}*v({gate},{source})-({op['vgs']:.6e}))"
               f" + {op['gds']:.6e}*({sign}*v({drain},{source})-({op['vds']:.6e}))"
               f" + {op['gmbs']:.6e}*({sign}*v({body},{source})-({op['vbs']:.6e}))")
    lines = [f"b{name}_linear {high} {low} i = {current}"]
    capacitors = (("gs", gate, source, -op["cgs"] + op["cgso"]), ("gd", gate, drain, -op["cgd"] + op["cgdo"]),
                  ("gb", gate, body, -op["cgb"] + op["cgbo"]), ("db", drain, body, op["capbd"]),
                  ("sb", source, body, op["capbs"]))
    for tag, first, second, value in capacitors:
        if value > 0 and first != second:
            lines.append(f"c{name}_{tag} {first} {second} {value:.6e}")
    return lines


def linear_junction(name, nodes, kind, line, op):
    # zero the drain's junction and put its capacitance at the operating point in its place
    drain, _, _, body = nodes
    edited = re.sub(r"\b(ad|pd)=\S+", r"\1=0", line)
    if edited == line:
        raise MechanismError(f"{name} has no drain area or perimeter to zero")
    return [edited, f"c{name}_junction {drain} {body} {op['capbd']:.6e}"]


def held_drain(name, nodes, kind, line, op):
    # the device with its vds held at the operating point, its current copied into the drain, and
    # a linear output conductance and the drain-side capacitances in place of its own
    drain, gate, source, body = nodes
    sign = 1 if kind.startswith("n") else -1
    words = line.split()
    words[1] = f"{name}_held"
    hold = f"{op['vds']:.6e}"
    return [" ".join(words),
            f"v{name}_sense {name}_held {name}_hold 0",
            f"b{name}_hold {name}_hold 0 v = v({source}) + {sign}*{hold}",
            f"f{name}_copy 0 {drain} v{name}_sense 1",
            f"b{name}_output {drain} {source} i = {sign}*{op['gds']:.6e}*({sign}*v({drain},{source})-({hold}))",
            f"c{name}_gd {gate} {drain} {-op['cgd'] + op['cgdo']:.6e}",
            f"c{name}_db {drain} {body} {op['capbd']:.6e}"]


def held_gate(name, nodes, kind, line, op):
    # the device with its vgs held at the operating point and a linear transconductance from its
    # gate, with the gate capacitances in place of its own
    drain, gate, source, body = nodes
    sign = 1 if kind.startswith("n") else -1
    words = line.split()
    words[2] = f"{name}_gate"
    held = f"{op['vgs']:.6e}"
    return [" ".join(words),
            f"b{name}_gate {name}_gate 0 v = v({source}) + {sign}*{held}",
            f"b{name}_input {drain} {source} i = {sign}*{op['gm']:.6e}*({sign}*v({gate},{source})-({held}))",
            f"c{name}_gs {gate} {source} {-op['cgs'] + op['cgso']:.6e}",
            f"c{name}_gd {gate} {drain} {-op['cgd'] + op['cgdo']:.6e}",
            f"c{name}_gb {gate} {body} {-op['cgb'] + op['cgbo']:.6e}"]


def shorted(name, nodes, kind, line, op):
    # a 0 V source from the device's drain to its source, for the supply switch
    drain, _, source, _ = nodes
    return [f"v{name.removeprefix('x')}_short {source} {drain} 0"]


EDITS = {"linear": linear_device, "junction": linear_junction, "held_drain": held_drain, "held_gate": held_gate,
         "short": shorted}


def chosen(part, every):
    # the devices that a part picks from every core transistor, each found as
    # (block, device name, nodes, kind, line index)
    how, which, _ = part
    if how == "every":
        return every
    if how == "on_o1_o2":
        return [found for found in every if found[2][0] in O1_O2]
    if how == "block":
        return [found for found in every if found[0] == which]
    wanted = set(which)
    picked = [found for found in every if (found[0], found[1]) in wanted]
    if len(picked) != len(wanted):
        raise MechanismError(f"{len(picked)} of the devices {sorted(wanted)} found")
    return picked


def transistors(lines, cells, spans):
    # every kit transistor of the core's blocks
    every = []
    for block, cell in cells.items():
        if cell in spans:
            every += [(block,) + found for found in devices(lines, spans[cell])]
    return every


def edited_netlist(lines, cells, spans, part, op):
    lines = list(lines)
    picked = chosen(part, transistors(lines, cells, spans))
    if not picked:
        raise MechanismError(f"no device chosen for {part}")
    edit = EDITS[part[2]]
    for block, name, nodes, kind, index in picked:
        lines[index] = "\n".join(edit(name, nodes, kind, lines[index], op[f"{block}.{name}"]))
    return lines


# runs

def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    log(f"running {name}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise MechanismError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return output


def third_harmonic(path):
    # the output's third harmonic against its fundamental, as a complex ratio with the phase of
    # the fundamental's third power taken out, so that the parts' shares can be added
    data = measure.read_wrdata(path)
    time = data["time"].real
    out = (data["v(outp)"] - data["v(outn)"]).real
    grid, values, periods, _ = measure._uniform_periods(time, out, FREQUENCY, PERIODS, None)
    spectrum = np.fft.rfft(values) / values.size
    first, third = spectrum[periods], spectrum[3 * periods]
    if first == 0 or third == 0:
        raise MechanismError(f"{path.name}: no fundamental or no third harmonic")
    return complex(third / first * cmath.exp(-2j * cmath.phase(first))), float(2 * abs(first))


def third_order_product(path):
    # The worse third-order product of the two tones against the smaller tone, each product
    # turned by the phase that the cube gives it (2 p1 - p2 or 2 p2 - p1), as complex ratios.
    data = measure.read_wrdata(path)
    time = data["time"].real
    out = (data["v(outp)"] - data["v(outn)"]).real
    base = math.gcd(*(round(tone) for tone in TONES))
    _, values, _, _ = measure._uniform_periods(time, out, base, 1, None)
    spectrum = np.fft.rfft(values) / values.size
    low, high = TONES
    first, second, lower, upper = (spectrum[round(frequency / base)]
                                   for frequency in (low, high, 2 * low - high, 2 * high - low))
    if first == 0 or second == 0:
        raise MechanismError(f"{path.name}: no signal at one of the tones")
    smaller = min(abs(first), abs(second))
    lower = lower / smaller * cmath.exp(-1j * (2 * cmath.phase(first) - cmath.phase(second)))
    upper = upper / smaller * cmath.exp(-1j * (2 * cmath.phase(second) - cmath.phase(first)))
    return (lower, upper), float(2 * smaller)


def step_figures(path):
    # the settle bench's worst 0.1% settling and the rising step's overshoot against its height
    data = measure.read_wrdata(path)
    time = data["time"].real
    out = (data["v(outp)"] - data["v(outn)"]).real
    _, duration = measure.worst_settling(time, out, STEP_TIMES)
    before = out[time < STEP_TIMES[0]][-1]
    final = out[(time > STEP_TIMES[1] - 10e-9) & (time < STEP_TIMES[1])].mean()
    rising = (time > STEP_TIMES[0]) & (time < STEP_TIMES[1])
    overshoot = 100 * (out[rising].max() - final) / (final - before)
    return duration * 1e9, float(overshoot)


def dbc(value):
    return 20 * math.log10(abs(value))


def run(folder, header, netlist_text, lp, bench):
    lines = logical(netlist_text)
    spans = subcircuits(lines)
    cells = block_cells((ROOT / "cells" / "hatba_core.spice").read_text())
    for block in ("xgain", "xfol", "xin", "xcmfb"):
        if cells.get(block) not in spans:
            raise MechanismError(f"the netlist has no subcircuit for {block}")

    # read every core transistor's operating point on the unedited leaves
    (folder / "leaves.spice").write_text("\n".join(lines) + "\n")
    base = bench_text(bench, header, "leaves.spice", lp)
    every = transistors(lines, cells, spans)
    paths = [(f"{block}.{name}", kind) for block, name, _, kind, _ in every]
    output = simulate(folder, "op", op_deck(base, paths))
    op = parse_op(output, len(paths))
    start = "\n".join(nodesets(parse_nodes(output)))

    # run the bench on the leaves as drawn, then with each part made ideal
    read = {"hd3": third_harmonic, "im3": third_order_product, "settle": step_figures}[bench]
    results = {}
    simulate(folder, "base", base.replace(f"wrdata {bench}.dat", "wrdata base.dat"))
    results["base"] = read(folder / "base.dat")
    for name, _, part in PARTS:
        # Every file takes a prefix, because the kit's corner files include all.spice by a
        # relative path that ngspice resolves in the run folder first.
        run_name = f"ideal_{name}"
        netlist = f"{run_name}.spice"
        (folder / netlist).write_text("\n".join(edited_netlist(lines, cells, spans, part, op)) + "\n")
        deck = bench_text(bench, header, netlist, lp).replace(f"wrdata {bench}.dat", f"wrdata {run_name}.dat")
        deck = deck.replace("\n.control", f"\n{start}\n.control", 1)
        simulate(folder, run_name, deck)
        results[name] = read(folder / f"{run_name}.dat")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.hd3_mechanism")
    parser.add_argument("--bench", choices=("hd3", "im3", "settle"), default="hd3")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError as error:
        print(f"hd3_mechanism: error: {error.args[0]} is not set; run through signoff sim", file=sys.stderr)
        return 1
    lp = os.environ.get("SIGNOFF_LP", "0")
    try:
        results = run(folder, header, netlist_text, lp, args.bench)
    except (MechanismError, measure.MeasureError, OSError, ValueError) as error:
        print(f"hd3_mechanism: error: {error}", file=sys.stderr)
        return 1

    # print each case's step, or what making each part ideal took away from the distortion
    figure = args.bench
    if figure == "settle":
        for name in ["base"] + [part for part, _, _ in PARTS]:
            duration, overshoot = results[name]
            print(f"{name}_settle_ns = {duration:.6g}")
            print(f"{name}_overshoot_pct = {overshoot:.6g}")
        return 0
    base, base_level = results["base"]
    if figure == "im3":
        # follow the product that is worse as drawn
        worse = 0 if abs(base[0]) >= abs(base[1]) else 1
        results = {name: (value[worse], level) for name, (value, level) in results.items()}
        base = base[worse]
    print(f"base_{figure}_dbc = {dbc(base):.6g}")
    print(f"base_level_v = {base_level:.6g}")
    for name, _, _ in PARTS:
        value, level = results[name]
        print(f"{name}_{figure}_dbc = {dbc(value):.6g}")
        print(f"{name}_level_v = {level:.6g}")
        if abs(base - value) > 0:
            print(f"{name}_share_dbc = {dbc(base - value):.6g}")
            print(f"{name}_share_phase_deg = {math.degrees(cmath.phase(base - value)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
