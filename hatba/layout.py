# HATBA core layout

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "hatba_core"
KIT = "sky130_fd_pr__"
GRID = 0.005

NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
LI = (67, 20)
M1 = (68, 20)
M2 = (69, 20)
M3 = (70, 20)
M4 = (71, 20)
M5 = (72, 20)
MCON = (67, 44)
VIA1 = (68, 44)
VIA2 = (69, 44)
VIA3 = (70, 44)
VIA4 = (71, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}

# Stubs are met3 on a fixed pitch; tracks are met4, one per net and row.
SLOT = 0.7
STUB = 0.4
TRACK = 0.4
TRACK_PITCH = 0.8
STRAP = 0.3
ROW_GAP = 1.5
CENTRE_GAP = 4.0
MIM_CENTRE_GAP = 7.0
MIM_MARGIN = 1.4
WELL_GAP = 3.0
WELL_MARGIN = 2.0
MOS_DUMMY_FINGERS = 2

# inner nets labelled, so that they keep their names in the extraction and under a fault
PROBED = ("vxp", "vxn", "o1p", "o1n", "o2p", "o2n", "xfb_fbp", "xfb_fbn")

# units per device, each drawn by the generator once and placed as often
UNITS = {
    "xin.xm1p": 4, "xin.xm1n": 4, "xin.xmt": 2, "xin.xmcp": 4, "xin.xmcn": 4,
    "xgain.xm2p": 6, "xgain.xm2n": 6, "xgain.xhead": 4, "xgain.xm3p": 2, "xgain.xm3n": 2,
    "xfol.xm4p": 2, "xfol.xm4n": 2, "xfol.xm5p": 5, "xfol.xm5n": 5,
    "xcmfb.xload": 2, "xcmfb.xrefload": 2,
}

# Rows from the bottom. A name takes the device's next unit, "~name" is a dummy
# of its kind on its body net, ("well", [...]) an isolated p-well group and
# "|" the centre line, which every row is placed about.
FLOORPLAN = (
    ("sinks_a", ["~xfol.xm5p", "xfol.xm5p", "xfol.xm5n", "xfol.xm5p", "xfol.xm5n", "xfol.xm5p", "~xfol.xm5p",
                 "xgain.xm3p", "xgain.xm3n",
                 "xcmfb.xtailsp", "xcmfb.xtailrp", "xcmfb.xtailsn", "xcmfb.xtailrn", "xbias.xleg", "xbias.xref",
                 "xbias.xhalf"]),
    ("sinks_b", ["~xfol.xm5n", "xfol.xm5n", "xfol.xm5p", "xfol.xm5n", "xfol.xm5p", "xfol.xm5n", "~xfol.xm5n",
                 "xgain.xm3n", "xgain.xm3p",
                 "xgain.xclampp", "xgain.xclampn", "xbias.xclampn", "xbias.xinvn", "xbias.xpassn",
                 "xbias.xlpon", "xbias.xlpen"]),
    ("followers", [("well", ["xfol.xm4p", "xfol.xm4p"]), "xgain.xrdp", "xgain.xcdp", "|",
                   "xgain.xcdn", "xgain.xrdn", ("well", ["xfol.xm4n", "xfol.xm4n"])]),
    ("miller", ["xgain.xrzp", "xgain.xccp1", "xgain.xccp2", "|", "xgain.xccn1", "xgain.xccn2", "xgain.xrzn"]),
    ("drivers", ["~xin.xmcp", "xin.xmcp", "xin.xmcn", "xin.xmfp", "xin.xmcn", "xin.xmcp",
                 "xgain.xm2p", "xgain.xm2p", "xgain.xm2p", "xgain.xm2p", "xgain.xm2p", "xgain.xm2p", "|",
                 "xgain.xm2n", "xgain.xm2n", "xgain.xm2n", "xgain.xm2n", "xgain.xm2n", "xgain.xm2n",
                 "xin.xmcn", "xin.xmcp", "xin.xmfn", "xin.xmcp", "xin.xmcn", "~xin.xmcn"]),
    ("pair_a", ["~xin.xm1p", "xin.xm1p", "xin.xm1n", "xin.xm1n", "xin.xm1p", "~xin.xm1p", "xin.xmt",
                "xcmfb.xsensep", "xcmfb.xrefp", "xcmfb.xrefn", "xcmfb.xsensen",
                "~xcmfb.xload", "xcmfb.xload", "xcmfb.xrefload", "xcmfb.xrefload", "xcmfb.xload",
                "~xcmfb.xload", "xbias.xvbp"]),
    ("pair_b", ["~xin.xm1n", "xin.xm1n", "xin.xm1p", "xin.xm1p", "xin.xm1n", "~xin.xm1n", "xin.xmt",
                "xgain.xoffp", "xgain.xoffn", "xgain.xhead", "xgain.xhead", "xgain.xhead", "xgain.xhead",
                "xcmfb.xoff", "xbias.xclampp", "xbias.xinvp", "xbias.xpassp"]),
    ("feedback", ["xfb.xcfp", "~xfb.xrip", "xfb.xrip", "xfb.xrfn2", "xfb.xrfp1", "xfb.xrfn1", "xfb.xrfp2", "xfb.xrin",
                  "~xfb.xrin", "xfb.xcfn"]),
    ("degeneration", ["xcmfb.xdegp", "xin.xrsp1", "xin.xrsp2", "|", "xin.xrsn1", "xin.xrsn2", "xcmfb.xdegn"]),
)

# drawn lying down, so that a long resistor fits a short row
ROTATED = ("xcmfb.xdegp", "xcmfb.xdegn")

PORT_SIDES = {"inp": "left", "inn": "left", "vocm": "left", "ibias": "left", "en": "left", "lp": "left",
              "outp": "right", "outn": "right", "drvp": "right", "drvn": "right",
              "vdd": "left", "vss": "left"}

# Whole IP: the core, its follower straps and edge pins
WHOLE = "hatba"
LEFT_PINS = ("inp", "inn", "vocm", "ibias", "en", "lp")
RIGHT_PINS = ("outp", "outn")
STRAPS = (("drvp", "outp"), ("drvn", "outn"))
EDGE_STRAP = 4.0
PIN_STEP = 1.2


class LayoutError(RuntimeError):
    pass


def say(text):
    print(f"layout: {text}", flush=True)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# Netlists

@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict


def read_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(folder):
    subckts = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in read_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": words[2:], "lines": []}
                subckts[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subckts


def flatten(subckts, name=TOP, prefix="", mapping=None):
    if name not in subckts:
        raise LayoutError(f"no subcircuit {name} in the netlists")
    body = subckts[name]
    mapping = mapping or {port: port for port in body["ports"]}
    devices = []
    for words in body["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        params = {}
        nodes = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = float(value)
            else:
                nodes.append(word)
        model = nodes.pop()
        nets = [mapping.get(node, f"{prefix}{node}") for node in nodes]
        path = f"{prefix}{words[0]}"
        if model.startswith(KIT):
            devices.append(Device(path, model[len(KIT):], nets, params))
        else:
            ports = subckts[model]["ports"]
            if len(ports) != len(nets):
                raise LayoutError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
            devices += flatten(subckts, model, f"{path}.", dict(zip(ports, nets)))
    return devices


def local_nets(devices):
    # a block's inner net is named as the extraction names it, xfb.fbp as xfb_fbp
    names = {}
    for device in devices:
        for net in device.nets:
            names[net] = net.replace(".", "_")
    return names


# Generator cells

@dataclass
class Unit:
    device: str
    kind: str
    generator: str
    params: dict
    nets: dict
    rotate: bool = False

    @property
    def cell(self):
        text = "_".join(f"{key}{value:g}" for key, value in self.params.items())
        return re.sub(r"[^A-Za-z0-9_]", "p", f"{self.generator}_{text}")


def kind_of(model):
    if "fet" in model:
        return "pmos" if model.startswith("pfet") else "nmos"
    if model.startswith("res_high_po"):
        return "res"
    if model.startswith("cap_mim"):
        return "mim"
    raise LayoutError(f"no generator is used here for {model}")


def units_of(device, dummy=False):
    kind = kind_of(device.model)
    params = device.params
    if kind in ("nmos", "pmos"):
        fingers = int(round(params.get("nf", 1)))
        count = 1 if dummy else UNITS.get(device.name, 1)
        if fingers % count:
            raise LayoutError(f"{device.name}: nf={fingers} does not split into {count} units")
        drain, gate, source, body = device.nets
        if dummy:
            drain = gate = source = body
        generator = device.model
        size = {"w": snap(params["w"] / fingers), "l": params["l"],
                "nf": MOS_DUMMY_FINGERS if dummy else fingers // count}
        nets = {"d": drain, "g": gate, "s": source, "b": body}
        return [Unit(device.name, kind, generator, size, nets) for _ in range(count)]
    if kind == "res":
        first, second, body = device.nets
        if dummy:
            first = second = body
        width = params.get("w", 0)
        generator = f"res_high_po_{width:.2f}".replace(".", "p")
        nets = {"a": first, "b": second, "body": body}
        return [Unit(device.name, kind, generator, {"w": width, "l": params["l"]}, nets,
                     rotate=device.name in ROTATED)]
    top, bottom = device.nets
    return [Unit(device.name, kind, device.model, {"w": params["w"], "l": params["l"]},
                 {"top": top, "bottom": bottom})]


def check_size(unit, defaults):
    # The generators clamp a size out of range with only a warning, so refuse it here.
    limits = defaults.get(unit.generator)
    if limits is None:
        raise LayoutError(f"{unit.device}: the kit has no Magic generator {unit.generator}")
    width, length = unit.params["w"], unit.params["l"]
    problems = []
    if "wmin" in limits and width < limits["wmin"] - 1e-9:
        problems.append(f"w={width:g} um is below the generator's minimum of {limits['wmin']:g} um")
    if "wmax" in limits and width > limits["wmax"] + 1e-9:
        problems.append(f"w={width:g} um is above the generator's maximum of {limits['wmax']:g} um")
    if "lmin" in limits and length < limits["lmin"] - 1e-9:
        problems.append(f"l={length:g} um is below the generator's minimum of {limits['lmin']:g} um")
    if "lmax" in limits and length > limits["lmax"] + 1e-9:
        problems.append(f"l={length:g} um is above the generator's maximum of {limits['lmax']:g} um")
    if problems:
        raise LayoutError(f"{unit.device} ({unit.generator}): " + "; ".join(problems))


def magic(script, folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = pdk / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if shutil.which("magic") is None:
        raise LayoutError("Magic is not installed, so the kit's device generators cannot run")
    if not rcfile.exists():
        raise LayoutError(f"the kit's Magic setup {rcfile} is missing; set PDK_ROOT")
    (folder / "run.tcl").write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "run.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"Magic failed, see {folder / 'magic.log'}")
    return result.stdout + result.stderr


def generator_defaults(generators, folder):
    lines = [f'puts "DEFAULTS {name} [sky130::{KIT}{name}_defaults]"' for name in sorted(generators)]
    text = magic("\n".join(lines), folder)
    defaults = {}
    for line in text.splitlines():
        if line.startswith("DEFAULTS "):
            name, rest = line.split()[1], line
            values = {}
            for key in ("wmin", "wmax", "lmin", "lmax"):
                found = re.search(rf"\b{key} ([0-9.]+)", rest)
                if found:
                    values[key] = float(found.group(1))
            defaults[name] = values
    missing = set(generators) - set(defaults)
    if missing:
        raise LayoutError(f"Magic gave no defaults for {', '.join(sorted(missing))}")
    return defaults


def generate(units, wells, folder):
    # Each distinct cell is drawn once, from a clean folder, as Magic's load adds to an existing .mag.
    lines = ["proc draw {name model params} {",
             "  load $name -silent", "  box 0 0 0 0",
             "  set p [sky130::${model}_defaults]",
             "  foreach {key value} $params { dict set p $key $value }",
             "  sky130::${model}_draw $p",
             "  save $name", "  gds write $name.gds", "}"]
    done = set()
    for unit in units:
        if unit.cell in done:
            continue
        done.add(unit.cell)
        params = dict(unit.params)
        if unit.kind in ("nmos", "pmos"):
            params.update(botc=0, viagb=100)
        elif unit.kind == "res":
            params = {"l": params["l"], "viagb": 100}
        values = " ".join(f"{key} {value:g}" for key, value in params.items())
        lines.append(f"draw {unit.cell} {KIT}{unit.generator} {{{values}}}")
    for name, (width, height) in wells.items():
        lines += [f"load {name} -silent", f"box 0um 0um {width:g}um {height:g}um",
                  "sky130::deep_nwell_draw",
                  f"save {name}", f"gds write {name}.gds"]
    magic("\n".join(lines), folder)
    cells = {}
    for name in sorted(done) + sorted(wells):
        path = folder / f"{name}.gds"
        if not path.exists():
            raise LayoutError(f"Magic wrote no {path.name}")
        library = gdstk.read_gds(str(path))
        tops = [cell for cell in library.cells if cell.name == name]
        if not tops:
            raise LayoutError(f"{path.name} holds no cell {name}")
        cells[name] = tops[0]
        for cell in library.cells:
            if cell.name != name:
                raise LayoutError(f"{path.name} holds a subcell {cell.name}, which this script does not place")
    return cells


# Cell geometry

def rects(cell, layer, rotate=False):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if rotate:
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def bbox(cell, rotate=False):
    (x0, y0), (x1, y1) = cell.bounding_box()
    if rotate:
        x0, y0, x1, y1 = -y1, x0, -y0, x1
    return (x0, y0, x1, y1)


@dataclass
class Terminal:
    name: str
    y: float
    vias: list = field(default_factory=list)
    pads: list = field(default_factory=list)


def via_on_column(x, y):
    return (x, y), (x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via_on_strip(x, y):
    return (x, y), (x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def strip_vias(x0, x1, y, step=1.5):
    vias, pads = [], []
    count = max(1, int((x1 - x0 - 0.4) / step) + 1)
    span = (count - 1) * step
    start = (x0 + x1) / 2 - span / 2
    for index in range(count):
        via, pad = via_on_strip(snap(start + index * step), y)
        vias.append(via)
        pads.append(pad)
    return vias, pads


def mos_terminals(cell):
    diffusion = rects(cell, DIFF)
    if not diffusion:
        raise LayoutError(f"{cell.name}: no diffusion found")
    top = max(rect[3] for rect in diffusion)
    bottom = min(rect[1] for rect in diffusion)
    metal = rects(cell, M1)
    columns = [r for r in metal if r[2] - r[0] < 0.3 and r[1] >= bottom - 0.05 and r[3] <= top + 0.05]
    gates = [r for r in metal if r[1] > top]
    strips = [r for r in metal if r[3] < bottom]
    if len(columns) < 2 or not gates or not strips:
        raise LayoutError(f"{cell.name}: cannot find its columns, gate contacts and ring")
    columns.sort()
    column_bottom = max(r[1] for r in columns)
    column_top = min(r[3] for r in columns)
    terminals = []
    strip = min(strips, key=lambda r: r[1])
    body_y = snap((strip[1] + strip[3]) / 2)
    vias, pads = strip_vias(strip[0] + 0.2, strip[2] - 0.2, body_y)
    terminals.append(Terminal("b", body_y, vias, pads))
    for name, parity, y in (("s", 0, snap(column_bottom + 0.16)), ("d", 1, snap(column_top - 0.16))):
        vias, pads = [], []
        for index, column in enumerate(columns):
            if index % 2 == parity:
                via, pad = via_on_column(snap((column[0] + column[2]) / 2), y)
                vias.append(via)
                pads.append(pad)
        terminals.append(Terminal(name, y, vias, pads))
    gate_bottom = min(r[1] for r in gates)
    left, right = min(r[0] for r in gates), max(r[2] for r in gates)
    # the bar encloses the end vias by 0.085 um along it, as short gates' pads are narrow
    centres = [(r[0] + r[2]) / 2 for r in gates]
    left, right = min(left, min(centres) - 0.16), max(right, max(centres) + 0.16)
    if right - left < 0.32:
        middle = (left + right) / 2
        left, right = middle - 0.16, middle + 0.16
    gate_y = snap(gate_bottom + 0.13)
    bar = (snap(left), gate_bottom, snap(right), snap(gate_bottom + 0.26))
    vias = [(snap((r[0] + r[2]) / 2), gate_y) for r in gates]
    terminals.append(Terminal("g", gate_y, vias, [bar]))
    return terminals


def res_terminals(cell, rotate):
    metal = rects(cell, M1, rotate)
    pads = [r for r in metal if r[2] - r[0] > 1.0 and r[3] - r[1] > 1.0]
    strips = [r for r in metal if r not in pads]
    if len(pads) != 2 or len(strips) != 1:
        raise LayoutError(f"{cell.name}: cannot find its two terminals and its ring")
    strip = strips[0]
    if not rotate:
        pads.sort(key=lambda r: r[1])
        terminals = []
        for name, pad in zip(("a", "b"), pads):
            y = snap((pad[1] + pad[3]) / 2)
            vias = [(snap(x), y) for x in ((pad[0] + pad[2]) / 2 - 0.6, (pad[0] + pad[2]) / 2 + 0.6)]
            terminals.append(Terminal(name, y, vias))
        body_y = snap((strip[1] + strip[3]) / 2)
        vias, extra = strip_vias(strip[0] + 0.2, strip[2] - 0.2, body_y)
        terminals.append(Terminal("body", body_y, vias, extra))
        return terminals
    pads.sort(key=lambda r: r[0])
    middle = (pads[0][1] + pads[0][3]) / 2
    terminals = []
    for name, pad, offset in (("a", pads[0], -0.6), ("b", pads[1], 0.6)):
        y = snap(middle + offset)
        terminals.append(Terminal(name, y, [(snap((pad[0] + pad[2]) / 2), y)]))
    via, pad = via_on_column(snap((strip[0] + strip[2]) / 2), snap(middle))
    terminals.append(Terminal("body", snap(middle), [via], [pad]))
    return terminals


# Placement

@dataclass
class Entry:
    label: str
    kind: str
    cell: object = None
    unit: Unit = None
    children: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)
    box: tuple = (0, 0, 0, 0)
    width: float = 0.0
    height: float = 0.0
    x: float = 0.0
    y: float = 0.0
    lift: float = 0.0
    rotate: bool = False
    well: str = None

    @property
    def family(self):
        if self.kind in ("nmos", "pmos"):
            return self.unit.generator
        return self.kind


def gap_between(left, right):
    if "well" in (left.kind, right.kind):
        return WELL_GAP + 3.5
    if left.kind == "mim" and right.kind == "mim":
        return 1.5
    if left.kind == "mim" or right.kind == "mim":
        return 2.0
    if left.family == right.family:
        return 0.4
    return 1.4


HVI = (75, 20)


def union_layer(entry):
    if entry.kind == "pmos":
        return NWELL
    if entry.kind == "nmos" and "03v3" in entry.unit.generator:
        return HVI
    return None


def placed_box(entry):
    ox, oy = entry.origin
    x0, y0, x1, y1 = entry.box
    return (ox + x0, oy + y0, ox + x1, oy + y1)


@dataclass
class Row:
    name: str
    entries: list
    y: float = 0.0
    height: float = 0.0
    tracks: dict = field(default_factory=dict)
    tracks_above: bool = False


class Layout:
    def __init__(self, devices, folder):
        self.devices = {device.name: device for device in devices}
        self.folder = folder
        self.names = local_nets(devices)
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.top = gdstk.Cell(TOP)
        self.occupied = {}
        self.rows = []
        self.stubs = []
        self.track_spans = {}
        self.plate_nets = set()
        self.met5_only = set()

    # plan
    def plan(self):
        pools = {}
        for name, device in self.devices.items():
            pools[name] = units_of(device)
        taken = {name: 0 for name in pools}
        self.wells = {}
        rows = []
        for row_name, items in FLOORPLAN:
            entries = []
            for item in items:
                if item == "|":
                    entries.append(Entry("|", "centre"))
                elif isinstance(item, tuple):
                    children = [self.take(name, pools, taken) for name in item[1]]
                    bodies = {child.unit.nets["b"] for child in children}
                    if bodies == {"vss"}:
                        # body on the substrate: no isolated well to draw
                        entries += children
                    else:
                        entries.append(Entry("+".join(item[1]), "well", children=children))
                else:
                    entries.append(self.take(item, pools, taken))
            rows.append(Row(row_name, entries, tracks_above=any(e.kind == "mim" for e in entries)))
        for name, count in taken.items():
            if count != len(pools[name]):
                raise LayoutError(f"{name}: the floorplan places {count} of its {len(pools[name])} units")
        for row in rows:
            for entry in row.entries:
                if entry.kind == "nmos" and entry.nets["b"] != "vss":
                    raise LayoutError(f"{entry.label}: body on {entry.nets['b']} needs an isolated well")
        self.rows = rows
        self.plate_nets, self.met5_only = self.plate_nets_of()
        return rows

    def plate_nets_of(self):
        # A MIM top plate's net that reaches one other terminal and no bottom plate, as Cc and Rz
        # do, is joined on met5 alone and needs no strap or track.
        terminals = {}
        tops = set()
        for device in self.devices.values():
            nets = [self.names.get(net, net) for net in device.nets]
            if kind_of(device.model) == "mim":
                tops.add(nets[0])
                terminals.setdefault(nets[1], []).append(device.name)
                continue
            for net in nets:
                terminals.setdefault(net, []).append(device.name)
        return tops, {net for net in tops if len(terminals.get(net, [])) == 1}

    def take(self, item, pools, taken):
        dummy = item.startswith("~")
        name = item.lstrip("~")
        if name not in self.devices:
            raise LayoutError(f"the floorplan names {name}, which is not in the netlists")
        if dummy:
            unit = units_of(self.devices[name], dummy=True)[0]
        else:
            if taken[name] >= len(pools[name]):
                raise LayoutError(f"the floorplan places {name} more often than it has units")
            unit = pools[name][taken[name]]
            taken[name] += 1
        nets = {key: self.names.get(net, net) for key, net in unit.nets.items()}
        return Entry(("dummy " if dummy else "") + name, unit.kind, unit=unit, nets=nets, rotate=unit.rotate)

    def all_units(self):
        for row in self.rows:
            for entry in row.entries:
                for item in (entry.children or [entry]):
                    if item.unit is not None:
                        yield item.unit

    # cells
    def build_cells(self, defaults):
        wells = {}
        for row in self.rows:
            for entry in row.entries:
                if entry.kind == "well":
                    self.size_well(entry)
                    wells[entry.well] = entry.well_size
        self.cells = generate(list(self.all_units()), wells, self.folder)
        for cell in self.cells.values():
            self.library.add(cell)
        for row in self.rows:
            for entry in row.entries:
                for item in (entry.children or [entry]):
                    if item.unit is not None:
                        self.describe(item)
                if entry.kind == "well":
                    self.describe_well(entry)

    def size_well(self, entry):
        # The well's size needs its children's cells, so draw them first when asked.
        if not hasattr(self, "child_cells"):
            units = [child.unit for row in self.rows for e in row.entries if e.kind == "well" for child in e.children]
            self.child_cells = generate(units, {}, self.folder)
        widths = [bbox(self.child_cells[c.unit.cell])[2] - bbox(self.child_cells[c.unit.cell])[0]
                  for c in entry.children]
        heights = [bbox(self.child_cells[c.unit.cell])[3] - bbox(self.child_cells[c.unit.cell])[1]
                   for c in entry.children]
        inner = sum(widths) + 0.4 * (len(widths) - 1)
        entry.well_size = (snap(inner + 2 * WELL_MARGIN), snap(max(heights) + 2 * WELL_MARGIN))
        entry.well = f"dnw_{entry.well_size[0]:g}x{entry.well_size[1]:g}".replace(".", "p")

    def describe(self, entry):
        cell = self.cells[entry.unit.cell]
        entry.cell = cell
        entry.box = bbox(cell, entry.rotate)
        if entry.kind in ("nmos", "pmos"):
            entry.terminals = mos_terminals(cell)
        elif entry.kind == "res":
            entry.terminals = res_terminals(cell, entry.rotate)
        else:
            entry.terminals = []
        entry.height = entry.box[3] - entry.box[1]
        needed = len({entry.nets[t.name] for t in entry.terminals if entry.nets[t.name] not in self.met5_only})
        entry.width = snap(max(entry.box[2] - entry.box[0], needed * SLOT + 1.2))

    def describe_well(self, entry):
        width, height = entry.well_size
        entry.cell = self.cells[entry.well]
        entry.box = (-0.4, -0.4, width + 0.4, height + 0.4)
        entry.nets = {"ring": "vdd"}
        entry.width = snap(width + 0.8)
        entry.height = snap(height + 0.8)
        vias, pads = strip_vias(0.6, width - 0.6, -0.03)
        entry.terminals = [Terminal("ring", -0.03, vias, pads)]

    # floorplan
    def place(self):
        say("placing rows")
        centre = 0.0
        y = 0.0
        for row in self.rows:
            real = [e for e in row.entries if e.kind != "centre"]
            nets = []
            for entry in real:
                for item in [entry] + entry.children:
                    for terminal in item.terminals:
                        net = item.nets[terminal.name]
                        if net not in nets and net not in self.met5_only:
                            nets.append(net)
                if entry.kind == "mim":
                    nets.append(entry.nets["bottom"]) if entry.nets["bottom"] not in nets else None
            row.tracks = {}
            # x: widths and gaps, with the centre marker on the core's centre line
            positions = []
            cursor = 0.0
            previous = None
            at_centre = False
            left_end = right_start = None
            for entry in row.entries:
                if entry.kind == "centre":
                    at_centre = True
                    left_end = cursor
                    continue
                if previous is not None:
                    gap = gap_between(previous, entry)
                    if at_centre:
                        gap = max(gap, MIM_CENTRE_GAP if row.tracks_above else CENTRE_GAP)
                    cursor += gap
                if at_centre:
                    right_start = cursor
                    at_centre = False
                positions.append((entry, cursor))
                cursor += entry.width
                previous = entry
            middle = cursor / 2 if left_end is None else (left_end + right_start) / 2
            shift = centre - middle
            for entry, pos in positions:
                entry.x = snap(pos + shift)
            height = max(e.height for e in real)
            row.height = height
            row.y = snap(y)
            band = len(nets) * TRACK_PITCH + 0.2
            mims = [e for e in real if e.kind == "mim"]
            if mims and height - max(e.height for e in mims) >= 0.5 + band + MIM_MARGIN + 0.3:
                # MIMs shorter than the row sit at its top, clear of the tracks below them
                row.tracks_above = False
                for entry in mims:
                    entry.lift = snap(height - entry.height)
            base = row.y + (height + 0.8 if row.tracks_above else 0.5)
            for index, net in enumerate(nets):
                row.tracks[net] = snap(base + index * TRACK_PITCH + TRACK / 2)
            top = max(row.y + height, base + band)
            gap = WELL_GAP if any(e.kind == "well" for e in real) else ROW_GAP
            following = self.rows.index(row) + 1
            if following < len(self.rows) and any(e.kind == "well" for e in self.rows[following].entries):
                gap = WELL_GAP
            y = top + gap

    # drawing helpers
    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def claim(self, slot, y0, y1, net, what):
        for other0, other1, other_net, other_what in self.occupied.get(slot, []):
            if (other_net != net or other_net == "*") and y0 < other1 + 0.3 and other0 < y1 + 0.3:
                return f"{what} meets {other_what} at x={slot * SLOT:.2f}"
        self.occupied.setdefault(slot, []).append((y0, y1, net, what))
        return None

    def free(self, slot, y0, y1, net):
        for other0, other1, other_net, _ in self.occupied.get(slot, []):
            if (other_net != net or other_net == "*") and y0 < other1 + 0.3 and other0 < y1 + 0.3:
                return False
        return True

    def block(self, x0, y0, x1, y1, net, what, keep=None):
        first = math.ceil((x0 - 0.3 - STUB / 2) / SLOT)
        last = math.floor((x1 + 0.3 + STUB / 2) / SLOT)
        for slot in range(first, last + 1):
            if slot * SLOT + STUB / 2 > x0 - 0.3 and slot * SLOT - STUB / 2 < x1 + 0.3:
                owner = keep[1] if keep and slot == keep[0] else net
                self.occupied.setdefault(slot, []).append((y0, y1, owner, what))

    # drawing
    def draw(self):
        say("drawing devices and straps")
        for row in self.rows:
            for entry in row.entries:
                if entry.kind == "centre":
                    continue
                self.draw_entry(row, entry)
        self.draw_unions()
        say("joining the MIM top plates on met5")
        self.draw_met5()
        say("drawing stubs")
        for row in self.rows:
            self.draw_stubs(row)
        say("drawing risers between rows")
        self.draw_risers()
        say("drawing tracks")
        self.draw_tracks()
        self.draw_labels()

    def origin(self, entry, row):
        x = entry.x + entry.width / 2 - (entry.box[0] + entry.box[2]) / 2
        y = row.y - entry.box[1] + entry.lift
        return snap(x), snap(y)

    def draw_entry(self, row, entry):
        ox, oy = self.origin(entry, row)
        entry.origin = (ox, oy)
        rotation = math.pi / 2 if entry.rotate else 0
        self.top.add(gdstk.Reference(entry.cell, (ox, oy), rotation=rotation))
        if entry.kind == "well":
            for child in entry.children:
                child.width = snap(child.box[2] - child.box[0] + 0.0)
            cursor = ox + WELL_MARGIN
            for child in entry.children:
                child_width = child.box[2] - child.box[0]
                child.x = snap(cursor)
                child.origin = (snap(cursor - child.box[0]), snap(oy + WELL_MARGIN - child.box[1]))
                self.top.add(gdstk.Reference(child.cell, child.origin))
                cursor += child_width + 0.4
            # the well's own ring: contacts on its li ring, then a strap like a body strip
            width = entry.well_size[0]
            x0, x1 = ox + 0.5, ox + width - 0.5
            count = int((x1 - x0) / 0.5)
            for index in range(count + 1):
                x = x0 + index * (x1 - x0) / max(count, 1)
                self.via(MCON, snap(x), oy - 0.03, 0.17)
            self.rect(M1, ox + 0.3, oy - 0.145, ox + width - 0.3, oy + 0.085)
            for child in entry.children:
                self.draw_straps(child, child.origin, child.x, child.x + child.box[2] - child.box[0])
            span0 = ox - 0.4 + 0.15
            span1 = ox + width + 0.4 - 0.15
            self.draw_straps(entry, (ox, oy), span0 - 0.15, span1 + 0.15)
            return
        if entry.kind == "mim":
            return
        self.draw_straps(entry, (ox, oy), entry.x, entry.x + entry.width)

    def draw_straps(self, entry, origin, x0, x1):
        ox, oy = origin
        entry.straps = []
        entry.stacks = []
        merged = {}
        for terminal in entry.terminals:
            net = entry.nets[terminal.name]
            for pad in terminal.pads:
                self.rect(M1, pad[0] + ox, pad[1] + oy, pad[2] + ox, pad[3] + oy)
            if net in self.plate_nets:
                entry.stacks.append((net, terminal, origin))
            if net in self.met5_only:
                continue
            y = terminal.y + oy
            via_xs = [vx + ox for vx, _ in terminal.vias]
            left = min([x0 + 0.15] + [vx - 0.2 for vx in via_xs])
            right = max([x1 - 0.15] + [vx + 0.2 for vx in via_xs])
            self.rect(M2, left, y - STRAP / 2, right, y + STRAP / 2)
            for vx, vy in terminal.vias:
                self.via(VIA1, vx + ox, vy + oy, 0.15)
            if net in merged:
                # one stub serves both straps of a net, joined at the left end
                other = merged[net]
                self.rect(M2, x0 + 0.15, min(y, other) - STRAP / 2, x0 + 0.45, max(y, other) + STRAP / 2)
                continue
            merged[net] = y
            entry.straps.append((net, y, x0 + 0.15, x1 - 0.15))

    def draw_unions(self):
        # One n-well over each run of PMOS, one thick-oxide marker over each run of native devices,
        # so that no two wells or markers stand closer than their spacing rule.
        for row in self.rows:
            run = []
            for entry in row.entries + [Entry("end", "end")]:
                layer = union_layer(entry)
                if run and layer != union_layer(run[0]):
                    layer_of_run = union_layer(run[0])
                    if layer_of_run is not None:
                        boxes = [placed_box(item) for item in run]
                        self.rect(layer_of_run, min(b[0] for b in boxes), min(b[1] for b in boxes),
                                  max(b[2] for b in boxes), max(b[3] for b in boxes))
                    run = []
                if entry.kind != "centre":
                    run.append(entry)

    def draw_met5(self):
        for row in self.rows:
            stacks = {}
            plates = {}
            for entry in row.entries:
                for net, terminal, (ox, oy) in getattr(entry, "stacks", []):
                    x = terminal.vias[0][0] + ox + 0.6
                    y = terminal.y + oy
                    stacks.setdefault(net, []).append((x, y))
                if entry.kind == "mim":
                    ox, oy = entry.origin
                    plate = max(rects(entry.cell, M4), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
                    bottom = max(rects(entry.cell, M3), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
                    entry.plate = (plate[0] + ox, plate[1] + oy, plate[2] + ox, plate[3] + oy)
                    entry.bottom_plate = (bottom[0] + ox, bottom[1] + oy, bottom[2] + ox, bottom[3] + oy)
                    plates.setdefault(entry.nets["top"], []).append(entry)
                    # its own stub rises from the middle of the top edge, far from the next MIM
                    x0, y0, x1, y1 = entry.bottom_plate
                    entry.stub_slot = round((x0 + x1) / 2 / SLOT)
                    self.block(x0 - MIM_MARGIN, y0 - MIM_MARGIN, x1 + MIM_MARGIN, y1 + MIM_MARGIN,
                               "*", f"{entry.label} plate", keep=(entry.stub_slot, entry.nets["bottom"]))
            for net, entries in plates.items():
                if net not in stacks:
                    raise LayoutError(f"{net} joins MIM top plates but reaches no other device in their row")
                # the stack nearest the plates
                middle = sum(e.plate[0] + e.plate[2] for e in entries) / 2 / len(entries)
                x, y = min(stacks[net], key=lambda stack: abs(stack[0] - middle))
                self.via(VIA1, x, y, 0.15)
                self.rect(M2, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
                self.via(VIA2, x, y, 0.2)
                self.rect(M3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
                # shut to the net's own stubs as well, which could pass closer than the met3 spacing
                self.block(x - 0.3, y - 0.3, x + 0.3, y + 0.3, "*", f"{net} stack")
                self.via(VIA3, x, y, 0.2)
                self.rect(M4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
                self.via(VIA4, x, y, 0.8)
                # the bar runs across the plates' middle and drops to the stack
                bar = snap(sum((e.plate[1] + e.plate[3]) / 2 for e in entries) / len(entries))
                xs = [x]
                for entry in entries:
                    plate = entry.plate
                    if not plate[1] + 0.6 <= bar <= plate[3] - 0.6:
                        raise LayoutError(f"{entry.label}: its top plate does not reach the met5 bar")
                    for fraction in (0.25, 0.5, 0.75):
                        vx = snap(plate[0] + fraction * (plate[2] - plate[0]))
                        self.via(VIA4, vx, bar, 0.8)
                        xs.append(vx)
                self.rect(M5, min(xs) - 0.8, bar - 0.8, max(xs) + 0.8, bar + 0.8)
                self.rect(M5, x - 0.8, min(y, bar) - 0.8, x + 0.8, max(y, bar) + 0.8)

    def draw_stubs(self, row):
        for entry in row.entries:
            items = [entry] + entry.children
            for item in items:
                for net, y, span0, span1 in getattr(item, "straps", []):
                    track = row.tracks[net]
                    self.stub(row, item, net, y, track, span0, span1)
            if entry.kind == "mim":
                plate = entry.bottom_plate
                net = entry.nets["bottom"]
                track = row.tracks[net]
                edge = plate[3] - 0.4 if row.tracks_above else plate[1] + 0.4
                self.stub(row, entry, net, edge, track, plate[0], plate[2], top_plate=True, slot=entry.stub_slot)

    def stub(self, row, item, net, y, track, span0, span1, top_plate=False, slot=None):
        low, high = min(y, track) - 0.2, max(y, track) + 0.2
        if high - low < 0.7:
            # met3 minimum area
            high = low + 0.7
        if slot is not None:
            x = slot * SLOT
            self.rect(M3, x - STUB / 2, low, x + STUB / 2, high)
            self.via(VIA3, x, track, 0.2)
            self.track_spans.setdefault((row.name, net), []).append(x)
            return
        first = math.ceil((span0 + STUB / 2 + 0.05) / SLOT)
        last = math.floor((span1 - STUB / 2 - 0.05) / SLOT)
        for slot in range(first, last + 1):
            if self.free(slot, low, high, net):
                self.claim(slot, low, high, net, f"{item.label} {net} stub")
                x = slot * SLOT
                self.rect(M3, x - STUB / 2, low, x + STUB / 2, high)
                if not top_plate:
                    self.via(VIA2, x, y, 0.2)
                self.via(VIA3, x, track, 0.2)
                self.track_spans.setdefault((row.name, net), []).append(x)
                return
        raise LayoutError(f"{item.label}: no free slot for its {net} stub in row {row.name}")

    def draw_risers(self):
        rows_of = {}
        for row in self.rows:
            for net, y in row.tracks.items():
                if (row.name, net) in self.track_spans:
                    rows_of.setdefault(net, []).append((row, y))
        self.risers = {}
        for net, places in sorted(rows_of.items()):
            if len(places) < 2:
                continue
            low = min(y for _, y in places) - 0.2
            high = max(y for _, y in places) + 0.2
            xs = [x for row, _ in places for x in self.track_spans[(row.name, net)]]
            centre = sum(xs) / len(xs)
            home = round(centre / SLOT)
            count = 3 if net in ("vdd", "vss") else 1
            found = []
            for distance in range(0, 400):
                for slot in (home - distance, home + distance) if distance else (home,):
                    if slot in found:
                        continue
                    if self.free(slot, low, high, net):
                        self.claim(slot, low, high, net, f"{net} riser")
                        found.append(slot)
                        break
                if len(found) >= count:
                    break
            if len(found) < count:
                raise LayoutError(f"no free slot for a riser of {net}")
            for slot in found:
                x = slot * SLOT
                self.rect(M3, x - STUB / 2, low, x + STUB / 2, high)
                for row, y in places:
                    self.via(VIA3, x, y, 0.2)
                    self.track_spans[(row.name, net)].append(x)

    def draw_tracks(self):
        self.track_shapes = {}
        for row in self.rows:
            for net, y in row.tracks.items():
                xs = self.track_spans.get((row.name, net))
                if not xs:
                    continue
                x0, x1 = min(xs) - 0.3, max(xs) + 0.3
                if len(xs) == 1:
                    x0, x1 = x0 - 0.5, x1 + 0.5
                self.rect(M4, x0, y - TRACK / 2, x1, y + TRACK / 2)
                self.track_shapes.setdefault(net, []).append((x0, y, x1))

    def draw_labels(self):
        ports = ("inp", "inn", "outp", "outn", "drvp", "drvn", "vocm", "ibias", "en", "lp", "vdd", "vss")
        for port in ports + PROBED:
            shapes = self.track_shapes.get(port)
            if not shapes:
                raise LayoutError(f"port {port} has no metal to carry its label")
            side = PORT_SIDES.get(port, "left")
            x0, y, x1 = min(shapes, key=lambda s: s[0]) if side == "left" else max(shapes, key=lambda s: s[2])
            x = x0 + 0.2 if side == "left" else x1 - 0.2
            self.top.add(gdstk.Label(port, (snap(x), snap(y)), layer=LABEL[M4][0], texttype=LABEL[M4][1]))

    def write(self, path):
        self.library.add(self.top)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))
        (x0, y0), (x1, y1) = self.top.bounding_box()
        say(f"wrote {path}, {x1 - x0:.1f} um by {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")


# Whole IP

class Whole:
    def __init__(self, core):
        self.core = core
        self.cell = gdstk.Cell(WHOLE)
        self.shift = (0.0, 0.0)

    def rect(self, layer, x0, y0, x1, y1):
        dx, dy = self.shift
        self.cell.add(gdstk.rectangle((snap(min(x0, x1) + dx), snap(min(y0, y1) + dy)),
                                      (snap(max(x0, x1) + dx), snap(max(y0, y1) + dy)),
                                      layer=layer[0], datatype=layer[1]))

    def label(self, text, layer, x, y):
        dx, dy = self.shift
        self.cell.add(gdstk.Label(text, (snap(x + dx), snap(y + dy)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def via3(self, x, y):
        # met3 and met4 pads around one via, wide enough for both enclosures
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M3, x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        self.rect(M4, x - 0.2, y - 0.3, x + 0.2, y + 0.3)

    def shapes(self, net):
        found = self.core.track_shapes.get(net)
        if not found:
            raise LayoutError(f"the core has no met4 track of {net} to bring out")
        return found

    def track(self, net, side):
        # the track whose end is nearest that edge
        if side == "left":
            return min(self.shapes(net), key=lambda s: s[0])
        return max(self.shapes(net), key=lambda s: s[2])

    def draw(self):
        (x0, y0), (x1, y1) = self.core.top.bounding_box()
        left_inner = x0 - 2.0 - PIN_STEP * len(LEFT_PINS)
        right_inner = x1 + 2.0 + PIN_STEP * (len(STRAPS) + len(RIGHT_PINS))
        edge_left, edge_right = left_inner - EDGE_STRAP - 1.0, right_inner + EDGE_STRAP + 1.0
        edge_bottom, edge_top = y0 - 1.0, y1 + 1.0

        # the lower-left corner at the origin
        self.shift = (snap(-edge_left), snap(-edge_bottom))
        self.cell.add(gdstk.Reference(self.core.top, self.shift))

        # vdd along the left edge, vss along the right, each joined by every core track of its net
        self.rect(M4, edge_left, edge_bottom, edge_left + EDGE_STRAP, edge_top)
        self.rect(M4, edge_right - EDGE_STRAP, edge_bottom, edge_right, edge_top)
        for x_start, y, x_end in self.shapes("vdd"):
            self.rect(M4, edge_left + 1.0, y - TRACK / 2, x_start + 0.3, y + TRACK / 2)
        for x_start, y, x_end in self.shapes("vss"):
            self.rect(M4, x_end - 0.3, y - TRACK / 2, edge_right - 1.0, y + TRACK / 2)
        self.label("vdd", M4, edge_left + EDGE_STRAP / 2, (y0 + y1) / 2)
        self.label("vss", M4, edge_right - EDGE_STRAP / 2, (y0 + y1) / 2)

        # input pins: met4 out of the core, met3 under the vdd strap to the edge
        for index, net in enumerate(LEFT_PINS):
            x_start, y, _ = self.track(net, "left")
            turn = x0 - 2.0 - PIN_STEP * index
            self.rect(M4, turn - 0.2, y - TRACK / 2, x_start + 0.3, y + TRACK / 2)
            self.via3(turn, y)
            self.rect(M3, edge_left, y - TRACK / 2, turn, y + TRACK / 2)
            self.label(net, M3, edge_left + 0.2, y)

        # follower straps: drv track down or up a met3 column to the output's track
        for index, (driver, output) in enumerate(STRAPS):
            column = x1 + 2.0 + PIN_STEP * index
            _, y_driver, x_driver = self.track(driver, "right")
            _, y_output, x_output = self.track(output, "right")
            self.rect(M4, x_driver - 0.3, y_driver - TRACK / 2, column + 0.2, y_driver + TRACK / 2)
            self.via3(column, y_driver)
            self.via3(column, y_output)
            self.rect(M3, column - 0.2, y_driver, column + 0.2, y_output)

        # output pins: met4 across the strap columns, met3 under the vss strap to the edge, side by
        # side as the inputs are: each next pin's met3 column climbs or drops from its own track to
        # one track pitch from the one before, on its track's side, so no met3 crosses another
        y_pin = None
        for index, net in enumerate(RIGHT_PINS):
            _, y, x_end = self.track(net, "right")
            turn = x1 + 2.0 + PIN_STEP * (len(STRAPS) + index)
            self.rect(M4, x_end - 0.3, y - TRACK / 2, turn + 0.2, y + TRACK / 2)
            self.via3(turn, y)
            y_edge = y if y_pin is None else y_pin + (TRACK_PITCH if y > y_pin else -TRACK_PITCH)
            if y_edge != y:
                # the column runs through the pin's far side, so that the corner is square
                self.rect(M3, turn - 0.2, y, turn + 0.2, y_edge + (TRACK / 2 if y_edge > y else -TRACK / 2))
            self.rect(M3, turn, y_edge - TRACK / 2, edge_right, y_edge + TRACK / 2)
            self.label(net, M3, edge_right - 0.2, y_edge)
            y_pin = y_edge
        # repeat the core's probe labels at the top level, so that a flat extraction keeps their names
        for label in self.core.top.labels:
            if label.text in PROBED:
                self.label(f"xcore_{label.text}", M4, *label.origin)
        self.size = (edge_right - edge_left, edge_top - edge_bottom)

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        for cell in self.core.library.cells:
            library.add(cell)
        library.add(self.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        width, height = self.size
        say(f"wrote {path}, {width:.1f} um by {height:.1f} um, {width * height / 1e6:.4f} mm2")


def build(cells_folder, out, work):
    say(f"reading the netlists in {cells_folder}")
    devices = flatten(read_subckts(cells_folder))
    say(f"{len(devices)} devices in {TOP}")
    layout = Layout(devices, work)
    layout.plan()
    generators = {unit.generator for unit in layout.all_units()}
    say("reading the generators' limits from the kit")
    defaults = generator_defaults(generators, work)
    for unit in layout.all_units():
        check_size(unit, defaults)
    say("drawing each distinct device with the kit's generator")
    layout.build_cells(defaults)
    layout.place()
    layout.draw()
    layout.write(out)
    say(f"drawing {WHOLE} around the core")
    whole = Whole(layout)
    whole.draw()
    whole.write(out.parent / f"{WHOLE}.gds")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the HATBA core and the whole IP with the kit's Magic device generators")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / f"{TOP}.gds"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    work = out.parent / "generated"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    try:
        build(Path(args.cells), out, work)
    except LayoutError as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
