# HATBA o2 resonance bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from hatba import measure, model_bench

SIDES = (("p", "o1p", "o2p", "drvp"), ("n", "o1n", "o2n", "drvn"))
# the o2 impedance is fitted over this span about its peak
FIT_SPREAD = 3.0
# the branch and node capacitances are read here, well above the poles that split them
READ_FREQUENCY = 100e6
# a capacitor this large holds a node at AC ground without moving the operating point
AC_GROUND = "1"


class ResonanceError(RuntimeError):
    pass


def log(message):
    print(f"resonance: {message}", file=sys.stderr, flush=True)


# netlist edits

def _core_span(lines):
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "hatba_core":
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise ResonanceError("no .subckt hatba_core in the netlist")
    return start, end


def _logical(lines):
    # join continuation lines, so every device is one line
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _is_extracted(body):
    return not any(line.split() and line.split()[0].lower() == "xfol" for line in body)


def split_nets(body, form):
    # Give the follower's gates, and the Miller branch's o1 end, nets of their own, each fed
    # through a 0 V source, so that the bench reads the current into each.
    edited = []
    for line in body:
        words = line.split()
        if not words:
            edited.append(line)
            continue
        name = words[0].lower()
        if form == "schematic" and name == "xfol":
            words[1:3] = ["o2pf", "o2nf"]
        elif form == "extracted" and name.startswith("x") and "nfet_01v8_lvt" in line:
            for side, _, o2, drv in SIDES:
                if words[2] == o2 and drv in (words[1], words[3]):
                    words[2] = o2 + "f"
        elif form == "extracted" and name.startswith("x") and "res_high_po" in line:
            for side, o1, _, _ in SIDES:
                if o1 in words[1:3] and any(f"_z{side}" in word for word in words[1:3]):
                    words[words.index(o1)] = o1 + "z"
        elif form == "extracted" and name.startswith("c"):
            # the o2-to-source wiring loads the follower's gate like its own Cgs
            for side, _, o2, drv in SIDES:
                if set(words[1:3]) == {o2, drv}:
                    words[words.index(o2)] = o2 + "f"
        edited.append(" ".join(words))
    sources = []
    for side, o1, o2, _ in SIDES:
        sources += [f"vfol{side} {o2} {o2}f 0", f"vrz{side} {o1} {o1}z 0"]
    return edited + sources


def _copies(text, cell):
    # signoff's schematic netlist may hold a leaf twice; every copy is edited alike
    copies = len(re.findall(rf"^\.subckt\s+{cell}\s", text, flags=re.MULTILINE))
    if copies == 0:
        raise ResonanceError(f"no .subckt {cell} in the netlist")
    return copies


def split_gain_stage(text):
    # the schematic's Rz sits in hatba_gain_stage, whose o1 end is given its own port
    copies = _copies(text, "hatba_gain_stage")
    edited, count = re.subn(r"^xrz[pn]\s+(o1[pn])\s", lambda m: m.group(0).replace(m.group(1), m.group(1) + "z"),
                            text, flags=re.MULTILINE)
    if count != 2 * copies:
        raise ResonanceError(f"found {count} Rz units in {copies} hatba_gain_stage, not two each")
    edited, count = re.subn(r"^(\.subckt\s+hatba_gain_stage\s+o1p\s+o1n\s)", r"\1o1pz o1nz ", edited,
                            flags=re.MULTILINE)
    if count != copies:
        raise ResonanceError("no .subckt hatba_gain_stage with o1p o1n first")
    edited = re.sub(r"^(xgain\s+o1p\s+o1n\s)", r"\1o1pz o1nz ", edited, flags=re.MULTILINE)
    return edited


def scale_rz(text, form, factor):
    # scale the Rz units' length, the schematic's in hatba_gain_stage or the extraction's
    if form == "schematic":
        pattern = r"^(xrz[pn]\s.*\bl=)([\d.eE+-]+)"
    else:
        pattern = r"^(x\S*\s+(?:o1[pn]z\s+\S*_z[pn]|\S*_z[pn]\s+o1[pn]z)\s.*\bl=)([\d.eE+-]+)"
    copies = _copies(text, "hatba_gain_stage") if form == "schematic" else 1
    edited, count = re.subn(pattern, lambda m: f"{m.group(1)}{float(m.group(2)) * factor:g}", text,
                            flags=re.MULTILINE | re.IGNORECASE)
    if count != 2 * copies:
        raise ResonanceError(f"found {count} Rz units to scale, not 2")
    return edited


def core_netlist(text, form, extra=(), rz_factor=1.0):
    lines = _logical(text.splitlines())
    start, end = _core_span(lines)
    body = split_nets(lines[start + 1:end], form)
    edited = "\n".join(lines[:start + 1] + body + list(extra) + lines[end:]) + "\n"
    if form == "schematic":
        edited = split_gain_stage(edited)
    if rz_factor != 1.0:
        edited = scale_rz(edited, form, rz_factor)
    return edited


# decks

def deck(header, netlist, title, held_node=None):
    lines = model_bench.common_lines(header, netlist, title)
    lines += ["vmixp mixp 0 0.9", "vmixn mixn 0 0.9",
              "xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings",
              "xdut inp inn outp outn outp outn vocm ibias en lp vdd 0 hatba_core"]
    probes = ["v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)",
              "i(v.xdut.vfolp)", "i(v.xdut.vfoln)", "i(v.xdut.vrzp)", "i(v.xdut.vrzn)"]
    if held_node:
        probes += ["i(v.xdut.vgndp)", "i(v.xdut.vgndn)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "ac dec 100 1e6 2e9",
              "wrdata ac.dat " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log(f"running {name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise ResonanceError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    data = measure.read_wrdata(folder / "ac.dat")
    (folder / "ac.dat").rename(folder / f"{name}.dat")
    return data


# measures

def fit_resonance(freq, z):
    # Z(s) = R (1 + s/wz) / (1 + s/(Q w0) + s^2/w0^2) about the peak of |Z| above 20 MHz
    freq, z = np.asarray(freq, dtype=float), np.asarray(z, dtype=complex)
    if freq.shape != z.shape or freq.size < 10 or not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))):
        raise ResonanceError("the impedance is not a finite response on its frequency axis")
    if not np.all(np.diff(freq) > 0):
        raise ResonanceError("the frequency axis does not rise")
    magnitude = np.abs(z)
    above = freq >= 20e6
    if not above.any():
        raise ResonanceError("the sweep ends below 20 MHz")
    peak = np.flatnonzero(above)[np.argmax(magnitude[above])]
    if peak == np.flatnonzero(above)[0] or peak == freq.size - 1:
        # |Z| only falls above 20 MHz, so there is no ring to fit
        return {"ring": 0}
    f_peak = freq[peak]
    inside = (freq >= f_peak / FIT_SPREAD) & (freq <= f_peak * FIT_SPREAD)
    f, measured = freq[inside], z[inside]

    def model(x):
        r, f0, q, fz = x
        s = 2j * math.pi * f
        return r * (1 + s / (2 * math.pi * fz)) / (1 + s / (q * 2 * math.pi * f0) + (s / (2 * math.pi * f0)) ** 2)

    def residual(x):
        difference = np.log(model(np.exp(x))) - np.log(measured)
        return np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])

    best = None
    for q_start in (0.5, 1.0, 2.0):
        start = np.log([magnitude[peak] / q_start, f_peak, q_start, 10 * f_peak])
        result = least_squares(residual, start)
        if best is None or result.cost < best.cost:
            best = result
    r, f0, q, fz = np.exp(best.x)
    misfit = float(np.max(np.abs(residual(best.x))))
    return {"ring": 1, "f_peak_mhz": f_peak / 1e6, "z_peak_ohm": float(magnitude[peak]), "f0_mhz": f0 / 1e6, "q": q,
            "fz_mhz": fz / 1e6, "misfit": misfit}


def at(freq, x, f0):
    return complex(np.interp(f0, freq, x.real) + 1j * np.interp(f0, freq, x.imag))


def differential(data, name):
    return (data[name.format(side="p")] - data[name.format(side="n")]) / 2


def o2_figures(data):
    # one side's share of the differential o2 impedance and of the follower's admittance
    freq = data["frequency"].real
    v_o2 = differential(data, "v(xdut.o2{side})")
    z = v_o2 / 1.0
    fit = fit_resonance(freq, z)
    if not fit["ring"]:
        return fit
    i_follower = differential(data, "i(v.xdut.vfol{side})")
    y = at(freq, i_follower / v_o2, fit["f0_mhz"] * 1e6)
    w = 2 * math.pi * fit["f0_mhz"] * 1e6
    fit["follower_g_ms"] = y.real * 1e3
    fit["follower_c_ff"] = y.imag / w * 1e15
    return fit


def node_figures(data, node):
    # with the other node held at AC ground: the Miller branch (Rz, Cc), the node's own
    # capacitance without it, and the driver's gm from the current into the held o2
    freq = data["frequency"].real
    v = differential(data, f"v(xdut.{node}{{side}})")
    w = 2 * math.pi * READ_FREQUENCY
    figures = {}
    if node == "o1":
        y_node = at(freq, 1.0 / v, READ_FREQUENCY)
        y_branch = at(freq, differential(data, "i(v.xdut.vrz{side})") / v, READ_FREQUENCY)
        z_branch = 1 / y_branch
        figures["rz_ohm"] = z_branch.real
        figures["cc_pf"] = -1 / (w * z_branch.imag) * 1e12
        figures["c1_pf"] = (y_node - y_branch).imag / w * 1e12
        low = at(freq, differential(data, "i(v.xdut.vgnd{side})") / v, 1e6)
        figures["gm2_ms"] = abs(low.real) * 1e3
    else:
        y_node = at(freq, 1.0 / v, READ_FREQUENCY)
        y_branch = at(freq, -differential(data, "i(v.xdut.vrz{side})") / v, READ_FREQUENCY)
        y_follower = at(freq, differential(data, "i(v.xdut.vfol{side})") / v, READ_FREQUENCY)
        figures["c2_pf"] = (y_node - y_branch - y_follower).imag / w * 1e12
        figures["g2_ms"] = (y_node - y_branch - y_follower).real * 1e3
    return figures


def miller_q(gm2, rz, c1, c2, g):
    # Q of the o2 pole pair that the Miller branch makes with a conductance g on o2
    return math.sqrt((gm2 + g) * rz * c1 * c2) / (c1 + c2 + g * rz * c1)


# runs

def injection(node, sign_n=180):
    return [f"iinj{side} 0 {node}{side} dc 0 ac 1 {0 if side == 'p' else sign_n}" for side in ("p", "n")]


def held(node):
    return [f"vgnd{side} {node}{side} {node}{side}g 0" for side in ("p", "n")] + \
           [f"cgnd{side} {node}{side}g 0 {AC_GROUND}" for side in ("p", "n")]


def run(folder, header, netlist_text, form):
    # read the branch and the node capacitances first, so that C1 can be halved
    figures = {}
    for node, other in (("o1", "o2"), ("o2", "o1")):
        netlist = folder / f"hold_{other}.spice"
        netlist.write_text(core_netlist(netlist_text, form, [*injection(node), *held(other)]))
        data = simulate(folder, f"hold_{other}",
                        deck(header, netlist.name, f"HATBA {node} admittance, {other} held", held_node=other))
        figures.update({f"node_{key}": value for key, value in node_figures(data, node).items()})

    # o2 impedance as built, with Rz halved and with C1 halved by a negative capacitor
    c1_pf = figures["node_c1_pf"]
    cases = [("base", [], 1.0), ("rz_half", [], 0.5),
             ("c1_half", [f"cneg{side} o1{side} 0 {-c1_pf / 2:.4g}p" for side in ("p", "n")], 1.0),
             ("loop_open", held("vx"), 1.0)]
    for name, extra, rz_factor in cases:
        netlist = folder / f"{name}.spice"
        netlist.write_text(core_netlist(netlist_text, form, [*extra, *injection("o2")], rz_factor))
        data = simulate(folder, name, deck(header, netlist.name, f"HATBA o2 impedance, {name}",
                                           held_node="vx" if name == "loop_open" else None))
        figures[name] = o2_figures(data)
    return figures


def signoff_inputs(program):
    # the run folder, the header and the netlist that signoff gives a command bench
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except KeyError as error:
        print(f"{program}: error: {error.args[0]} is not set; run through signoff sim", file=sys.stderr)
        return None


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m hatba.resonance").parse_args(argv)
    inputs = signoff_inputs("resonance")
    if inputs is None:
        return 1
    folder, header, netlist_text = inputs
    try:
        lines = _logical(netlist_text.splitlines())
        start, end = _core_span(lines)
        form = "extracted" if _is_extracted(lines[start + 1:end]) else "schematic"
        log(f"hatba_core is the {form} netlist")
        figures = run(folder, header, netlist_text, form)
    except (ResonanceError, measure.MeasureError, OSError, ValueError) as error:
        print(f"resonance: error: {error}", file=sys.stderr)
        return 1
    for case in ("base", "rz_half", "c1_half", "loop_open"):
        for key, value in figures[case].items():
            print(f"{case}_{key} = {value:.6g}")
    for key, value in figures.items():
        if key.startswith("node_"):
            print(f"{key[5:]} = {value:.6g}")
    base = figures["base"]
    if not base["ring"]:
        return 0
    gm2, rz = figures["node_gm2_ms"] / 1e3, figures["node_rz_ohm"]
    c1, c2 = figures["node_c1_pf"] * 1e-12, (figures["node_c2_pf"] + base["follower_c_ff"] / 1e3) * 1e-12
    g = base["follower_g_ms"] / 1e3 + figures["node_g2_ms"] / 1e3
    print(f"q_branch_alone = {miller_q(gm2, rz, c1, c2, 0.0):.4g}")
    print(f"q_branch_with_g = {miller_q(gm2, rz, c1, c2, g):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
