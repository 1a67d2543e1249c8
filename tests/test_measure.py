# Tests of the bench measurements

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]

from hatba import measure
from hatba.measure import MeasureError


# Helpers

def write_wrdata(path, columns):
    # write the layout of ngspice wrdata with wr_singlescale and wr_vecnames
    names = []
    data = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(data):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "hatba.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    parsed = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        parsed[name] = float(value)
    return parsed


# ngspice 45 output of "wrdata" for an RC low-pass in ac and in tran
AC_SAMPLE = """\
 frequency       v(b)            v(b)            i(v1)           i(v1)          
 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06 
 3.16227766e+03  9.99605372e-01 -1.98613356e-02 -3.94628383e-07 -1.98613356e-05 
"""
TRAN_SAMPLE = """\
 time            v(b)            i(v1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00 
 2.00000000e-10  2.51277091e-07 -1.25638545e-06 
"""


# File reading

def test_read_wrdata_complex_and_real(tmp_path):
    print("wrdata: a repeated name is one complex vector, real part first")
    ac = tmp_path / "ac.txt"
    ac.write_text(AC_SAMPLE)
    data = measure.read_wrdata(ac)
    assert list(data) == ["frequency", "v(b)", "i(v1)"]
    assert not np.iscomplexobj(data["frequency"])
    assert data["frequency"][1] == pytest.approx(3162.27766)
    assert data["v(b)"][0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert data["i(v1)"][1] == pytest.approx(-3.94628383e-07 - 1.98613356e-05j)

    print("wrdata: transient vectors stay real, names match in any case")
    tran = tmp_path / "tran.txt"
    tran.write_text(TRAN_SAMPLE)
    data = measure.read_wrdata(tran, ["TIME", "v(b)"])
    assert list(data) == ["TIME", "v(b)"]
    assert data["v(b)"][1] == pytest.approx(2.51277091e-07)
    assert not np.iscomplexobj(data["v(b)"])


@pytest.mark.parametrize("name, text, message", [
    ("empty", "", "empty file"),
    ("blank", "\n  \n", "empty file"),
    ("header only", " time  v(b)\n", "no data rows"),
    ("no header", " 0.0  1.0\n 1.0  2.0\n", "no header"),
    ("ragged", " time  v(b)\n 0.0  1.0\n 1.0\n", "1 fields"),
    ("garbled", " time  v(b)\n 0.0  1.0\n 1.0  1.0e-3x\n", "not a number"),
    ("nan", " time  v(b)\n 0.0  1.0\n 1.0  nan\n", "NaN"),
    ("two blocks", " time  v(b)\n 0.0  1.0\n\n 1.0  2.0\n", "blank line"),
    ("repeated name", " time  v(b)  time\n 0.0  1.0  2.0\n", "more than once"),
])
def test_read_wrdata_rejects(tmp_path, name, text, message):
    print(f"wrdata: {name} file must fail")
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    print("wrdata: missing file and missing vector must fail")
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "tran.txt"
    path.write_text(TRAN_SAMPLE)
    with pytest.raises(MeasureError, match="no vector v\\(outp\\)"):
        measure.read_wrdata(path, ["time", "v(outp)"])


# Crossover and phase margin

def log_sweep(start=1e3, stop=10e9, per_decade=40):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def test_single_pole_margin():
    freq = log_sweep()
    gain, pole = 1000.0, 40e3
    loop = gain / (1 + 1j * freq / pole)
    crossover = pole * math.sqrt(gain**2 - 1)
    margin = 180 - math.degrees(math.atan(crossover / pole))
    print(f"single pole: expect {crossover / 1e6:.4f} MHz and {margin:.3f} deg")
    result = measure.crossover_and_margin(freq, loop)
    print(f"single pole: got {result.frequency / 1e6:.4f} MHz and {result.phase_margin_deg:.3f} deg")
    assert result.frequency == pytest.approx(crossover, rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert len(result.crossings) == 1

    print("single pole: |T| at 15 MHz and 1 kHz from the sweep")
    assert measure.magnitude_at(freq, loop, 15e6) == pytest.approx(abs(gain / (1 + 15e6j / pole)), rel=1e-3)
    assert measure.magnitude_at(freq, loop, 1e3) == pytest.approx(abs(loop[0]), rel=1e-12)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.magnitude_at(freq, loop, 100.0)


def test_two_pole_margin():
    freq = log_sweep()
    gain, pole1, pole2 = 1000.0, 40e3, 69.3e6
    loop = gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))

    # solve |T| = 1 as a quadratic in f squared
    a, b = pole1**2, pole2**2
    linear = 1 / a + 1 / b
    square = (-linear + math.sqrt(linear**2 - 4 * (1 - gain**2) / (a * b))) * a * b / 2
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    print(f"two poles: expect {crossover / 1e6:.4f} MHz and {margin:.3f} deg")

    result = measure.crossover_and_margin(freq, loop)
    print(f"two poles: got {result.frequency / 1e6:.4f} MHz and {result.phase_margin_deg:.3f} deg")
    assert result.frequency == pytest.approx(crossover, rel=2e-3)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.1)


def test_margin_rejects():
    freq = log_sweep()
    loop = 1000.0 / (1 + 1j * freq / 40e3)

    print("margin: positive feedback (sign swapped) must fail")
    with pytest.raises(MeasureError, match="not a negative-feedback loop"):
        measure.crossover_and_margin(freq, -loop)

    print("margin: |T| that never crosses 1 must fail")
    with pytest.raises(MeasureError, match="stays above 1"):
        measure.crossover_and_margin(freq[:100], loop[:100])
    with pytest.raises(MeasureError, match="no loop gain"):
        measure.crossover_and_margin(freq, loop / 1e4)

    print("margin: empty and mismatched input must fail")
    with pytest.raises(MeasureError):
        measure.crossover_and_margin([], [])
    with pytest.raises(MeasureError):
        measure.crossover_and_margin(freq, loop[:-1])


def test_margin_flags_multiple_crossings():
    freq = log_sweep(per_decade=200)
    single = 1000.0 / (1 + 1j * freq / 40e3)
    resonance, quality = 200e6, 50.0
    band = (1j * freq / resonance / quality) / (1 - (freq / resonance) ** 2 + 1j * freq / resonance / quality)
    loop = single * (1 + 30 * band)
    result = measure.crossover_and_margin(freq, loop)
    listed = ", ".join(f"{f / 1e6:.1f}" for f in result.crossings)
    print(f"margin: peaking loop crosses at {listed} MHz, the first is returned")
    assert len(result.crossings) == 3
    assert result.frequency == result.crossings[0]
    assert 0.9 * 40e6 < result.frequency < 1.1 * 40e6


# Gain margin

def three_pole_loop(freq, gain=1000.0, poles=(40e3, 50e6, 100e6)):
    loop = np.full(len(freq), gain, complex)
    for pole in poles:
        loop /= 1 + 1j * np.asarray(freq) / pole
    return loop


def test_three_pole_gain_margin():
    freq = log_sweep()
    gain, poles = 1000.0, (40e3, 50e6, 100e6)
    loop = three_pole_loop(freq, gain, poles)

    # the atans sum to 180 deg where x1 + x2 + x3 = x1 x2 x3, so f^2 = p1 p2 + p1 p3 + p2 p3
    p1, p2, p3 = poles
    phase_crossing = math.sqrt(p1 * p2 + p1 * p3 + p2 * p3)
    margin = 20 * math.log10(math.prod(math.hypot(1, phase_crossing / pole) for pole in poles) / gain)
    print(f"three poles: expect {margin:.4f} dB at {phase_crossing / 1e6:.4f} MHz")
    result = measure.gain_margin(freq, loop)
    print(f"three poles: got {result.margin_db:.4f} dB at {result.frequency / 1e6:.4f} MHz")
    assert margin == pytest.approx(11.491, abs=1e-3)
    assert result.margin_db == pytest.approx(margin, abs=0.05)
    assert result.frequency == pytest.approx(phase_crossing, rel=1e-3)
    assert not result.bound
    assert len(result.crossings) == 1

    print("three poles: twice the loop gain takes 6.02 dB off the margin")
    doubled = measure.gain_margin(freq, 2 * loop)
    assert doubled.margin_db == pytest.approx(margin - 20 * math.log10(2), abs=0.05)
    assert doubled.frequency == pytest.approx(phase_crossing, rel=1e-3)


def test_two_pole_gain_margin_is_a_bound():
    freq = log_sweep()
    gain, pole1, pole2 = 1000.0, 40e3, 69.3e6
    loop = gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))

    # the phase only nears -180 deg, so the bound is |T| at the first point past the crossing
    crossover = measure.crossover_and_margin(freq, loop).frequency
    first = freq[freq > crossover][0]
    bound = -20 * math.log10(abs(gain / ((1 + 1j * first / pole1) * (1 + 1j * first / pole2))))
    print(f"two poles: expect the bound {bound:.4f} dB from {first / 1e6:.4f} MHz")
    result = measure.gain_margin(freq, loop)
    print(f"two poles: got {result.margin_db:.4f} dB at {result.frequency / 1e6:.4f} MHz, bound {result.bound}")
    assert result.bound
    assert result.crossings == []
    assert result.frequency == first
    assert result.margin_db == pytest.approx(bound, abs=1e-9)
    assert 0 < result.margin_db < 1


def peaking_loop(freq, centre, q_zero, q_pole):
    # the three-pole loop times a peak of q_pole / q_zero at centre, with its unwrapped phase
    u = np.asarray(freq) / centre
    loop = three_pole_loop(freq) * ((1 - u**2) + 1j * u / q_zero) / ((1 - u**2) + 1j * u / q_pole)
    phase = (-np.degrees(sum(np.arctan(np.asarray(freq) / pole) for pole in (40e3, 50e6, 100e6)))
             + np.degrees(np.arctan2(u / q_zero, 1 - u**2) - np.arctan2(u / q_pole, 1 - u**2)))
    return loop, phase


@pytest.mark.parametrize("centre, q_zero, q_pole, smallest", [
    (200e6, 2, 40, 2),      # the resonance's crossing has the least margin
    (220e6, 2, 30, 0),      # the first crossing has the least margin
])
def test_gain_margin_smallest_of_several(centre, q_zero, q_pole, smallest):
    freq = log_sweep(per_decade=1000)
    loop, phase = peaking_loop(freq, centre, q_zero, q_pole)
    assert np.allclose(np.degrees(np.unwrap(np.angle(loop))), phase)

    # find the crossings of the analytic phase by root finding
    sign = np.sign(phase + 180)
    expected = []
    for k in np.flatnonzero(sign[:-1] != sign[1:]):
        at = brentq(lambda f: peaking_loop(np.array([f]), centre, q_zero, q_pole)[1][0] + 180,
                    freq[k], freq[k + 1], xtol=1e-3)
        expected.append((at, -20 * math.log10(abs(peaking_loop(np.array([at]), centre, q_zero, q_pole)[0][0]))))
    print("several crossings: expect " + ", ".join(f"{m:.3f} dB at {f / 1e6:.3f} MHz" for f, m in expected))
    result = measure.gain_margin(freq, loop)
    print("several crossings: got " + ", ".join(f"{m:.3f} dB at {f / 1e6:.3f} MHz" for f, m in result.crossings))
    assert len(expected) == 3 and len(result.crossings) == 3
    for (got_f, got_m), (want_f, want_m) in zip(result.crossings, expected):
        assert got_f == pytest.approx(want_f, rel=1e-3)
        assert got_m == pytest.approx(want_m, abs=0.05)
    others = [margin for k, (_, margin) in enumerate(expected) if k != smallest]
    assert min(others) - expected[smallest][1] > 1
    assert result.margin_db == pytest.approx(expected[smallest][1], abs=0.05)
    assert result.frequency == pytest.approx(expected[smallest][0], rel=1e-3)
    assert not result.bound


def test_gain_margin_at_minus_540():
    # two all-pass sections take the three-pole loop's phase past -180 and then -540 deg
    # without touching |T|, so both crossings count and the first, at the larger |T|, wins
    freq = log_sweep(per_decade=200)
    zero = 1e9
    allpass = ((1 - 1j * freq / zero) / (1 + 1j * freq / zero)) ** 2
    loop = three_pole_loop(freq) * allpass

    def phase(f, level):
        return -math.degrees(sum(math.atan(f / pole) for pole in (40e3, 50e6, 100e6))
                             + 4 * math.atan(f / zero)) - level
    expected = []
    for level, low, high in ((-180, 1e7, 1e8), (-540, 1e9, 1e10)):
        at = brentq(phase, low, high, args=(level,))
        expected.append((at, -20 * math.log10(abs(three_pole_loop([at])[0]))))
    print("-540 deg: expect " + ", ".join(f"{m:.3f} dB at {f / 1e6:.2f} MHz" for f, m in expected))
    result = measure.gain_margin(freq, loop)
    print("-540 deg: got " + ", ".join(f"{m:.3f} dB at {f / 1e6:.2f} MHz" for f, m in result.crossings))
    assert len(result.crossings) == 2
    for (got_f, got_m), (want_f, want_m) in zip(result.crossings, expected):
        assert got_f == pytest.approx(want_f, rel=1e-3)
        assert got_m == pytest.approx(want_m, abs=0.05)
    assert result.margin_db == pytest.approx(expected[0][1], abs=0.05)


def conditional_loop(freq):
    # three poles at 10 kHz take the phase past -180 deg while |T| is large, two zeros at 1 MHz
    # bring it back before the unity crossing, and poles at 500 MHz and 1 GHz take it past again
    s = 1j * np.asarray(freq)
    return 1e8 * (1 + s / 1e6) ** 2 / ((1 + s / 1e4) ** 3 * (1 + s / 500e6) * (1 + s / 1e9))


def test_gain_margin_ignores_crossings_below_unity():
    freq = log_sweep(per_decade=200)
    loop = conditional_loop(freq)
    unity = measure.crossover_and_margin(freq, loop).frequency

    # the phase is -3 atan(f/10k) + 2 atan(f/1M) - atan(f/500M) - atan(f/1G)
    def phase(f):
        return math.degrees(2 * math.atan(f / 1e6) - 3 * math.atan(f / 1e4) - math.atan(f / 500e6)
                            - math.atan(f / 1e9)) + 180
    above = brentq(phase, 2 * unity, 10e9)
    margin = -20 * math.log10(abs(conditional_loop([above])[0]))
    below = [brentq(phase, 1e4, 1e5), brentq(phase, 1e5, unity)]
    print(f"conditional loop: |T| is {', '.join(f'{abs(conditional_loop([f])[0]):.0f}' for f in below)} "
          f"at the crossings below {unity / 1e6:.1f} MHz; expect {margin:.3f} dB at {above / 1e6:.2f} MHz")
    result = measure.gain_margin(freq, loop)
    print(f"conditional loop: got {result.margin_db:.3f} dB at {result.frequency / 1e6:.2f} MHz")
    assert [f for f, _ in result.crossings] == pytest.approx([above], rel=1e-3)
    assert result.margin_db == pytest.approx(margin, abs=0.05)
    assert margin > 5


def test_gain_margin_rejects():
    freq = log_sweep()
    loop = three_pole_loop(freq)

    print("gain margin: positive feedback, no loop gain and a loop that never crosses 1 fail")
    with pytest.raises(MeasureError, match="not a negative-feedback loop"):
        measure.gain_margin(freq, -loop)
    with pytest.raises(MeasureError, match="no loop gain"):
        measure.gain_margin(freq, loop / 1e4)
    with pytest.raises(MeasureError, match="stays above 1"):
        measure.gain_margin(freq[:100], loop[:100])

    print("gain margin: lengths, NaN and unsorted frequency fail")
    with pytest.raises(MeasureError, match="lengths differ"):
        measure.gain_margin(freq, loop[:-1])
    garbled = loop.copy()
    garbled[200] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.gain_margin(freq, garbled)
    with pytest.raises(MeasureError, match="NaN"):
        measure.gain_margin(np.where(freq == freq[5], np.nan, freq), loop)
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.gain_margin(freq[::-1], loop[::-1])
    swapped = freq.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.gain_margin(swapped, loop)
    with pytest.raises(MeasureError):
        measure.gain_margin([], [])
    zero = loop.copy()
    zero[-1] = 0
    with pytest.raises(MeasureError, match="zero"):
        measure.gain_margin(freq, zero)


# Tian probe on a linear fully differential circuit

NODES = ["ep", "en", "drvp", "drvn", "outp", "outn", "vxp", "vxn"]
SOURCES = ["eip", "ein", "vinjp", "vinjn"]


def differential_gain(s):
    return 3000 / ((1 + s / (2 * math.pi * 30e3)) * (1 + s / (2 * math.pi * 800e6)))


def common_gain(s):
    return 300 / ((1 + s / (2 * math.pi * 200e3)) * (1 + s / (2 * math.pi * 300e6)))


def solve_circuit(freq, vinj=(0, 0), iinj=(0, 0), forced=None):
    # Solve the small-signal circuit by modified nodal analysis. Each side has a driver source
    # e behind 1 kOhm to drv, 0.3 pF on drv, the probe from drv to out, 1 pF and 5 kOhm on out,
    # 2 kOhm from out to vx, and 1.1 kOhm with 0.2 pF from vx to ground. The drivers are
    # e = -Ad (vxp - vxn)/2 -/+ ... - Ac (outp + outn)/2, or the forced values when given.
    s = 2j * math.pi * freq
    index = {name: k for k, name in enumerate(NODES + SOURCES)}
    matrix = np.zeros((len(index), len(index)), complex)
    rhs = np.zeros(len(index), complex)

    def admittance(a, b, y):
        matrix[index[a], index[a]] += y
        if b is not None:
            matrix[index[b], index[b]] += y
            matrix[index[a], index[b]] -= y
            matrix[index[b], index[a]] -= y

    def branch(source, plus, minus):
        # the branch current enters the + node's source terminal, as ngspice counts i(v)
        matrix[index[plus], index[source]] += 1
        matrix[index[source], index[plus]] += 1
        if minus is not None:
            matrix[index[minus], index[source]] -= 1
            matrix[index[source], index[minus]] -= 1

    # add passive parts
    for side in "pn":
        admittance("e" + side, "drv" + side, 1 / 1e3)
        admittance("drv" + side, None, s * 0.3e-12)
        admittance("out" + side, None, s * 1e-12 + 1 / 5e3)
        admittance("out" + side, "vx" + side, 1 / 2e3)
        admittance("vx" + side, None, 1 / 1.1e3 + s * 0.2e-12)

    # add drivers and probes
    for k, side in enumerate("pn"):
        source = "ei" + side
        branch(source, "e" + side, None)
        if forced is None:
            sign = 1 if side == "p" else -1
            row = index[source]
            for node, weight in (("vxp", 1), ("vxn", -1)):
                matrix[row, index[node]] += sign * differential_gain(s) * weight / 2
            for node in ("outp", "outn"):
                matrix[row, index[node]] += common_gain(s) / 2
        else:
            rhs[index[source]] = forced[k]
        branch("vinj" + side, "drv" + side, "out" + side)
        rhs[index["vinj" + side]] = vinj[k]
        rhs[index["drv" + side]] += iinj[k]

    solution = np.linalg.solve(matrix, rhs)
    return {name: solution[k] for name, k in index.items()}


def sweep_circuit(freq, **kwargs):
    points = [solve_circuit(f, **kwargs) for f in freq]
    return {name: np.array([point[name] for point in points]) for name in points[0]}


def probe_runs(freq):
    # four runs: dm and cm, each with voltage then current injection
    runs = {}
    for mode, sign in (("dm", -1), ("cm", 1)):
        runs[mode] = (sweep_circuit(freq, vinj=(1, sign)), sweep_circuit(freq, iinj=(1, sign)))
    return runs


def return_ratio(freq, mode):
    # replace both drivers by the test excitation and read what the controlled parts return
    sign = -1 if mode == "dm" else 1
    point = sweep_circuit(freq, forced=(1, sign))
    s = 2j * math.pi * freq
    if mode == "dm":
        return differential_gain(s) * (point["vxp"] - point["vxn"]) / 2
    return common_gain(s) * (point["outp"] + point["outn"]) / 2


def test_tian_matches_return_ratio():
    freq = log_sweep(per_decade=20)
    runs = probe_runs(freq)
    for mode in ("dm", "cm"):
        voltage_run, current_run = runs[mode]
        loop = measure.loop_gain_fd(
            mode,
            (voltage_run["drvp"], voltage_run["drvn"]), (voltage_run["vinjp"], voltage_run["vinjn"]),
            (current_run["drvp"], current_run["drvn"]), (current_run["vinjp"], current_run["vinjn"]))
        reference = return_ratio(freq, mode)
        error = np.max(np.abs(loop / reference - 1))
        print(f"tian {mode}: largest relative error against the return ratio {error:.2e}")
        assert error < 1e-9

        result = measure.crossover_and_margin(freq, loop)
        expected = measure.crossover_and_margin(freq, reference)
        print(f"tian {mode}: {result.frequency / 1e6:.2f} MHz, {result.phase_margin_deg:.2f} deg")
        assert result.phase_margin_deg == pytest.approx(expected.phase_margin_deg, abs=1e-6)

        # show that the voltage run alone misses, so the current run matters
        v1 = measure.combine_sides(voltage_run["drvp"], voltage_run["drvn"], mode)
        voltage_only = measure.crossover_and_margin(freq, v1 / (1 - v1))
        print(f"tian {mode}: voltage injection alone gives {voltage_only.frequency / 1e6:.2f} MHz, "
              f"{voltage_only.phase_margin_deg:.2f} deg")
        assert abs(voltage_only.phase_margin_deg - expected.phase_margin_deg) > 10

    print("tian: dm and cm loops differ, so a swapped mode would show")
    dm = measure.crossover_and_margin(freq, return_ratio(freq, "dm"))
    cm = measure.crossover_and_margin(freq, return_ratio(freq, "cm"))
    assert abs(dm.frequency / cm.frequency - 1) > 0.2


def test_tian_unit_amplitudes():
    print("tian: injection amplitudes other than 1 are normalised")
    freq = log_sweep(per_decade=5)
    voltage_run, current_run = sweep_circuit(freq, vinj=(1, 0)), sweep_circuit(freq, iinj=(1, 0))
    plain = measure.loop_gain_tian(voltage_run["drvp"], voltage_run["vinjp"],
                                   current_run["drvp"], current_run["vinjp"])
    scaled = measure.loop_gain_tian(0.1 * voltage_run["drvp"], 0.1 * voltage_run["vinjp"],
                                    1e-3 * current_run["drvp"], 1e-3 * current_run["vinjp"],
                                    v_amp=0.1, i_amp=1e-3)
    assert np.allclose(plain, scaled, rtol=1e-12)
    with pytest.raises(MeasureError, match="dm or cm"):
        measure.combine_sides(voltage_run["drvp"], voltage_run["drvn"], "sm")


def test_loop_command(tmp_path):
    freq = log_sweep(per_decade=20)
    runs = probe_runs(freq)
    files = []
    for run, name in ((0, "loop_v.txt"), (1, "loop_i.txt")):
        columns = {"frequency": freq}
        for mode in ("dm", "cm"):
            point = runs[mode][run]
            columns.update({f"{mode}_vp": point["drvp"], f"{mode}_vn": point["drvn"],
                            f"{mode}_ip": point["vinjp"], f"{mode}_in": point["vinjn"]})
        files.append(write_wrdata(tmp_path / name, columns))

    print("loop command: figures against the return ratio by definition")
    done = run_cli("loop", *files)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    printed = figures(done.stdout)
    assert list(printed) == ["dm_pm_deg", "cm_pm_deg", "dm_crossover_mhz", "cm_crossover_mhz",
                             "t15_mag", "t1k_db", "dm_gm_db", "cm_gm_db", "dm_gm_mhz", "cm_gm_mhz"]
    dm_loop, cm_loop = return_ratio(freq, "dm"), return_ratio(freq, "cm")
    dm = measure.crossover_and_margin(freq, dm_loop)
    cm = measure.crossover_and_margin(freq, cm_loop)
    assert printed["dm_pm_deg"] == pytest.approx(dm.phase_margin_deg, abs=1e-3)
    assert printed["cm_pm_deg"] == pytest.approx(cm.phase_margin_deg, abs=1e-3)
    assert printed["dm_crossover_mhz"] == pytest.approx(dm.frequency / 1e6, rel=1e-5)
    assert printed["cm_crossover_mhz"] == pytest.approx(cm.frequency / 1e6, rel=1e-5)
    assert printed["t15_mag"] == pytest.approx(measure.magnitude_at(freq, dm_loop, 15e6), rel=1e-5)
    assert printed["t1k_db"] == pytest.approx(20 * math.log10(abs(dm_loop[0])), abs=1e-4)
    for mode, loop in (("dm", dm_loop), ("cm", cm_loop)):
        margin = measure.gain_margin(freq, loop)
        assert not margin.bound
        assert printed[f"{mode}_gm_db"] == pytest.approx(margin.margin_db, abs=1e-4)
        assert printed[f"{mode}_gm_mhz"] == pytest.approx(margin.frequency / 1e6, rel=1e-5)
    assert printed["dm_gm_db"] != pytest.approx(printed["cm_gm_db"], abs=1)

    print("loop command: missing file and missing column fail with no figure")
    done = run_cli("loop", files[0], tmp_path / "absent.txt")
    assert done.returncode != 0 and done.stdout == "" and "no such file" in done.stderr
    done = run_cli("loop", *files, "--v-p", "{mode}_vx")
    assert done.returncode != 0 and done.stdout == "" and "no vector dm_vx" in done.stderr


# Closed-loop rise

def second_order(freq, centre, quality, far_pole):
    u = np.asarray(freq) / centre
    return 2 / ((1 - u**2 + 1j * u / quality) * (1 + 1j * np.asarray(freq) / far_pole))


def test_rise_of_a_peak():
    freq = log_sweep(stop=1e9, per_decade=200)
    centre, quality = 100e6, 1.5
    response = second_order(freq, centre, quality, 100 * centre)

    # |H| climbs from its level at DC (the first point) to Q / sqrt(1 - 1/(4 Q^2))
    peak = quality / math.sqrt(1 - 1 / (4 * quality**2))
    rise = 20 * math.log10(peak)
    at = centre * math.sqrt(1 - 1 / (2 * quality**2))
    print(f"peak: expect {rise:.4f} dB at {at / 1e6:.3f} MHz")
    result = measure.closed_loop_rise(freq, response)
    print(f"peak: got {result.rise_db:.4f} dB at {result.frequency / 1e6:.3f} MHz, "
          f"from {result.trough_frequency:.4g} Hz")
    assert rise == pytest.approx(4.034, abs=1e-3)
    assert result.rise_db == pytest.approx(rise, abs=0.01)
    assert result.frequency == pytest.approx(at, rel=0.01)
    assert result.trough_frequency == freq[0]


def test_rise_of_a_first_order_response():
    freq = log_sweep(stop=1e9, per_decade=50)
    result = measure.closed_loop_rise(freq, 2 / (1 + 1j * freq / 50e6))
    print(f"first order: rise {result.rise_db:.3g} dB")
    assert result.rise_db == pytest.approx(0, abs=1e-6)
    assert result.rise_db >= 0
    assert result.frequency == freq[0]


def piecewise_response(points, per_decade=100):
    # |H| straight in dB over log frequency between (frequency, dB) points, each point sampled
    freq = np.unique(np.concatenate((log_sweep(stop=1e9, per_decade=per_decade), [f for f, _ in points])))
    level = np.interp(np.log(freq), np.log([f for f, _ in points]), [db for _, db in points])
    return freq, 10 ** (level / 20) * np.exp(-1j * freq / 1e8)


# falls to -2 dB, climbs to -0.5, falls to -4, climbs to -1, then falls fast
SMALL_FIRST = [(1e3, 0), (10e6, 0), (50e6, -2), (80e6, -0.5), (120e6, -4), (180e6, -1), (1e9, -30)]
LARGE_FIRST = [(1e3, 0), (10e6, 0), (50e6, -2), (80e6, 1), (120e6, -4), (180e6, -2.5), (1e9, -30)]


@pytest.mark.parametrize("points, rise, top, trough", [
    (SMALL_FIRST, 3.0, 180e6, 120e6),
    (LARGE_FIRST, 3.0, 80e6, 50e6),
])
def test_rise_larger_bump_wins(points, rise, top, trough):
    freq, response = piecewise_response(points)
    result = measure.closed_loop_rise(freq, response)
    print(f"two bumps: got {result.rise_db:.4f} dB at {result.frequency / 1e6:.1f} MHz "
          f"from {result.trough_frequency / 1e6:.1f} MHz, expect {rise} dB at {top / 1e6:.0f} MHz")
    assert result.rise_db == pytest.approx(rise, abs=1e-9)
    assert result.frequency == pytest.approx(top, rel=1e-12)
    assert result.trough_frequency == pytest.approx(trough, rel=1e-12)


def test_rise_stops_at_f_max():
    freq, response = piecewise_response(SMALL_FIRST)
    print("f_max: only the first, smaller bump lies below 100 MHz")
    result = measure.closed_loop_rise(freq, response, f_max=100e6)
    assert result.rise_db == pytest.approx(1.5, abs=1e-9)
    assert result.frequency == pytest.approx(80e6, rel=1e-12)
    with pytest.raises(MeasureError, match="below the sweep"):
        measure.closed_loop_rise(freq, response, f_max=100.0)


def test_rise_rejects():
    freq, response = piecewise_response(SMALL_FIRST)
    print("rise: lengths, NaN, unsorted frequency and a zero fail")
    with pytest.raises(MeasureError, match="lengths differ"):
        measure.closed_loop_rise(freq[:-1], response)
    garbled = response.copy()
    garbled[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.closed_loop_rise(freq, garbled)
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.closed_loop_rise(freq[::-1], response[::-1])
    swapped = freq.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.closed_loop_rise(swapped, response)
    zero = response.copy()
    zero[10] = 0
    with pytest.raises(MeasureError, match="zero"):
        measure.closed_loop_rise(freq, zero)
    with pytest.raises(MeasureError):
        measure.closed_loop_rise([], [])


def test_rise_command(tmp_path):
    freq, response = piecewise_response(SMALL_FIRST)
    path = write_wrdata(tmp_path / "ac.dat", {"frequency": freq, "closed_loop": response,
                                              "open_loop": 1000 * response})
    print("rise command: the larger bump, 3 dB at 180 MHz")
    done = run_cli("rise", path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    printed = figures(done.stdout)
    assert list(printed) == ["closed_loop_rise_db", "rise_mhz"]
    assert printed["closed_loop_rise_db"] == pytest.approx(3.0, abs=1e-5)
    assert printed["rise_mhz"] == pytest.approx(180, rel=1e-5)
    done = run_cli("rise", path, "--f-max", "100e6")
    assert figures(done.stdout)["closed_loop_rise_db"] == pytest.approx(1.5, abs=1e-5)

    print("rise command: a missing column and a NaN fail with no figure")
    done = run_cli("rise", path, "--column", "closed")
    assert done.returncode != 0 and done.stdout == "" and "no vector closed" in done.stderr
    text = path.read_text().splitlines()
    fields = text[5].split()
    fields[1] = "nan"
    text[5] = " " + " ".join(fields)
    path.write_text("\n".join(text) + "\n")
    done = run_cli("rise", path)
    assert done.returncode != 0 and done.stdout == "" and "NaN" in done.stderr


def write_loop_files(folder, freq, loops):
    # probe files whose Tian loop gain is the given T of each mode: with no probe currents,
    # x is the voltage run's v1 and T = x/(1 - x), so v1 = T/(1 + T)
    files = []
    for run, name in ((0, "loop_v.txt"), (1, "loop_i.txt")):
        columns = {"frequency": freq}
        for mode, loop in loops.items():
            v1 = loop / (1 + loop) if run == 0 else np.zeros_like(loop)
            other = -v1 if mode == "dm" else v1
            columns.update({f"{mode}_vp": v1, f"{mode}_vn": other,
                            f"{mode}_ip": np.zeros_like(loop), f"{mode}_in": np.zeros_like(loop)})
        files.append(write_wrdata(folder / name, columns))
    return files


def test_loop_command_gain_margin_bound(tmp_path):
    freq = log_sweep(per_decade=40)
    two_pole = 1000.0 / ((1 + 1j * freq / 40e3) * (1 + 1j * freq / 69.3e6))
    loops = {"dm": three_pole_loop(freq), "cm": two_pole}
    files = write_loop_files(tmp_path, freq, loops)
    print("loop command: a cm loop whose phase never reaches -180 deg prints the bound and no frequency")
    done = run_cli("loop", *files)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    printed = figures(done.stdout)
    assert list(printed)[-3:] == ["dm_gm_db", "cm_gm_db", "dm_gm_mhz"]
    assert printed["dm_gm_db"] == pytest.approx(11.491, abs=0.05)
    assert printed["dm_gm_mhz"] == pytest.approx(70.753, rel=1e-3)
    bound = measure.gain_margin(freq, two_pole)
    assert bound.bound
    assert printed["cm_gm_db"] == pytest.approx(bound.margin_db, abs=1e-5)
    assert "cm_gm_db is a bound" in done.stderr and "dm_gm_db" not in done.stderr
    assert "=" not in done.stderr and "error" not in done.stderr.lower()


# Settling

def step_record(times, level, steps):
    # build an exponential response to each (start, size, tau, delay) step
    signal = np.full_like(times, level)
    for start, size, tau, delay in steps:
        moving = times >= start + delay
        signal[moving] += size * (1 - np.exp(-(times[moving] - start - delay) / tau))
    return signal


def test_settling_exponential():
    rng = np.random.default_rng(7)
    times = np.sort(np.concatenate(([0.0, 400e-9], rng.uniform(0, 400e-9, 30000))))
    tau = 8e-9
    signal = step_record(times, 0.3, [(20e-9, 0.8, tau, 0.0)])
    expected = tau * math.log(1000)
    result = measure.settling_time(times, signal, 20e-9)
    print(f"settle: rising 0.8 V, tau 8 ns, expect {expected * 1e9:.3f} ns, got {result * 1e9:.3f} ns")
    assert result == pytest.approx(expected, abs=0.05e-9)

    print("settle: 1% band settles at tau ln(100)")
    assert measure.settling_time(times, signal, 20e-9, band=1e-2) == pytest.approx(
        tau * math.log(100), abs=0.05e-9)

    print("settle: time counts from the step, including a 3 ns delay")
    delayed = step_record(times, 0.3, [(20e-9, -0.8, tau, 3e-9)])
    assert measure.settling_time(times, delayed, 20e-9) == pytest.approx(expected + 3e-9, abs=0.05e-9)


@pytest.mark.parametrize("rise_tau, fall_tau, slower", [(8e-9, 5e-9, "rising"), (5e-9, 8e-9, "falling")])
def test_worst_settling(rise_tau, fall_tau, slower):
    times = np.linspace(0, 400e-9, 40001)
    signal = step_record(times, 0.3, [(20e-9, 0.8, rise_tau, 0.0), (220e-9, -0.8, fall_tau, 0.0)])
    label, duration = measure.worst_settling(times, signal, [20e-9, 220e-9])
    expected = max(rise_tau, fall_tau) * math.log(1000)
    print(f"worst settle: {label}, {duration * 1e9:.3f} ns, expect {slower} at {expected * 1e9:.3f} ns")
    assert label.startswith(slower)
    assert duration == pytest.approx(expected, abs=0.02e-9)


def test_settling_rejects():
    times = np.linspace(0, 400e-9, 4001)

    print("settle: a response still moving at the end must fail")
    slow = step_record(times, 0.3, [(20e-9, 0.8, 100e-9, 0.0)])
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(times, slow, 20e-9)

    print("settle: a missing step must fail")
    with pytest.raises(MeasureError, match="below"):
        measure.settling_time(times, np.full_like(times, 0.7), 20e-9, min_step=0.1)

    print("settle: a step outside the record and empty input must fail")
    fast = step_record(times, 0.3, [(20e-9, 0.8, 5e-9, 0.0)])
    with pytest.raises(MeasureError, match="do not fit"):
        measure.settling_time(times, fast, 500e-9)
    with pytest.raises(MeasureError):
        measure.settling_time([], [], 20e-9)
    with pytest.raises(MeasureError, match="no step times"):
        measure.worst_settling(times, fast, [])


def test_settle_command(tmp_path):
    times = np.linspace(0, 400e-9, 40001)
    differential = step_record(times, -0.4, [(20e-9, 0.8, 8e-9, 0.0), (220e-9, -0.8, 5e-9, 0.0)])
    path = write_wrdata(tmp_path / "settle.txt", {"time": times, "v(outp)": 0.7 + differential / 2,
                                                  "v(outn)": 0.7 - differential / 2})
    print("settle command: worst of both steps in ns")
    done = run_cli("settle", path, "--steps", "20e-9,220e-9", "--cm")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    printed = figures(done.stdout)
    assert printed["t_settle_ns"] == pytest.approx(8 * math.log(1000), abs=0.02)
    assert printed["out_cm_v"] == pytest.approx(0.7, abs=1e-6)

    print("settle command: garbled file fails with no figure")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-08", "e-O8", 1))
    done = run_cli("settle", garbled, "--steps", "20e-9,220e-9")
    assert done.returncode != 0 and done.stdout == "" and "not a number" in done.stderr


# Overdrive slew and recovery

def overdrive_record(times, slope=0.1e9, tau=8e-9):
    # ramp from -0.8 to 0.8 V at 20 ns, then decay to 0.4 V from 150 ns
    signal = np.clip(-0.8 + slope * (times - 20e-9), -0.8, 0.8)
    signal[times < 20e-9] = -0.8
    released = times >= 150e-9
    signal[released] = 0.4 + 0.4 * np.exp(-(times[released] - 150e-9) / tau)
    return signal


def test_slew_known_ramp():
    times = np.linspace(0, 300e-9, 6001)
    for slope in (0.1e9, 0.04e9):
        rate, swing = measure.slew_rate(times, overdrive_record(times, slope), 20e-9, 150e-9)
        print(f"slew: ramp of {slope / 1e6:g} V/us, got {rate / 1e6:.4f} V/us over {swing:.4f} V")
        assert rate == pytest.approx(slope, rel=1e-6)
        assert swing == pytest.approx(1.6, rel=1e-9)

    print("slew: a falling ramp gives the same positive rate")
    rate, _ = measure.slew_rate(times, -overdrive_record(times), 20e-9, 150e-9)
    assert rate == pytest.approx(0.1e9, rel=1e-6)


def test_recovery_known_exponential():
    times = np.linspace(0, 300e-9, 6001)
    for tau in (5e-9, 8e-9):
        expected = tau * math.log(0.4 / (1e-3 * 0.4))
        result = measure.recovery_time(times, overdrive_record(times, tau=tau), 150e-9)
        print(f"recovery: tau {tau * 1e9:g} ns, expect {expected * 1e9:.3f} ns, got {result * 1e9:.3f} ns")
        assert result == pytest.approx(expected, abs=0.02e-9)

    print("recovery: 1% band of the final output recovers at tau ln(100)")
    result = measure.recovery_time(times, overdrive_record(times), 150e-9, band=1e-2)
    assert result == pytest.approx(8e-9 * math.log(100), abs=0.02e-9)


def test_overdrive_rejects():
    times = np.linspace(0, 300e-9, 6001)

    print("slew: a missing step must fail")
    with pytest.raises(MeasureError, match="below"):
        measure.slew_rate(times, np.full_like(times, 0.4), 20e-9, 150e-9)

    print("recovery: a response still moving at the end must fail")
    with pytest.raises(MeasureError, match="never recovers"):
        measure.recovery_time(times, overdrive_record(times, tau=100e-9), 150e-9)

    print("recovery: an output already at its final value must fail")
    with pytest.raises(MeasureError, match="no overdrive"):
        measure.recovery_time(times, np.full_like(times, 0.4), 150e-9)

    print("recovery: a final output of zero must fail")
    with pytest.raises(MeasureError, match="zero"):
        measure.recovery_time(times, np.where(times < 150e-9, 0.8, 0.0), 150e-9)

    print("slew and recovery: windows outside the record and empty input must fail")
    with pytest.raises(MeasureError, match="does not fit"):
        measure.slew_rate(times, overdrive_record(times), 20e-9, 400e-9)
    with pytest.raises(MeasureError, match="does not fit"):
        measure.recovery_time(times, overdrive_record(times), 350e-9)
    with pytest.raises(MeasureError):
        measure.slew_rate([], [], 20e-9)
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.recovery_time(times[::-1], overdrive_record(times), 150e-9)


def test_slew_command(tmp_path):
    times = np.linspace(0, 300e-9, 6001)
    differential = overdrive_record(times)
    path = write_wrdata(tmp_path / "slew.txt", {"time": times, "v(outp)": 0.7 + differential / 2,
                                                "v(outn)": 0.7 - differential / 2})
    print("slew command: rate in V/us and recovery in ns")
    done = run_cli("slew", path, "--step", "20e-9", "--release", "150e-9")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    printed = figures(done.stdout)
    assert printed["slew_v_per_us"] == pytest.approx(100, rel=1e-5)
    assert printed["swing_v"] == pytest.approx(1.6, rel=1e-5)
    assert printed["recovery_ns"] == pytest.approx(8 * math.log(1000), abs=0.02)

    print("slew command: a release before the step fails")
    done = run_cli("slew", path, "--step", "150e-9", "--release", "20e-9")
    assert done.returncode != 0 and done.stdout == "" and "must come before" in done.stderr

    print("slew command: garbled and missing records fail with no figure")
    done = run_cli("slew", ROOT / "tests/cases/slew_garbled.dat", "--step", "20e-9", "--release", "150e-9")
    assert done.returncode != 0 and done.stdout == "" and "not a number" in done.stderr
    done = run_cli("slew", tmp_path / "absent.dat", "--step", "20e-9", "--release", "150e-9")
    assert done.returncode != 0 and done.stdout == "" and "no such file" in done.stderr


# Harmonics

def distorted_sine(times, f0):
    phase = 2 * math.pi * f0 * times
    return (0.7 + 0.4 * np.sin(phase + 0.3) + 0.4 * 10 ** (-70 / 20) * np.sin(2 * phase + 0.5)
            + 0.4e-3 * np.sin(3 * phase + 1.1))


def test_hd3_known_harmonics():
    f0 = 5e6
    times = np.arange(1601) * 1e-9
    signal = distorted_sine(times, f0)
    result = measure.harmonic_distortion(times, signal, f0, periods=4, start=400e-9)
    print(f"hd3: expect -60 dBc, -70 dBc hd2, 0.4 V; got {result.hd3_dbc:.4f}, "
          f"{result.hd2_dbc:.4f}, {result.fundamental:.6f}")
    assert result.hd3_dbc == pytest.approx(-60.0, abs=1e-6)
    assert result.hd2_dbc == pytest.approx(-70.0, abs=1e-5)
    assert result.fundamental == pytest.approx(0.4, rel=1e-9)

    print("hd3: default window is the last periods of the record")
    assert measure.hd3_dbc(times, signal, f0) == pytest.approx(-60.0, abs=1e-6)

    print("hd3: non-uniform grid is resampled linearly")
    rng = np.random.default_rng(11)
    uneven = np.sort(np.concatenate(([0.0, 1600e-9], rng.uniform(0, 1600e-9, 6000))))
    value = measure.hd3_dbc(uneven, distorted_sine(uneven, f0), f0, periods=4, start=400e-9)
    print(f"hd3: non-uniform grid gives {value:.4f} dBc")
    assert value == pytest.approx(-60.0, abs=0.05)


def test_hd3_rejects():
    f0 = 5e6
    times = np.arange(1601) * 1e-9
    signal = distorted_sine(times, f0)
    print("hd3: a record shorter than the periods asked for must fail")
    with pytest.raises(MeasureError, match="shorter than 8 periods"):
        measure.hd3_dbc(times, signal, f0, periods=8, start=400e-9)
    print("hd3: a step too coarse for the frequency must fail")
    coarse = np.arange(0, 1601, 20) * 1e-9
    with pytest.raises(MeasureError, match="fewer than 20 points"):
        measure.hd3_dbc(coarse, distorted_sine(coarse, f0), f0)


def test_hd3_command(tmp_path):
    f0 = 5e6
    times = np.arange(1601) * 1e-9
    differential = distorted_sine(times, f0) - 0.7
    path = write_wrdata(tmp_path / "hd3.txt", {"time": times, "v(outp)": 0.7 + differential / 2,
                                               "v(outn)": 0.7 - differential / 2})
    print("hd3 command: differential output at 5 MHz")
    done = run_cli("hd3", path, "--f0", "5e6")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert figures(done.stdout)["hd3_dbc"] == pytest.approx(-60.0, abs=1e-3)


# Two-tone intermodulation

def cubic_two_tone(times, f1, f2, a1, a2, c3):
    # y = x + c3 x^3 of two tones; its products are known in closed form
    x = a1 * np.cos(2 * math.pi * f1 * times + 0.4) + a2 * np.cos(2 * math.pi * f2 * times + 1.3)
    return x + c3 * x ** 3


def cubic_im3_dbc(a1, a2, c3):
    # worse of 2 f1 - f2 (3/4 c3 a1^2 a2) and 2 f2 - f1 (3/4 c3 a1 a2^2) against the smaller tone,
    # each tone grown by its own compression and the other tone's cross term
    tone1 = a1 + c3 * (0.75 * a1 ** 3 + 1.5 * a1 * a2 ** 2)
    tone2 = a2 + c3 * (0.75 * a2 ** 3 + 1.5 * a2 * a1 ** 2)
    product = 0.75 * abs(c3) * max(a1 ** 2 * a2, a1 * a2 ** 2)
    return 20 * math.log10(product / min(abs(tone1), abs(tone2)))


IM3_TIMES = np.arange(int(2.5e-6 / 0.25e-9) + 1) * 0.25e-9


def test_im3_known_cubic():
    f1, f2 = 18.6e6, 19.8e6
    for c3 in (-0.6, -0.06):
        signal = cubic_two_tone(IM3_TIMES, f1, f2, 0.2, 0.2, c3)
        expect = cubic_im3_dbc(0.2, 0.2, c3)
        got = measure.im3_dbc(IM3_TIMES, signal, f1, f2)
        print(f"im3: cubic {c3}: expect {expect:.3f} dBc, got {got:.3f}")
        assert got == pytest.approx(expect, abs=0.5)

    print("im3: a tenfold cubic raises the products by 20 dB")
    weak = measure.im3_dbc(IM3_TIMES, cubic_two_tone(IM3_TIMES, f1, f2, 0.2, 0.2, -0.06), f1, f2)
    strong = measure.im3_dbc(IM3_TIMES, cubic_two_tone(IM3_TIMES, f1, f2, 0.2, 0.2, -0.6), f1, f2)
    assert strong - weak == pytest.approx(20, abs=0.5)


def test_im3_unequal_tones_both_orders():
    f1, f2 = 18.6e6, 19.8e6
    signal = cubic_two_tone(IM3_TIMES, f1, f2, 0.25, 0.1, -0.3)
    expect = cubic_im3_dbc(0.25, 0.1, -0.3)
    forward = measure.intermodulation(IM3_TIMES, signal, f1, f2)
    backward = measure.intermodulation(IM3_TIMES, signal, f2, f1)
    print(f"im3: unequal tones: expect {expect:.3f} dBc, got {forward.im3_dbc:.3f} and "
          f"{backward.im3_dbc:.3f}; products {forward.low:.3g} below, {forward.high:.3g} above")
    assert forward.im3_dbc == pytest.approx(expect, abs=0.5)
    assert backward.im3_dbc == pytest.approx(forward.im3_dbc, abs=1e-9)
    assert forward.low > 2 * forward.high
    assert forward.tone1 == pytest.approx(backward.tone1) and forward.tone1 > forward.tone2

    print("im3: the worse product is taken whichever side it is on")
    mirrored = cubic_two_tone(IM3_TIMES, f1, f2, 0.1, 0.25, -0.3)
    assert measure.im3_dbc(IM3_TIMES, mirrored, f1, f2) == pytest.approx(expect, abs=0.5)


def test_im3_rejects():
    f1, f2 = 18.6e6, 19.8e6
    signal = cubic_two_tone(IM3_TIMES, f1, f2, 0.2, 0.2, -0.3)
    print("im3: a record shorter than one period of the common frequency must fail")
    with pytest.raises(MeasureError, match="shorter than 1 periods"):
        measure.im3_dbc(IM3_TIMES[:4000], signal[:4000], f1, f2)
    print("im3: equal tones must fail")
    with pytest.raises(MeasureError, match="distinct"):
        measure.im3_dbc(IM3_TIMES, signal, f1, f1)
    print("im3: a missing tone must fail")
    with pytest.raises(MeasureError, match="no signal"):
        measure.im3_dbc(IM3_TIMES, np.cos(2 * math.pi * f1 * IM3_TIMES), f1, f2)
    print("im3: NaN in the record must fail")
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.im3_dbc(IM3_TIMES, broken, f1, f2)


def test_im3_command(tmp_path):
    f1, f2 = 18.6e6, 19.8e6
    differential = cubic_two_tone(IM3_TIMES, f1, f2, 0.2, 0.2, -0.3)
    path = write_wrdata(tmp_path / "im3.txt", {"time": IM3_TIMES, "v(outp)": 0.7 + differential / 2,
                                               "v(outn)": 0.7 - differential / 2})
    print("im3 command: two tones near 19 MHz")
    done = run_cli("im3", path, "--f1", f1, "--f2", f2, "--cm")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    values = figures(done.stdout)
    assert values["im3_dbc"] == pytest.approx(cubic_im3_dbc(0.2, 0.2, -0.3), abs=0.5)
    assert values["out_cm_v"] == pytest.approx(0.7, abs=1e-6)

    print("im3 command: a missing file and a garbled file must fail")
    assert run_cli("im3", tmp_path / "none.txt", "--f1", f1, "--f2", f2).returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-0", "x-0", 50))
    done = run_cli("im3", garbled, "--f1", f1, "--f2", f2)
    print(done.stderr)
    assert done.returncode != 0 and done.stdout == ""


# Gain

def divider_signals(f0, delay_deg=1.2):
    # A 0.4 Vppd mixer drives 100 Ohm per side into 1 kOhm to the virtual ground, so the IP's
    # pins see 1000/1100 of the source and the outputs twice the pins.
    times = np.arange(8001) * 1e-9
    phase = 2 * math.pi * f0 * times
    source = 0.1 * np.sin(phase)
    pins = source * 1000 / 1100
    lag = math.radians(delay_deg)
    output = 2 * 0.2 * 1000 / 1100 * np.sin(phase - lag) + 1e-4 * np.sin(3 * phase)
    return times, {"v(srcp)": 0.9 + source, "v(srcn)": 0.9 - source,
                   "v(inp)": 0.9 + pins, "v(inn)": 0.9 - pins,
                   "v(outp)": 0.7 + output / 2, "v(outn)": 0.7 - output / 2}


def test_gain_divider():
    f0 = 1e6
    times, nets = divider_signals(f0)
    vout = nets["v(outp)"] - nets["v(outn)"]
    vpins = nets["v(inp)"] - nets["v(inn)"]
    vsource = nets["v(srcp)"] - nets["v(srcn)"]

    gain, phase = measure.gain_at(times, vout, vpins, f0)
    print(f"gain: at the pins expect 2.000, got {gain:.6f} at {phase:.2f} deg")
    assert gain == pytest.approx(2.0, abs=1e-6)
    assert phase == pytest.approx(-1.2, abs=1e-3)

    gain, _ = measure.gain_at(times, vout, vsource, f0)
    print(f"gain: from the source expect {2000 / 1100:.6f}, got {gain:.6f}")
    assert gain == pytest.approx(2000 / 1100, abs=1e-6)

    print("gain: swapped outputs give -2.000, swapped arguments give 0.5 and 0.55")
    assert measure.gain_at(times, -vout, vpins, f0)[0] == pytest.approx(-2.0, abs=1e-6)
    assert measure.gain_at(times, vpins, vout, f0)[0] == pytest.approx(0.5, abs=1e-6)
    assert measure.gain_at(times, vsource, vout, f0)[0] == pytest.approx(1100 / 2000, abs=1e-6)


def test_gain_rejects():
    f0 = 1e6
    times, nets = divider_signals(f0, delay_deg=90)
    vout = nets["v(outp)"] - nets["v(outn)"]
    vpins = nets["v(inp)"] - nets["v(inn)"]
    print("gain: an output in quadrature must fail")
    with pytest.raises(MeasureError, match="neither in phase nor inverted"):
        measure.gain_at(times, vout, vpins, f0)
    print("gain: no input signal and a short record must fail")
    with pytest.raises(MeasureError, match="no input signal"):
        measure.gain_at(times, vout, np.zeros_like(times), f0)
    with pytest.raises(MeasureError, match="shorter than"):
        measure.gain_at(times, vout, vpins, f0, periods=9)


def test_gain_command(tmp_path):
    f0 = 1e6
    times, nets = divider_signals(f0)
    path = write_wrdata(tmp_path / "gain.txt", {"time": times, **nets})
    print("gain command: v(outp,outn) over v(inp,inn), then over the source")
    done = run_cli("gain", path, "--f0", "1e6")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert figures(done.stdout)["gain"] == pytest.approx(2.0, abs=1e-5)
    done = run_cli("gain", path, "--f0", "1e6", "--inp", "v(srcp)", "--inn", "v(srcn)")
    assert figures(done.stdout)["gain"] == pytest.approx(2000 / 1100, abs=1e-5)

    print("gain command: empty file fails with no figure")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    done = run_cli("gain", empty, "--f0", "1e6")
    assert done.returncode != 0 and done.stdout == "" and "empty file" in done.stderr



# Level sweeps

CUBIC_LINEAR, CUBIC_THIRD = 2.0, 0.1


def cubic_levels(amplitude):
    # y = a x - b x^3 driven by a sine of this peak has a fundamental of a A - 3/4 b A^3
    gain = CUBIC_LINEAR - 0.75 * CUBIC_THIRD * amplitude ** 2
    return measure.Levels(2 * amplitude, 2 * amplitude * gain, gain)


def cubic_compression_peak():
    return math.sqrt(CUBIC_LINEAR * (1 - 10 ** (-1 / 20)) / (0.75 * CUBIC_THIRD))


def cubic_signals(f0, amplitude, input_cm=0.9, output_cm=0.7):
    times = np.arange(2001) * 1e-9
    source = amplitude * np.sin(2 * math.pi * f0 * times)
    output = CUBIC_LINEAR * source - CUBIC_THIRD * source ** 3
    return times, {"v(inp)": input_cm + source / 2, "v(inn)": input_cm - source / 2,
                   "v(outp)": output_cm + output / 2, "v(outn)": output_cm - output / 2}


def test_fundamental_levels_of_cubic():
    f0 = 1e6
    for amplitude in (0.1, 1.0, 1.7):
        times, nets = cubic_signals(f0, amplitude)
        levels = measure.fundamental_levels(times, nets["v(outp)"] - nets["v(outn)"],
                                            nets["v(inp)"] - nets["v(inn)"], f0, periods=2)
        expected = cubic_levels(amplitude)
        print(f"levels: cubic at {amplitude} V peak, expect {expected.output_vppd:.5f} Vppd out, "
              f"got {levels.output_vppd:.5f}")
        assert levels.input_vppd == pytest.approx(expected.input_vppd, rel=1e-6)
        assert levels.output_vppd == pytest.approx(expected.output_vppd, rel=1e-6)
        assert levels.gain == pytest.approx(expected.gain, rel=1e-6)


def test_compression_of_known_cubic():
    peak = cubic_compression_peak()
    expected = cubic_levels(peak)
    steps = [cubic_levels(amplitude) for amplitude in (0.05, 0.1, 0.5, 1.0, 1.4, 1.6, 1.8, 2.0)]
    point = measure.compression_point(steps)
    print(f"compression: cubic, expect {expected.output_vppd:.4f} Vppd out at 1 dB, "
          f"got {point.output_vppd:.4f} between steps {point.below + 1} and {point.above + 1}")
    assert (point.below, point.above) == (5, 6)
    assert point.output_vppd == pytest.approx(expected.output_vppd, rel=0.005)
    assert point.input_vppd == pytest.approx(expected.input_vppd, rel=0.005)
    assert point.small_signal_gain == pytest.approx(CUBIC_LINEAR, rel=1e-3)

    print("compression: a step exactly at 1 dB is its own answer")
    steps = [cubic_levels(amplitude) for amplitude in (0.05, 0.1, 1.0, peak, 2.0)]
    steps[0] = steps[0]._replace(gain=CUBIC_LINEAR)
    assert measure.compression_point(steps).output_vppd == pytest.approx(expected.output_vppd, rel=1e-9)


def test_compression_interpolates_linearly_in_drop():
    # drops of 0, 0, 0.5 and 1.5 dB at 0.2, 0.5, 1 and 2 Vppd out put 1 dB at 1.5 Vppd
    gains = [2.0, 2.0, 2 * 10 ** (-0.5 / 20), 2 * 10 ** (-1.5 / 20)]
    outputs = [0.2, 0.5, 1.0, 2.0]
    steps = [measure.Levels(out / gain, out, gain) for out, gain in zip(outputs, gains)]
    point = measure.compression_point(steps)
    print(f"compression: expect 1.5 Vppd out at half the interval, got {point.output_vppd:.6f} "
          f"at {point.fraction:.3f}")
    assert point.output_vppd == pytest.approx(1.5, abs=1e-12)
    assert point.fraction == pytest.approx(0.5, abs=1e-12)
    assert point.input_vppd == pytest.approx((steps[2].input_vppd + steps[3].input_vppd) / 2, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("too few", "at least 3"),
    ("nan gain", "NaN"),
    ("falling input", "do not rise"),
    ("negative gain", "no positive"),
    ("no linear start", "not small-signal"),
    ("short of 1 dB", "short of 1 dB"),
    ("falling output", "output falls"),
])
def test_compression_rejects(case, message):
    steps = [cubic_levels(amplitude) for amplitude in (0.05, 0.1, 1.0, 1.6, 1.8, 2.0)]
    if case == "too few":
        steps = steps[:2]
    elif case == "nan gain":
        steps[3] = steps[3]._replace(gain=math.nan)
    elif case == "falling input":
        steps[2], steps[3] = steps[3], steps[2]
    elif case == "negative gain":
        steps[1] = steps[1]._replace(gain=-steps[1].gain)
    elif case == "no linear start":
        steps = steps[2:]
    elif case == "short of 1 dB":
        steps = steps[:4]
    else:
        steps[4] = steps[4]._replace(output_vppd=0.1, gain=1.5)
    print(f"compression: {case} must fail")
    with pytest.raises(MeasureError, match=message):
        measure.compression_point(steps)


GAIN_LEVELS = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
GAIN_TABLE = [1.90, 1.97, 1.99, 1.995, 1.996, 1.996, 2.0, 2.03, 2.10]


def test_gain_range_of_known_table():
    found = measure.gain_range(GAIN_LEVELS, GAIN_TABLE, 0.9)
    print(f"range: expect 0.65 to 1.1667 V, got {found.low:.4f} to {found.high:.4f} V")
    assert found.low == pytest.approx(0.65, abs=1e-9)
    assert found.high == pytest.approx(1.1 + 0.1 * 2 / 3, abs=1e-9)
    assert not found.low_open and not found.high_open
    assert found.low_steps == (0.6, 0.7) and found.high_steps == (1.2, 1.1)

    print("range: a gain that stays inside up to the sweep's end leaves that edge open")
    found = measure.gain_range(GAIN_LEVELS, [1.99] * 7 + [2.03, 2.1], 0.9)
    assert (found.low, found.low_open) == (0.5, True)
    assert found.high == pytest.approx(1.175, abs=1e-9) and not found.high_open

    print("range: a dip outside the band beyond the first exit is not counted")
    found = measure.gain_range(GAIN_LEVELS, [1.99, 1.95, 1.99, 1.99, 1.99, 1.99, 1.99, 1.99, 1.99], 0.9)
    assert found.low == pytest.approx(0.675, abs=1e-9)
    assert (found.high, found.high_open) == (1.3, True)


@pytest.mark.parametrize("levels, gains, centre, message", [
    (GAIN_LEVELS, GAIN_TABLE, 0.95, "not one of the levels"),
    (GAIN_LEVELS, GAIN_TABLE[:4] + [1.97] + GAIN_TABLE[5:], 0.9, "no range"),
    (GAIN_LEVELS, GAIN_TABLE[:3] + [math.nan] + GAIN_TABLE[4:], 0.9, "NaN"),
    (GAIN_LEVELS[::-1], GAIN_TABLE, 0.9, "do not rise"),
    (GAIN_LEVELS, GAIN_TABLE[:8], 0.9, "lengths differ"),
    ([0.8, 0.9], [2.0, 2.0], 0.9, "at least 3"),
    (GAIN_LEVELS, ["2.0"] + ["garbled"] * 8, 0.9, "not numeric"),
])
def test_gain_range_rejects(levels, gains, centre, message):
    print(f"range: garbled table must fail with '{message}'")
    with pytest.raises(MeasureError, match=message):
        measure.gain_range(levels, gains, centre)


def test_level_command(tmp_path):
    times, nets = cubic_signals(1e6, 1.0)
    path = write_wrdata(tmp_path / "level.txt", {"time": times, **nets})
    print("level command: a cubic at 1 V peak, with 0.9 V in and 0.7 V out")
    done = run_cli("level", path, "--f0", "1e6", "--periods", "2")
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    found = figures(done.stdout)
    expected = cubic_levels(1.0)
    assert list(found) == ["gain", "phase_deg", "in_vppd", "out_vppd", "in_cm_v", "out_cm_v"]
    assert found["phase_deg"] == pytest.approx(0.0, abs=1e-6)
    assert found["out_vppd"] == pytest.approx(expected.output_vppd, rel=1e-5)
    assert found["in_vppd"] == pytest.approx(2.0, rel=1e-5)
    assert found["gain"] == pytest.approx(expected.gain, rel=1e-5)
    assert found["in_cm_v"] == pytest.approx(0.9, abs=1e-6)
    assert found["out_cm_v"] == pytest.approx(0.7, abs=1e-6)

    print("level command: an output 17 deg late fails, unless the phase tolerance is widened")
    times, nets = divider_signals(1e6, delay_deg=17)
    path = write_wrdata(tmp_path / "late.txt", {"time": times, **nets})
    done = run_cli("level", path, "--f0", "1e6")
    assert done.returncode != 0 and done.stdout == "" and "neither in phase nor inverted" in done.stderr
    done = run_cli("level", path, "--f0", "1e6", "--phase-tolerance", "90")
    assert done.returncode == 0
    assert figures(done.stdout)["phase_deg"] == pytest.approx(-17, abs=1e-3)
    assert figures(done.stdout)["gain"] == pytest.approx(2.0, abs=1e-5)

    print("level command: a record with no v(outn) fails with no figure")
    del nets["v(outn)"]
    path = write_wrdata(tmp_path / "short.txt", {"time": times, **nets})
    done = run_cli("level", path, "--f0", "1e6", "--periods", "2")
    assert done.returncode != 0 and done.stdout == "" and "no vector v(outn)" in done.stderr


# Worst case

def test_worst_both_orders():
    print("worst: larger and smaller value found in either order")
    assert measure.worst([("rising", 41.0), ("falling", 37.0)], "max") == ("rising", 41.0)
    assert measure.worst([("rising", 37.0), ("falling", 41.0)], "max") == ("falling", 41.0)
    assert measure.worst({"tt": 80.5, "ff_cold": 76.2}, "min") == ("ff_cold", 76.2)
    assert measure.worst({"ff_cold": 76.2, "tt": 80.5}, "min") == ("ff_cold", 76.2)

    print("worst: empty list, NaN and an unknown sense must fail")
    with pytest.raises(MeasureError, match="no values"):
        measure.worst([], "max")
    with pytest.raises(MeasureError, match="ss_hot is not a number"):
        measure.worst([("tt", 35.0), ("ss_hot", float("nan"))], "max")
    with pytest.raises(MeasureError, match="sense"):
        measure.worst([("tt", 35.0)], "largest")


# Feedback resistor noise

CASES = ROOT / "tests" / "cases"
FEEDBACK = ["inp", "inn", "vxp", "vxn", "xfb_fbp", "xfb_fbn", "outp", "outn"]
SCHEMATIC_FEEDBACK = {
    "xdut.xcore.xfb.xrfn1": ("vxn", "xfb_fbn"),
    "xdut.xcore.xfb.xrfn2": ("xfb_fbn", "outp"),
    "xdut.xcore.xfb.xrfp1": ("vxp", "xfb_fbp"),
    "xdut.xcore.xfb.xrfp2": ("xfb_fbp", "outn"),
    "xdut.xcore.xfb.xrin": ("inn", "vxn"),
    "xdut.xcore.xfb.xrip": ("inp", "vxp"),
}
FLAT_FEEDBACK = {
    "xdut.xcore.x0": ("vxp", "inp"),
    "xdut.xcore.x12": ("xfb_fbn", "outp"),
    "xdut.xcore.x2": ("xfb_fbp", "vxp"),
    "xdut.xcore.x4": ("outn", "xfb_fbp"),
    "xdut.xcore.x5": ("inn", "vxn"),
    "xdut.xcore.x9": ("vxn", "xfb_fbn"),
}
RUN_DECK = """\
* run at tt, 1.8 V, 27 C
.include {kit}
.include cells.spice
{whole}
{core}
xenv mixp mixn ensrc inp inn outp outn vocm ibias en vdd 0 hatba_surroundings
xdut inp inn outp outn vocm ibias en lp vdd 0 hatba
.control
noise v(outp,outn) vmixp lin 1 1e6 1e6 1
wrdata noise.dat all
.endc
.end
"""


WHOLE = """\
.subckt hatba inp inn outp outn vocm ibias en lp vdd vss
xcore inp inn outp outn outp outn vocm ibias en lp vdd vss hatba_core
.ends hatba"""
WHOLE_FEEDBACK = {
    "xdut.x0": ("vxp", "inp"),
    "xdut.x12": ("xfb_fbn", "outp"),
    "xdut.x2": ("xfb_fbp", "vxp"),
    "xdut.x4": ("outn", "xfb_fbp"),
    "xdut.x5": ("inn", "vxn"),
    "xdut.x9": ("vxn", "xfb_fbn"),
}


def run_folder(tmp_path, flat, whole=False):
    # Lay out a run folder as signoff does, with the leaf cells in cells.spice. A kit file
    # outside the folder redefines the core, so reading it would fail the test.
    folder = tmp_path / "run"
    folder.mkdir()
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt hatba_core a b\n.ends\n")
    leaves = ["hatba_bias", "hatba_input_pair", "hatba_gain_stage", "hatba_follower", "hatba_cmfb",
              "hatba_feedback"]
    if whole:
        cells = (CASES / "hatba_flat.spice").read_text()
        core = ""
    elif flat:
        cells = (CASES / "hatba_core_flat.spice").read_text()
        core = ""
    else:
        cells = "\n".join((ROOT / "cells" / f"{leaf}.spice").read_text() for leaf in leaves)
        core = (ROOT / "cells" / "hatba_core.spice").read_text()
    cells += "\n" + (ROOT / "benches" / "surroundings.spice").read_text()
    (folder / "cells.spice").write_text(cells)
    deck = folder / "run.sp"
    deck.write_text(RUN_DECK.format(kit=kit, core=core, whole="" if whole else WHOLE))
    return deck


def found_feedback(deck):
    subcircuits, top = measure.read_netlist(deck)
    resistors = measure.feedback_resistors(measure.core_resistors(subcircuits, top), FEEDBACK)
    return {resistor.path: resistor.ends for resistor in resistors}


def test_feedback_resistors_schematic(tmp_path):
    print("noise finder: the six feedback resistors of the schematic, mid nodes as xfb_fbp")
    deck = run_folder(tmp_path, flat=False)
    assert found_feedback(deck) == SCHEMATIC_FEEDBACK

    print("noise finder: the core's other poly resistors are found and left out")
    subcircuits, top = measure.read_netlist(deck)
    every = {resistor.path: resistor.ends for resistor in measure.core_resistors(subcircuits, top)}
    # six feedback, two Rz, two damper, two DDA degeneration and four input-pair degeneration resistors
    assert len(every) == 16
    assert every["xdut.xcore.xgain.xrdp"] == ("o2p", "xgain_dp")
    assert every["xdut.xcore.xgain.xrzp"] == ("o1p", "xgain_zp")
    assert every["xdut.xcore.xin.xrsp1"] == ("xin_sp", "xin_tail")
    assert every["xdut.xcore.xcmfb.xdegn"] == ("xcmfb_sn1", "xcmfb_sn2")


def test_feedback_resistors_flat(tmp_path):
    print("noise finder: the flat extracted core, renumbered, with a continuation and a dummy")
    deck = run_folder(tmp_path, flat=True)
    assert found_feedback(deck) == FLAT_FEEDBACK


def test_feedback_resistors_whole_flat(tmp_path):
    print("noise finder: the flat extraction of the whole IP, inner nets as xcore_vxp")
    deck = run_folder(tmp_path, flat=True, whole=True)
    assert found_feedback(deck) == WHOLE_FEEDBACK

    print("noise finder: a whole IP that still holds a subcircuit is not taken for flat")
    cells = deck.parent / "cells.spice"
    cells.write_text(cells.read_text().replace(".ends", "xextra a b hatba_surroundings\n.ends", 1))
    with pytest.raises(measure.MeasureError, match="not a flat extraction"):
        found_feedback(deck)


def test_feedback_resistors_neither(tmp_path):
    print("noise finder: a netlist with neither the core nor the whole IP fails")
    deck = run_folder(tmp_path, flat=True, whole=True)
    cells = deck.parent / "cells.spice"
    cells.write_text(cells.read_text().replace(".subckt hatba ", ".subckt other "))
    with pytest.raises(measure.MeasureError, match="neither"):
        found_feedback(deck)


def test_feedback_resistors_reject(tmp_path):
    deck = run_folder(tmp_path, flat=True)
    cells = deck.parent / "cells.spice"
    text = cells.read_text()

    print("noise finder: a mid node under another name must fail")
    cells.write_text(text.replace("xfb_fbp", "a_n1204_388#"))
    with pytest.raises(MeasureError, match="only one of them a feedback net"):
        found_feedback(deck)

    print("noise finder: a net that no resistor reaches must fail")
    cells.write_text(text.replace("X5 inn vxn", "X5 inn inn"))
    with pytest.raises(MeasureError, match="no feedback resistor ends on inn$"):
        found_feedback(deck)

    print("noise finder: a core without poly resistors must fail")
    cells.write_text(text.replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_generic_po"))
    with pytest.raises(MeasureError, match="no sky130_fd_pr__res_high_po joins"):
        found_feedback(deck)

    print("noise finder: unreadable lines, a missing core and a second core must fail")
    cells.write_text(text.replace("X8 vss vss vss", "X8"))
    with pytest.raises(MeasureError, match="cells.spice:12: cannot read the instance"):
        found_feedback(deck)
    cells.write_text(text.replace(".ends\n", ""))
    with pytest.raises(MeasureError, match=".subckt inside hatba_core"):
        found_feedback(deck)
    cells.write_text(text.replace("hatba_core", "hatba_core_a"))
    with pytest.raises(MeasureError, match="defines no hatba_core"):
        found_feedback(deck)
    cells.write_text(text)
    deck.write_text(deck.read_text().replace(".control", "xdut2 inp inn o2 o3 vocm ibias en lp vdd 0 hatba\n.control"))
    with pytest.raises(MeasureError, match="2 instances of hatba_core"):
        found_feedback(deck)

    print("noise finder: a missing deck or included file must fail")
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_netlist(deck.parent / "absent.sp")
    cells.unlink()
    with pytest.raises(MeasureError, match="cells.spice does not exist"):
        measure.read_netlist(deck)


def noise_columns(resistors, resistor_nv=3.0, gain=1.9):
    # Build the noise1 vectors at 1 MHz, each device total beside its parts, as ngspice writes them.
    devices = {f"onoise_r.{path}.{part}": resistor_nv * 1e-9 * weight
               for path in resistors for part, weight in (("rbody", 0.94), ("rhead", 0.34))}
    devices["onoise.m.xdut.xcore.xin.xm1p.msky130_fd_pr__nfet_01v8_lvt"] = 11e-9
    devices["onoise_r.xenv.rmixp"] = 2.5e-9
    columns = {}
    for name, value in devices.items():
        columns[name] = value
        parts = [".id", ".1overf"] if name.startswith("onoise.m") else ["_thermal", "_1overf"]
        columns[name + parts[0]] = value
        columns[name + parts[1]] = 0.0
    output = math.sqrt(sum(value**2 for value in devices.values()))
    columns["onoise_spectrum"] = output
    columns["inoise_spectrum"] = output / gain
    resistor_out = math.sqrt(sum(value**2 for name, value in devices.items()
                                 if any(f".{path}." in name for path in resistors)))
    return columns, resistor_out / gain * 1e9


def test_resistor_noise():
    resistors = [measure.Resistor(path, ends) for path, ends in SCHEMATIC_FEEDBACK.items()]
    columns, expected = noise_columns(SCHEMATIC_FEEDBACK)
    vectors = {name: np.array([value]) for name, value in columns.items()}
    share = measure.resistor_noise(vectors, resistors)
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]
    print(f"resistor noise: expect {expected:.4f} nV/rtHz, got {share / gain * 1e9:.4f}")
    assert share / gain * 1e9 == pytest.approx(expected, rel=1e-12)

    print("resistor noise: a silent resistor must fail, never give a share")
    silent = dict(vectors)
    for name in silent:
        if ".xrip." in name:
            silent[name] = np.array([0.0])
    silent["onoise_spectrum"] = np.array([math.sqrt(sum(
        value[0]**2 for name, value in silent.items()
        if name in measure._device_totals(silent)))])
    with pytest.raises(MeasureError, match="xdut.xcore.xfb.xrip makes no noise"):
        measure.resistor_noise(silent, resistors)

    print("resistor noise: a resistor with no contribution and a short file must fail")
    with pytest.raises(MeasureError, match="no noise contribution from xdut.xcore.x0"):
        measure.resistor_noise(vectors, [measure.Resistor("xdut.xcore.x0", ("vxp", "inp"))])
    short = {name: value for name, value in vectors.items() if "xm1p" not in name}
    with pytest.raises(MeasureError, match="so some are missing"):
        measure.resistor_noise(short, resistors)


def test_noise_command(tmp_path):
    deck = run_folder(tmp_path, flat=True)
    columns, expected = noise_columns(FLAT_FEEDBACK)

    # write the scale twice, as wrdata all does
    table = {"frequency": np.array([1e6 + 1e6j])}
    table.update({name: np.array([value]) for name, value in columns.items()})
    path = write_wrdata(deck.parent / "noise.dat", table)

    print("noise command: feedback_nv from the flat core's resistors")
    nets = ",".join(FEEDBACK)
    done = run_cli("noise", path, deck, "--f0", "1e6", "--nets", nets)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert figures(done.stdout) == {"feedback_nv": pytest.approx(expected, rel=1e-6)}

    print("noise command: another frequency, a missing vector and a garbled file fail with no figure")
    done = run_cli("noise", path, deck, "--f0", "2e6", "--nets", nets)
    assert done.returncode != 0 and done.stdout == "" and "0 points at 2e+06 Hz" in done.stderr
    del table["inoise_spectrum"]
    missing = write_wrdata(deck.parent / "missing.dat", table)
    done = run_cli("noise", missing, deck, "--f0", "1e6", "--nets", nets)
    assert done.returncode != 0 and done.stdout == "" and "no vector inoise_spectrum" in done.stderr
    garbled = deck.parent / "garbled.dat"
    garbled.write_text(path.read_text().replace("e-09", "e-O9", 1))
    done = run_cli("noise", garbled, deck, "--f0", "1e6", "--nets", nets)
    assert done.returncode != 0 and done.stdout == "" and "not a number" in done.stderr

    print("noise command: a missing noise file or netlist fails with no figure")
    for arguments in ((deck.parent / "absent.dat", deck), (path, deck.parent / "absent.sp")):
        done = run_cli("noise", *arguments, "--f0", "1e6", "--nets", nets)
        assert done.returncode != 0 and done.stdout == "" and "no such file" in done.stderr
