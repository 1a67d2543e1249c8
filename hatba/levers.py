# HATBA lever survey

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from hatba import measure, resonance

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("loop", "ac", "settle", "hd3", "im3")


class LeverError(RuntimeError):
    pass


def edited_core(text, elements=(), rz_factor=1.0, gate_ohm=None):
    # Append ideal elements to hatba_core, scale Rz, or put a resistor in each follower's gate.
    # The survey ranks levers on the extracted core before any of them is drawn; none of these
    # edits is part of the IP.
    lines = resonance._logical(text.splitlines())
    start, end = resonance._core_span(lines)
    body = lines[start + 1:end]
    form = "extracted" if resonance._is_extracted(body) else "schematic"
    if gate_ohm is not None:
        body = resonance.split_nets(body, form)
        body = [re.sub(r"^vfol([pn]) (\S+) (\S+) 0$", rf"rgate\1 \2 \3 {gate_ohm}", line) for line in body]
    edited = "\n".join(lines[:start + 1] + body + list(elements) + lines[end:]) + "\n"
    if rz_factor != 1.0:
        if form == "schematic":
            raise LeverError("Rz is scaled on the extracted core only")
        edited = re.sub(r"^(x\S*\s+(?:o1[pn]\s+\S*_z[pn]|\S*_z[pn]\s+o1[pn])\s.*\bl=)([\d.eE+-]+)",
                        lambda m: f"{m.group(1)}{float(m.group(2)) * rz_factor:g}", edited,
                        flags=re.MULTILINE | re.IGNORECASE)
    return edited


def deck(bench, header, netlist, lp):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = text.replace(".include cells/hatba_core.spice", f".include {header}\n.include {netlist}")
    text = text.replace(".include cells/", f".include {ROOT}/cells/")
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    return text.replace(".param lp=0", f".param lp={lp}")


def figures(bench, folder):
    if bench == "loop":
        freq, loops = measure.read_loops(folder / "loop_v.dat", folder / "loop_i.dat")
        for mode in ("dm", "cm"):
            crossing = measure.crossover_and_margin(freq, loops[mode])
            yield f"{mode}_pm_deg", crossing.phase_margin_deg
            yield f"{mode}_gm_db", measure.gain_margin(freq, loops[mode]).margin_db
        return
    data = measure.read_wrdata(folder / f"{bench}.dat")
    if bench == "ac":
        yield "closed_loop_rise_db", measure.closed_loop_rise(data["frequency"].real, data["closed_loop"]).rise_db
        return
    time = data["time"].real
    out = (data["v(outp)"] - data["v(outn)"]).real
    if bench == "settle":
        yield "t_settle_ns", measure.worst_settling(time, out, (20e-9, 220e-9))[1] * 1e9
    elif bench == "hd3":
        yield "hd3_dbc", measure.hd3_dbc(time, out, 5e6, periods=10)
    else:
        yield "im3_dbc", measure.im3_dbc(time, out, 18.6e6, 19.8e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.levers")
    parser.add_argument("--benches", default=os.environ.get("LEVER_BENCHES", "loop,ac"))
    args = parser.parse_args(argv)
    inputs = resonance.signoff_inputs("levers")
    if inputs is None:
        return 1
    folder, header, text = inputs
    elements = [line.strip() for line in os.environ.get("LEVER_ELEMENTS", "").split(";") if line.strip()]
    gate = os.environ.get("LEVER_GATE_OHM")
    lp = os.environ.get("SIGNOFF_LP", "0")
    try:
        netlist = folder / "lever.spice"
        netlist.write_text(edited_core(text, elements, float(os.environ.get("LEVER_RZ", "1")),
                                       float(gate) if gate else None))
        for bench in args.benches.split(","):
            if bench not in BENCHES:
                raise LeverError(f"no bench {bench}")
            (folder / f"{bench}.sp").write_text(deck(bench, header, netlist.name, lp))
            print(f"levers: running {bench}", file=sys.stderr, flush=True)
            result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True)
            (folder / f"{bench}.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise LeverError(f"ngspice failed on {bench}")
            for name, value in figures(bench, folder):
                print(f"{name} = {value:.6g}")
    except (LeverError, resonance.ResonanceError, measure.MeasureError, OSError) as error:
        print(f"levers: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
