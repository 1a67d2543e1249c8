# HATBA model bench

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from hatba import measure, resonance
from hatba.model import (Amplifier, CommonModeLoop, Corner, Feedback, ModelError, Noise, Ota,
                         OutputStage, bandwidth, crossover, grid)

ROOT = Path(__file__).resolve().parent.parent
SURROUNDINGS = ROOT / "benches" / "surroundings.spice"
CORE_SCHEMATIC = ROOT / "cells" / "hatba_core.spice"
STRAPS = ROOT / "cells" / "hatba.spice"

# the transistor step of the settle bench, mixer volts per side
STEP_LOW, STEP_HIGH = 0.79, 1.01
STEP_TIMES = (20e-9, 220e-9)
STEP_END = 420e-9
STEP_WINDOW = STEP_TIMES[1] - STEP_TIMES[0]
HD3_AMPLITUDE = 0.4
HD3_FREQUENCY = 5e6
# The transistors' own hd3 and im3 records: two periods of the sine ending at 0.6 us, and one
# period of the tones' common frequency after 0.3 us, each from the operating point at a 0.5 ns
# step. On the extracted core at ss_cold they gave the benches' figures within 0.05 dB.
HD3_PERIODS = 2
HD3_RECORD_END = 0.6e-6
IM3_RECORD_START = 0.3e-6
TRANSISTOR_STEP = 0.5e-9
# the input pair's differential sweep, volts across its gates, and the span of its cubic fit
PAIR_SWEEP = 0.6
PAIR_REACH = 0.08
# points of the Chebyshev-weighted fit of the stages' static curves
STAGE_POINTS = 256
# the im3 bench's two tones, each levelled to the peak at the output
IM3_TONES = (18.6e6, 19.8e6)
IM3_AMPLITUDE = 0.2
IM3_SETTLE = 0.6e-6
IM3_STEP = 0.25e-9
NOISE_FREQUENCY = 1e6
# Fit the loop up to this multiple of the crossover for the bench's figures, past the
# resonant pole pair that the in-loop A shows above it on the extracted core of 41c3eb4,
# before the output stage is damped (fitted at 170 to 300 MHz), which a fit to 3 crossovers
# sees only begin. The settling agreement is also given at each of SPANS, with the same form of A(s),
# so that no record rests on one chosen span.
FIT_SPAN = 5
CROSSOVER_WEIGHT = 2.0
SPANS = (3, 4, 5, 6)
# The rule for the form of A(s), taken once per corner at FIT_SPAN and kept at every span:
# A(s) is the specification's two poles and a zero, A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)),
# unless that form misses the extracted closed loop from the mixer by more than this share
# of its DC gain somewhere up to the span, and the form with the resonant pole pair fits it
# closer (else the pair buys nothing). The closed loop is what the step passes. Its misfit as
# a share of the DC gain, |H_model - H| / |H(0)|, takes magnitude and phase together: 0.1
# keeps the difference 20 dB below the DC gain, 0.8 dB or 5.7 deg where the response is flat,
# while the tail past the bandwidth, which neither form follows closely, weighs only as much
# as it still reaches the output.
PAIR_TOLERANCE = 0.1


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# decks

def source_resistance():
    # take the mixer's source resistance from the test surroundings
    match = re.search(r"^rmixp\s+mixp\s+inp\s+(\S+)", SURROUNDINGS.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{SURROUNDINGS}: no rmixp line")
    return float(match.group(1))


def leaf_core():
    # rename the schematic core, so its leaves sit beside the extracted hatba_core
    text = CORE_SCHEMATIC.read_text()
    renamed = re.sub(r"^\.subckt\s+hatba_core\b", ".subckt hatba_core_leaves", text, flags=re.MULTILINE)
    renamed = re.sub(r"^\.ends\s+hatba_core\b", ".ends hatba_core_leaves", renamed, flags=re.MULTILINE)
    if renamed == text:
        raise BenchError(f"{CORE_SCHEMATIC}: no hatba_core subcircuit")
    return renamed


def common_lines(header, netlist, title):
    # lp defaults low ahead of the header, whose own value wins where a row sets it
    return [f"* {title}", ".param lp=0", f".include {header}", f".include {netlist}", f".include {SURROUNDINGS}",
            "vsupply vdd 0 {vdd}", "ven ensrc 0 {vdd}", "vlp lp 0 {lp*vdd}"]


def loop_deck(header, netlist):
    # Tian probes at the straps of the extracted core, with the OTA's own nodes saved
    lines = common_lines(header, netlist, "HATBA model bench, loop of the extracted core")
    lines += [
        "vmixp mixp 0 dc 0.9 ac 0", "vmixn mixn 0 dc 0.9 ac 0",
        "xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings",
        "xdut inp inn outp outn drvp drvn vocm ibias en lp vdd 0 hatba_core",
        "vinjp drvp outp dc 0 ac 0", "vinjn drvn outn dc 0 ac 0",
        "iinjp 0 drvp dc 0 ac 0", "iinjn 0 drvn dc 0 ac 0",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(drvp) v(drvn) v(outp) v(outn) v(inp) v(inn) v(xdut.vxp) v(xdut.vxn) "
        "v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) i(vinjp) i(vinjn)",
        "op",
    ]
    runs = [("vinjp", 1, 0, "vinjn", 1, 180), ("iinjp", 1, 0, "iinjn", 1, 180),
            ("vinjp", 1, 0, "vinjn", 1, 0), ("iinjp", 1, 0, "iinjn", 1, 0)]
    for p, p_mag, p_phase, n, n_mag, n_phase in runs:
        for source in ("vinjp", "vinjn", "iinjp", "iinjn"):
            lines.append(f"alter @{source}[acmag] = 0")
        lines += [f"alter @{p}[acmag] = {p_mag}", f"alter @{p}[acphase] = {p_phase}",
                  f"alter @{n}[acmag] = {n_mag}", f"alter @{n}[acphase] = {n_phase}",
                  "ac dec 40 1e3 1e10"]

    # closed loop from the mixer, probes at rest
    for source in ("vinjp", "vinjn", "iinjp", "iinjn"):
        lines.append(f"alter @{source}[acmag] = 0")
    lines += ["alter @vmixp[acmag] = 0.5", "alter @vmixn[acmag] = 0.5", "alter @vmixn[acphase] = 180",
              "ac dec 40 1e3 1e10",
              "let closed = ac5.v(outp) - ac5.v(outn)",
              "wrdata closed.dat closed"]
    for name, plots in (("loop_v.dat", ("ac1", "ac3")), ("loop_i.dat", ("ac2", "ac4"))):
        vectors = []
        for tag, plot in zip(("dm", "cm"), plots):
            for vector, probe in (("vp", "v(drvp)"), ("vn", "v(drvn)"), ("ip", "i(vinjp)"), ("in", "i(vinjn)")):
                lines.append(f"let {tag}_{vector} = {plot}.{probe}")
                vectors.append(f"{tag}_{vector}")
        lines.append(f"wrdata {name} {' '.join(vectors)}")
    nodes = ["v(drvp)", "v(drvn)", "v(outp)", "v(outn)", "v(inp)", "v(inn)",
             "v(xdut.vxp)", "v(xdut.vxn)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)"]
    names = []
    for node in nodes:
        name = "n_" + re.sub(r"\W", "", node.replace("xdut.", ""))
        lines.append(f"let {name} = ac1.{node}")
        names.append(name)
    lines += [f"wrdata nodes.dat {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(header, netlist):
    # the settle bench's 0.8 V output step on the extracted core, with o2 saved for the slew rate
    t1, t2 = STEP_TIMES
    lines = common_lines(header, netlist, "HATBA model bench, transistor step")
    lines += [
        f".include {STRAPS}",
        f"vmixp mixp 0 pwl(0 {STEP_LOW} {t1} {STEP_LOW} {t1 + 1e-9} {STEP_HIGH} "
        f"{t2} {STEP_HIGH} {t2 + 1e-9} {STEP_LOW})",
        f"vmixn mixn 0 pwl(0 {STEP_HIGH} {t1} {STEP_HIGH} {t1 + 1e-9} {STEP_LOW} "
        f"{t2} {STEP_LOW} {t2 + 1e-9} {STEP_HIGH})",
        "xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings",
        "xdut inp inn outp outn vocm ibias en lp vdd 0 hatba",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(outp) v(outn) v(xdut.xcore.o2p) v(xdut.xcore.o2n)",
        f"tran 0.05n {STEP_END} 0 0.05n",
        "wrdata step.dat v(outp) v(outn) v(xdut.xcore.o2p) v(xdut.xcore.o2n)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def leaf_lines(header, netlist, title):
    # the core built from its schematic leaves, strapped, at tight tolerances
    lines = common_lines(header, netlist, title)
    lines += [
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings",
        "xdut inp inn outp outn outp outn vocm ibias en lp vdd 0 hatba_core_leaves",
    ]
    return lines


def static_deck(header, netlist, leaves):
    # sweep the differential input around 0.9 V, reading o1 against the output
    lines = leaf_lines(header, netlist, "HATBA model bench, output stages of the schematic leaves")
    lines += [
        "vmid mid 0 0.9",
        "vmixp mixp mid dc 0",
        "emixn mixn mid mixp mid -1",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "save v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.vxp) v(xdut.vxn) "
        "v(xdut.vcmfb)",
        "dc vmixp -0.15 0.15 0.0025",
        "wrdata static.dat v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.vxp) v(xdut.vxn) "
        "v(xdut.vcmfb)",
        ".endc", ".end",
    ]
    return leaves + "\n" + "\n".join(lines) + "\n"


def noise_deck(header, netlist, leaves):
    # vmixp alone carries the differential input, as in the noise bench
    lines = leaf_lines(header, netlist, "HATBA model bench, noise of the schematic leaves")
    lines += [
        "vmixp mixp 0 dc 0.9 ac 1", "vmixn mixn 0 dc 0.9",
        ".control",
        "noise v(outp,outn) vmixp dec 10 1e3 1e8 1",
        "setplot noise1",
        "set wr_singlescale", "set wr_vecnames",
        "wrdata noise.dat all",
        ".endc", ".end",
    ]
    return leaves + "\n" + "\n".join(lines) + "\n"


def pair_deck(header, netlist, bias):
    # The input-pair block alone, its gates swept differentially about their common mode and
    # its drains and CMFB gate held where the whole core puts them, so the drains' currents are
    # the pair's own. The test surroundings feed its bias block from the bench's ibias mirror.
    vx, o1, vcmfb = bias
    lines = common_lines(header, netlist, "HATBA model bench, input pair of the schematic leaves")
    lines += [
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "vmixp mixp 0 0.9", "vmixn mixn 0 0.9",
        "xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings",
        "rloadp outp 0 1k", "rloadn outn 0 1k",
        "xbias ibias en lp enb vbn vbp vdd 0 hatba_bias",
        "xpair vxp vxn o1p o1n vbn vbp vcmfb vdd 0 hatba_input_pair",
        f"vo1p o1p 0 {o1:.6f}", f"vo1n o1n 0 {o1:.6f}", f"vcmfb vcmfb 0 {vcmfb:.6f}",
        f"vcentre centre 0 {vx:.6f}", "vdiff vxp centre 0", "ehalf vxn centre vxp centre -1",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vdiff {-PAIR_SWEEP / 2} {PAIR_SWEEP / 2} {PAIR_SWEEP / 400}",
        "let current = i(vo1n) - i(vo1p)",
        "wrdata pair.dat current",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def miller_deck(header, netlist_text, folder):
    # The resonance bench's o1 run on the core as configured: o2 held at AC ground, a current
    # into o1, and the Miller branch's o1 end on a net of its own, which gives Cc and C1 apart.
    lines = resonance._logical(netlist_text.splitlines())
    start, end = resonance._core_span(lines)
    form = "extracted" if resonance._is_extracted(lines[start + 1:end]) else "schematic"
    netlist = folder / "miller.spice"
    netlist.write_text(resonance.core_netlist(netlist_text, form,
                                              [*resonance.injection("o1"), *resonance.held("o2")]))
    return resonance.deck(header, netlist.name, "HATBA model bench, o1 admittance with o2 held", held_node="o2")


def transistor_deck(header, netlist, bench, lp):
    # the hd3 or im3 bench on the configured core with its straps, with the shorter records
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if bench == "hd3":
        end = HD3_RECORD_END
        tran = "tran 0.25n 3u 0 0.25n"
    else:
        end = IM3_RECORD_START + 1 / math.gcd(*(round(tone) for tone in IM3_TONES))
        tran = "tran 0.25n 2.2667u 0 0.25n"
    edits = [(".include cells/hatba_core.spice", f".include {header}\n.include {netlist}"),
             (".include cells/", f".include {ROOT}/cells/"),
             (".include benches/", f".include {ROOT}/benches/"),
             (".param lp=0", f".param lp={lp}"),
             (tran, f"tran {TRANSISTOR_STEP:g} {end:.6g} 0 {TRANSISTOR_STEP:g}")]
    for old, new in edits:
        if old not in text:
            raise BenchError(f"benches/{bench}.sp has no line '{old}'")
        text = text.replace(old, new)
    return text


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log(f"running {name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise BenchError(f"ngspice failed on {name}, see {folder / (name + '.log')}")


# fits

def _fit(residual, start, bounds):
    result = least_squares(lambda x: residual(np.exp(x)), np.log(start), bounds=np.log(bounds))
    if not result.success:
        raise BenchError(f"fit did not converge: {result.message}")
    return np.exp(result.x)


def log_residual(model, measured):
    difference = np.log(model) - np.log(measured)
    return np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])


def fit_ota(freq, gain, f_max):
    # A(s) = A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) up to a few times the crossover
    # The zero is fitted as 1/z, so that it may cross into the right half-plane.
    inside = freq <= f_max
    freq, gain = freq[inside], gain[inside]
    a0 = abs(gain[0])
    p1 = float(np.interp(a0 / math.sqrt(2), np.abs(gain)[::-1], freq[::-1]))

    def residual(x):
        a0, p1, p2 = np.exp(x[:3])
        inverse_zero = x[3] / f_max
        zero = 1 / inverse_zero if inverse_zero != 0 else math.inf
        return log_residual(Ota(a0, p1, p2, zero).gain(freq), gain)

    start = [math.log(a0), math.log(p1), math.log(3 * f_max), 0.0]
    bounds = ([math.log(a0 / 3), math.log(p1 / 10), math.log(f_max / 20), -20.0],
              [math.log(a0 * 3), math.log(p1 * 10), math.log(1e12), 20.0])
    result = least_squares(residual, start, bounds=bounds)
    if not result.success:
        raise BenchError(f"fit of A(s) did not converge: {result.message}")
    a0, p1, p2 = np.exp(result.x[:3])
    zero = f_max / result.x[3] if result.x[3] != 0 else math.inf
    return float(a0), float(p1), float(p2), float(zero)


def fit_loop(freq, measured, start, f_cross, span, pair=True):
    # Refine A(s), the divider's pole and, with pair set, the resonant pole pair against the
    # in-loop A, the loop gain and the closed loop together, with the poles held near the
    # crossover, where a lone fit of A trades a pole for a zero. Without the pair, A(s) is the
    # specification's two poles and a zero.
    inside = freq <= span * f_cross
    freq = freq[inside]
    gain, loop, closed = (values[inside] for values in measured)
    ota, divider = start.ota, start.feedback

    lead = math.isfinite(divider.zero_hz)

    def build(x):
        a0, p1, p2, pole = np.exp(x[:4])
        zero = f_cross / x[4] if x[4] != 0 else math.inf
        f0, q = np.exp(x[5:7]) if pair else (math.inf, 0.5)
        feedback_zero = math.exp(x[-1]) if lead else math.inf
        return Amplifier(Ota(a0, p1, p2, zero, ota.slew_v_per_s, f0, q),
                         Feedback(divider.r_source, divider.r_in, divider.r_feedback, pole, feedback_zero),
                         start.stage)

    # the loop gain within an octave of the crossover, which sets the step's tail, counts twice
    near = np.where((freq > f_cross / 2) & (freq < 2 * f_cross), CROSSOVER_WEIGHT, 1.0)
    near = np.concatenate([near, near])

    def residual(x):
        amplifier = build(x)
        return np.concatenate([log_residual(amplifier.ota.gain(freq), gain),
                               near * log_residual(amplifier.loop_gain(freq), loop),
                               log_residual(amplifier.closed_loop(freq), closed)])

    low = [math.log(ota.a0 / 3), math.log(ota.p1_hz / 10), math.log(f_cross / 2), math.log(f_cross), -2.0]
    high = [math.log(ota.a0 * 3), math.log(ota.p1_hz * 10), math.log(30 * f_cross), math.log(100 * f_cross), 2.0]
    inverse_zero = f_cross / ota.z_hz if math.isfinite(ota.z_hz) else 0.0
    pole = divider.pole_hz if math.isfinite(divider.pole_hz) else 10 * f_cross
    guess = [math.log(ota.a0), math.log(ota.p1_hz), math.log(ota.p2_hz), math.log(pole), inverse_zero]
    if pair:
        low += [math.log(f_cross), math.log(0.3)]
        high += [math.log(30 * f_cross), math.log(5)]
        guess += [math.log(4 * f_cross), 0.0]
    if lead:
        # Cf's zero starts where the measured divider puts it and may move by a factor of two
        low.append(math.log(divider.zero_hz / 2))
        high.append(math.log(divider.zero_hz * 2))
        guess.append(math.log(divider.zero_hz))
    guess = [min(max(value, lower + 1e-9), upper - 1e-9) for value, lower, upper in zip(guess, low, high)]
    result = least_squares(residual, guess, bounds=(low, high))
    if not result.success:
        raise BenchError(f"fit of the loop did not converge: {result.message}")
    return build(result.x)


def fit_divider(freq, beta, f_max):
    # beta(s) = beta0 (1 + s/zf) / (1 + s/pf) of the vx divider, read in the loop run as vx
    # over the output, up to f_max
    inside = freq <= f_max
    freq, beta = freq[inside], beta[inside]
    if freq.size < 10 or not np.all(np.isfinite(beta)) or np.any(beta == 0):
        raise BenchError("the divider's response is too short or not finite")

    def residual(x):
        beta0, pole, zero = np.exp(x)
        s = 2j * math.pi * freq
        return log_residual(beta0 * (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole)), beta)

    # start with the zero below the pole and with it above, as a lead and a lag, and keep the better
    bounds = ([math.log(abs(beta[0]) / 2), math.log(f_max / 100), math.log(f_max / 100)],
              [math.log(abs(beta[0]) * 2), math.log(1e12), math.log(1e12)])
    results = [least_squares(residual, [math.log(abs(beta[0])), math.log(pole), math.log(zero)], bounds=bounds)
               for pole, zero in ((f_max, f_max / 3), (f_max / 3, f_max))]
    results = [result for result in results if result.success]
    if not results:
        raise BenchError("fit of the divider did not converge")
    _, pole, zero = np.exp(min(results, key=lambda result: result.cost).x)
    return float(pole), float(zero)


def closed_loop_misfit(amplifier, freq, closed, f_max):
    # worst distance of the model's closed loop from the measured one up to f_max, as a share
    # of the measured DC gain
    inside = freq <= f_max
    return float(np.max(np.abs(amplifier.closed_loop(freq[inside]) - closed[inside])) / abs(closed[0]))


def check_responses(freq, measured, f_max):
    # the fits need finite, non-zero responses on a rising frequency axis that reaches f_max
    freq = np.asarray(freq)
    if freq.ndim != 1 or freq.size < 10 or not np.all(np.isfinite(freq)) or not np.all(np.diff(freq) > 0):
        raise BenchError("the frequency axis is not a rising list of frequencies")
    if not (freq[0] > 0 and freq[-1] >= f_max):
        raise BenchError(f"the frequency axis does not reach {f_max:.4g} Hz")
    for values in measured:
        values = np.asarray(values)
        if values.shape != freq.shape or not np.all(np.isfinite(values)) or np.any(values == 0):
            raise BenchError("a measured response is not finite and non-zero at every frequency")


def fit_form(freq, measured, fixed, f_cross, span, pair):
    # A(s) alone as a start, then the loop, both up to span crossovers, in one form of A(s);
    # fixed carries what the fit leaves alone: the slew rate, the resistors and the stages
    check_responses(freq, measured, span * f_cross)
    a0, p1, p2, z = fit_ota(freq, measured[0], min(span * f_cross, 1e9))
    start = Amplifier(Ota(a0, p1, p2, z, fixed.ota.slew_v_per_s), fixed.feedback, fixed.stage)
    return fit_loop(freq, measured, start, f_cross, span, pair)


def choose_form(freq, measured, fixed, f_cross, span=FIT_SPAN, tolerance=PAIR_TOLERANCE):
    # Fit both forms of A(s) and keep the pole pair only where it is needed (see PAIR_TOLERANCE).
    # Gives whether the pair is kept, both fits and both misfits, each by the pair's presence.
    fits = {pair: fit_form(freq, measured, fixed, f_cross, span, pair) for pair in (False, True)}
    misfits = {pair: closed_loop_misfit(fit, freq, measured[2], span * f_cross) for pair, fit in fits.items()}
    pair = misfits[False] > tolerance and misfits[True] < misfits[False]
    return pair, fits, misfits


def fit_common_mode(freq, loop, f_max):
    # Tcm(s) = T0 / ((1 + s/pc1)(1 + s/pc2))
    inside = freq <= f_max
    freq, loop = freq[inside], loop[inside]
    t0 = abs(loop[0])
    p1 = float(np.interp(t0 / math.sqrt(2), np.abs(loop)[::-1], freq[::-1]))

    def residual(x):
        return log_residual(CommonModeLoop(*x).loop_gain(freq), loop)

    start = [t0, p1, 2 * f_max]
    bounds = ([t0 / 3, p1 / 10, f_max / 20], [t0 * 3, p1 * 10, 1e12])
    return _fit(residual, start, bounds)


def fit_curve(output, node, amplitude=HD3_AMPLITUDE):
    # k1 y + k3 y^3 fitted to the odd part of a node's static curve at y = Y cos(theta), with
    # theta in even steps, so that k3 Y^3 / 4 is the curve's own third harmonic at full scale
    output, node = np.asarray(output, dtype=float), np.asarray(node, dtype=float)
    if output.shape != node.shape or output.size < 10 or not np.all(np.isfinite(output) & np.isfinite(node)):
        raise BenchError("the static sweep is not a finite curve")
    order = np.argsort(output)
    y, v = output[order], node[order]
    if y[0] > -amplitude or y[-1] < amplitude:
        raise BenchError("the static sweep does not cover the output swing")
    theta = (np.arange(STAGE_POINTS) + 0.5) * math.pi / STAGE_POINTS
    points = amplitude * np.cos(theta)
    odd = (np.interp(points, y, v) - np.interp(-points, y, v)) / 2
    terms = np.vstack([points, points ** 3]).T
    (k1, k3), *_ = np.linalg.lstsq(terms, odd, rcond=None)
    return float(k1), float(k3)


def fit_pair(v, current, reach=PAIR_REACH):
    # Gm and the cubic of the pair's differential current, i = Gm (v + k3 v^3 + k5 v^5), over
    # the small-signal range that the loop's error at vx spans near the band edge
    v, current = np.asarray(v, dtype=float), np.asarray(current, dtype=float)
    if v.shape != current.shape or v.size < 20 or not np.all(np.isfinite(v) & np.isfinite(current)):
        raise BenchError("the pair's sweep is not a finite curve")
    inside = np.abs(v) <= reach
    if np.count_nonzero(inside) < 10 or v.min() > -reach or v.max() < reach:
        raise BenchError("the pair's sweep does not cover its small-signal range")
    x = v[inside]
    terms = np.vstack([np.ones_like(x), x, x ** 2, x ** 3, x ** 5]).T
    (_, gm, _, cubic, _), *_ = np.linalg.lstsq(terms, current[inside], rcond=None)
    if not gm > 0:
        raise BenchError(f"the pair's transconductance {gm:.4g} S is not positive")
    return float(gm), float(cubic / gm)


def with_pair(amplifier, k3):
    # the fitted amplifier with its pair's curve held to the measured cubic
    ota = amplifier.ota
    return replace(amplifier, ota=replace(ota, degeneration=degeneration(k3, ota.v_limit)))


def degeneration(k3, v_limit):
    # the degenerated pair's i/IT = u - (1 - rho) u^3 / 3 with u = v / vL, held to the measured cubic
    rho = 1 + 3 * k3 * v_limit ** 2
    if not rho < 1:
        raise BenchError(f"the pair's cubic {k3:.4g} /V^2 does not compress")
    return rho


# measurements on the runs

def differential(vectors, positive, negative):
    return vectors[positive] - vectors[negative]


def slew_rate(t, o2, t_step, span=100e-9, window=1e-9):
    # The steepest dv/dt of o2 over a 1 ns window, which is the rate that the pair's tanh limits.
    # A 20% to 80% average reads low once Cf and the damper round the start of the ramp, and the
    # model then settles late at the fast corners.
    inside = (t >= t_step) & (t <= t_step + span)
    t, o2 = t[inside], o2[inside]
    if t.size < 2 or not np.all(np.isfinite(o2)) or t[-1] - t[0] < 2 * window:
        raise BenchError("the o2 record is too short to read a slew rate")
    steps = 20
    grid = np.arange(t[0], t[-1], window / steps)
    values = np.interp(grid, t, o2)
    return float(np.max(np.abs(values[steps:] - values[:-steps])) / window)


def settle_or_bound(t, v, label):
    try:
        return measure.worst_settling(t, v, STEP_TIMES)[1], True
    except measure.MeasureError as error:
        log(f"{label} step does not settle in its window ({error}), the window is a lower bound")
        return STEP_WINDOW, False


def settle_error(model, transistor):
    # the model's settling time against the transistors', each a (time, settled) pair, in %;
    # against a lower bound the difference is only as good as the bound, and with neither step
    # settled there is nothing to compare, so None
    (t_model, model_settled), (t_transistor, transistor_settled) = model, transistor
    if not (model_settled or transistor_settled):
        return None
    return 100 * abs(t_model - t_transistor) / t_transistor


def model_step(amplifier, t, label="model"):
    # the transistor step's input through the model, on the transistor step's time axis
    times, output = amplifier.transient(lambda time: float(step_input(np.array(time))), STEP_END, t)
    return settle_or_bound(times, output, label)


def step_input(t):
    # differential mixer voltage of the step, with its 1 ns edges
    t = np.asarray(t, dtype=float)
    swing = STEP_HIGH - STEP_LOW
    low = STEP_LOW - STEP_HIGH
    rise = np.clip((t - STEP_TIMES[0]) / 1e-9, 0, 1)
    fall = np.clip((t - STEP_TIMES[1]) / 1e-9, 0, 1)
    return low + 2 * swing * (rise - fall)


def sine_hd3(amplifier, peak=HD3_AMPLITUDE):
    # the hd3 bench's sine through the whole model, the pair's tanh and the stages' curve
    amplitude = peak / amplifier.feedback.ideal_gain
    times = np.arange(0, 3.2e-6, 0.25e-9)
    times, output = amplifier.transient(
        lambda time: amplitude * math.sin(2 * math.pi * HD3_FREQUENCY * time), times[-1], times)
    return measure.hd3_dbc(times, output, HD3_FREQUENCY, periods=10, start=1e-6)


def two_tone_im3(amplifier, tones=IM3_TONES, peak=IM3_AMPLITUDE):
    # The im3 bench levels each tone by its ac run from the mixer, so the model levels each by its
    # own closed loop at that tone rather than by the ideal gain.
    amplitudes = [peak / float(abs(amplifier.closed_loop(tone))) for tone in tones]

    # settle, then record one period of the tones' common frequency
    common = math.gcd(*(round(tone) for tone in tones))
    times = np.arange(math.ceil((IM3_SETTLE + 1 / common) / IM3_STEP) + 1) * IM3_STEP

    def source(time):
        return sum(amplitude * math.sin(2 * math.pi * tone * time) for amplitude, tone in zip(amplitudes, tones))

    times, output = amplifier.transient(source, times[-1], times)
    return measure.im3_dbc(times, output, *tones, start=IM3_SETTLE)


def pair_share(vectors, row):
    # The input-pair block's devices sit under xdut.xin in the leaf core.
    totals = measure._device_totals(vectors)
    own = [name for name in totals if ".xdut.xin." in name]
    if not own:
        raise BenchError("no noise contribution from the input pair block")
    return math.sqrt(sum(float(np.real(vectors[name][row])) ** 2 for name in own))


def levels(static):
    # the pair's gate and drain levels and vcmfb where the static sweep crosses zero input
    middle = int(np.argmin(np.abs(static["v(outp)"].real - static["v(outn)"].real)))
    return tuple(float(value) for value in (
        (static["v(xdut.vxp)"][middle].real + static["v(xdut.vxn)"][middle].real) / 2,
        (static["v(xdut.o1p)"][middle].real + static["v(xdut.o1n)"][middle].real) / 2,
        static["v(xdut.vcmfb)"][middle].real))


def run(folder, header, netlist, temperature, lp="0"):
    # run the decks: the core's loop and step, the leaves' curves and noise, the pair, o1's
    # capacitances, and the transistors' distortion
    leaves = leaf_core()
    simulate(folder, "loop", loop_deck(header, netlist))
    simulate(folder, "step", step_deck(header, netlist))
    simulate(folder, "static", static_deck(header, netlist, leaves))
    simulate(folder, "noise", noise_deck(header, netlist, leaves))
    simulate(folder, "pair", pair_deck(header, netlist, levels(measure.read_wrdata(folder / "static.dat"))))
    simulate(folder, "miller", miller_deck(header, Path(netlist).read_text(), folder))
    (folder / "ac.dat").replace(folder / "miller.dat")
    for bench in ("hd3", "im3"):
        simulate(folder, f"transistor_{bench}", transistor_deck(header, netlist, bench, lp))
    return analyse(folder, temperature)


def analyse(folder, temperature):
    # read the transistor loops
    freq, loops = measure.read_loops(folder / "loop_v.dat", folder / "loop_i.dat")
    transistor = {tag: measure.crossover_and_margin(freq, loops[tag]) for tag in loops}

    # read the OTA and the divider in the differential voltage run
    nodes = measure.read_wrdata(folder / "nodes.dat")
    drv = differential(nodes, "n_vdrvp", "n_vdrvn")
    out = differential(nodes, "n_voutp", "n_voutn")
    vx = differential(nodes, "n_vvxp", "n_vvxn")
    pins = differential(nodes, "n_vinp", "n_vinn")
    o2 = differential(nodes, "n_vo2p", "n_vo2n")
    gain = drv / vx
    beta = -vx / out
    f_cross = transistor["dm"].frequency

    # resistors at 1 kHz, from the mixer's 100 Ohm and the node voltages
    r_source = source_resistance()
    low_in, low_vx, low_out = pins[0].real, vx[0].real, -out[0].real
    r_in = r_source * (low_in - low_vx) / -low_in
    r_feedback = r_in * (low_vx - low_out) / (low_in - low_vx)
    log(f"resistors: source {r_source:.0f}, in {r_in:.1f}, feedback {r_feedback:.1f} Ohm")

    # fit the common-mode loop
    t0, pc1, pc2 = fit_common_mode(freq, loops["cm"], min(3 * transistor["cm"].frequency, 1e9))
    follower = abs(drv[0] / o2[0])

    # read the transistor step and its slew rate
    step = measure.read_wrdata(folder / "step.dat")
    t = step["time"].real
    out_step = step["v(outp)"] - step["v(outn)"]
    o2_step = step["v(xdut.xcore.o2p)"] - step["v(xdut.xcore.o2n)"]
    slew = follower * min(slew_rate(t, o2_step, when) for when in STEP_TIMES)
    transistor_step = settle_or_bound(t, out_step, "transistor")
    t_transistor, transistor_settled = transistor_step

    # read the output stages' static curves and o1's capacitances
    static = measure.read_wrdata(folder / "static.dat")
    static_out = (static["v(outp)"] - static["v(outn)"]).real
    c1, c3 = fit_curve(static_out, (static["v(xdut.o1p)"] - static["v(xdut.o1n)"]).real)
    d1, d3 = fit_curve(static_out, (static["v(xdut.o2p)"] - static["v(xdut.o2n)"]).real)
    miller = resonance.node_figures(measure.read_wrdata(folder / "miller.dat"), "o1")
    if not (miller["c1_pf"] > 0 and miller["cc_pf"] > 0):
        raise BenchError(f"o1's capacitances are not positive: C1 {miller['c1_pf']:.4g} pF, "
                         f"Cc {miller['cc_pf']:.4g} pF")
    stage = OutputStage(c1, c3, d1, d3, miller["c1_pf"] / miller["cc_pf"])
    log(f"stages: o1 {c1:.4g} y + {c3:.4g} y^3, o2 {d1:.4g} y + {d3:.4g} y^3, C1 {miller['c1_pf']:.3g} pF, "
        f"Cc {miller['cc_pf']:.3g} pF")

    # read the pair's curve
    sweep = measure.read_wrdata(folder / "pair.dat")
    gm_pair, k3_pair = fit_pair(2 * sweep["v-sweep"].real, sweep["current"].real)
    log(f"pair: Gm {gm_pair * 1e3:.4g} mS, cubic {k3_pair:.4g} /V^2")

    # fit both forms of A(s) and the divider's pole against the closed loop from the mixer too,
    # and keep the one that the rule of PAIR_TOLERANCE chooses
    closed = measure.read_wrdata(folder / "closed.dat", ["closed"])["closed"]
    # what the fits leave alone; its Ota carries only the slew rate
    divider_pole, divider_zero = fit_divider(freq, beta, min(FIT_SPAN * f_cross, 1e9))
    log(f"divider: pole {divider_pole / 1e6:.1f} MHz, zero {divider_zero / 1e6:.1f} MHz")
    fixed = Amplifier(Ota(1.0, 1.0, math.inf, slew_v_per_s=slew),
                      Feedback(r_source, r_in, r_feedback, divider_pole, divider_zero), stage)
    measured_loop = (gain, loops["dm"], closed)
    pair, forms, misfits = choose_form(freq, measured_loop, fixed, f_cross)
    amplifier = with_pair(forms[pair], k3_pair)
    log(f"closed-loop misfit up to {FIT_SPAN} crossovers: {100 * misfits[False]:.1f}% of the DC gain with two "
        f"poles and a zero, {100 * misfits[True]:.1f}% with the pole pair, so "
        + ("the pair is kept" if pair else "the two-pole form is kept"))
    ota, divider = amplifier.ota, amplifier.feedback
    a0, p1, p2, z, pole = ota.a0, ota.p1_hz, ota.p2_hz, ota.z_hz, divider.pole_hz
    beta0 = abs(beta[0])

    # the model's step at the default span, and at each other span with the same form; the
    # transistor step is the same for all
    steps = {FIT_SPAN: model_step(amplifier, t)}
    for span in SPANS:
        if span == FIT_SPAN:
            continue
        try:
            steps[span] = model_step(with_pair(fit_form(freq, measured_loop, fixed, f_cross, span, pair), k3_pair),
                                     t, f"model at {span} crossovers")
        except (BenchError, ValueError) as error:
            log(f"the fit to {span} crossovers failed ({error}), its settling is not given")

    # refer the pair's share to the OTA's input through the model's noise gain
    noise_vectors = measure.read_wrdata(folder / "noise.dat")
    noise_freq = noise_vectors["frequency"].real
    shares = np.array([pair_share(noise_vectors, row) for row in range(noise_freq.size)])
    noise_gain = np.abs(ota.gain(noise_freq) / (1 + amplifier.loop_gain(noise_freq)))
    ota_nv = shares / noise_gain * 1e9
    noise = Noise(temperature + 273.15, tuple(noise_freq), tuple(ota_nv))
    leaf_noise = float(np.interp(math.log(NOISE_FREQUENCY), np.log(noise_freq),
                                 noise_vectors["inoise_spectrum"].real)) * 1e9
    common_mode = CommonModeLoop(t0, pc1, pc2)
    corner = Corner(amplifier, common_mode, noise)

    # read the transistors' distortion
    hd3_run = measure.read_wrdata(folder / "hd3.dat")
    transistor_hd3 = measure.hd3_dbc(hd3_run["time"].real, (hd3_run["v(outp)"] - hd3_run["v(outn)"]).real,
                                     HD3_FREQUENCY, periods=HD3_PERIODS)
    im3_run = measure.read_wrdata(folder / "im3.dat")
    transistor_im3 = measure.im3_dbc(im3_run["time"].real, (im3_run["v(outp)"] - im3_run["v(outn)"]).real,
                                     *IM3_TONES)

    # predict with the model
    model_hd3 = sine_hd3(amplifier)
    model_im3 = two_tone_im3(amplifier)
    frequencies = grid()
    dm_cross, dm_pm = crossover(frequencies, amplifier.loop_gain(frequencies))
    cm_cross, cm_pm = crossover(frequencies, common_mode.loop_gain(frequencies))
    t_model, model_settled = steps[FIT_SPAN]
    figures = {}
    error = settle_error(steps[FIT_SPAN], transistor_step)
    if error is not None:
        figures["settle_error_pct"] = error
    else:
        log("neither step settles in its window, so settle_error_pct is not given")
    figures.update({
        "pole_pair": int(pair),
        "fit_misfit_pct": 100 * misfits[pair],
        "two_pole_misfit_pct": 100 * misfits[False],
        "pair_misfit_pct": 100 * misfits[True],
    })
    for span, model in sorted(steps.items()):
        error = settle_error(model, transistor_step)
        if error is not None:
            figures[f"settle_error_span{span}_pct"] = error
        figures[f"t_model_span{span}_ns"] = model[0] * 1e9
        figures[f"model_settled_span{span}"] = int(model[1])
    figures.update({
        "t_model_ns": t_model * 1e9,
        "t_transistor_ns": t_transistor * 1e9,
        "transistor_settled": int(transistor_settled),
        "model_settled": int(model_settled),
        "dm_crossover_mhz": dm_cross / 1e6,
        "dm_pm_deg": dm_pm,
        "cm_crossover_mhz": cm_cross / 1e6,
        "cm_pm_deg": cm_pm,
        "bw_mhz": bandwidth(frequencies, amplifier.closed_loop(frequencies)) / 1e6,
        "hd3_dbc": model_hd3,
        "hd3_stage_dbc": 20 * math.log10(amplifier.hd3(HD3_AMPLITUDE, HD3_FREQUENCY)),
        "transistor_hd3_dbc": transistor_hd3,
        "hd3_error_db": abs(model_hd3 - transistor_hd3),
        "im3_dbc": model_im3,
        "transistor_im3_dbc": transistor_im3,
        "im3_error_db": abs(model_im3 - transistor_im3),
        "miller_ratio": stage.miller_ratio,
        "pair_degeneration": amplifier.ota.degeneration,
        "pair_gm_ms": gm_pair * 1e3,
        "noise_nv": float(noise.input_nv(divider, NOISE_FREQUENCY)),
        "slew_v_per_us": slew / 1e6,
        "a0_db": 20 * math.log10(a0),
        "p1_khz": p1 / 1e3,
        "p2_mhz": p2 / 1e6,
        "z_mhz": z / 1e6,
        "f0_mhz": ota.f0_hz / 1e6,
        "q_pair": ota.q,
        "beta0": beta0,
        "beta_pole_mhz": pole / 1e6,
        "beta_zero_mhz": divider.zero_hz / 1e6,
    })
    measured = {
        "dm_crossover_mhz": transistor["dm"].frequency / 1e6,
        "dm_pm_deg": transistor["dm"].phase_margin_deg,
        "cm_crossover_mhz": transistor["cm"].frequency / 1e6,
        "cm_pm_deg": transistor["cm"].phase_margin_deg,
        "leaf_noise_nv": leaf_noise,
    }
    if not math.isclose(beta0, divider.beta0, rel_tol=0.05):
        raise BenchError(f"the divider's fitted beta0 {beta0:.4f} and its resistors' "
                         f"{divider.beta0:.4f} disagree")
    return corner, figures, measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hatba.model_bench")
    parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner_name = os.environ.get("SIGNOFF_CORNER", "")
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set, run it as a signoff command bench", file=sys.stderr)
        return 1

    try:
        corner, figures, measured = run(folder, header, netlist, temperature, os.environ.get("SIGNOFF_LP", "0"))
    except (OSError, BenchError, ModelError, measure.MeasureError, resonance.ResonanceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # keep the parameters for the records
    record = {"corner": corner_name, "parameters": corner.to_dict(),
              "figures": figures, "transistor": measured}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    # a figure that is not a number (the pole pair's frequency where A(s) has none) stays in the record only
    for name, value in list(figures.items()) + [(f"transistor_{key}", value) for key, value in measured.items()]:
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
