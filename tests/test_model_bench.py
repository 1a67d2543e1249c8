# Model bench tests

import math
import re
from pathlib import Path

import numpy as np
import pytest

from hatba import measure
from hatba import model_bench as bench
from hatba.model import Amplifier, Feedback, Ota, crossover

ROOT = Path(__file__).resolve().parent.parent


def test_fit_recovers_a_known_gain():
    print("model bench: a two-pole A(s) with a right-half-plane zero is found again")
    known = Ota(2000, 45e3, 300e6, -250e6)
    freq = np.logspace(3, math.log10(70e6), 200)
    a0, p1, p2, zero = bench.fit_ota(freq, known.gain(freq), 70e6)
    assert a0 == pytest.approx(2000, rel=1e-3)
    assert p1 == pytest.approx(45e3, rel=1e-3)
    assert p2 == pytest.approx(300e6, rel=0.05)
    assert zero == pytest.approx(-250e6, rel=0.05)


# The form of A(s)

def synthetic_loop(ota, points=40):
    # the three responses that the bench measures, from a known amplifier and divider, on the
    # loop deck's grid of 40 points a decade from 1 kHz to 10 GHz
    freq = np.logspace(3, 10, 7 * points + 1)
    amplifier = Amplifier(ota, Feedback(100.0, 880.0, 1760.0, 600e6))
    f_cross = crossover(freq, amplifier.loop_gain(freq))[0]
    return freq, (ota.gain(freq), amplifier.loop_gain(freq), amplifier.closed_loop(freq)), f_cross


# what the fit leaves alone, as the bench gives it
FIXED = Amplifier(Ota(1.0, 1.0, math.inf, slew_v_per_s=140e6), Feedback(100.0, 880.0, 1760.0))


def test_two_poles_and_a_zero_keep_the_simple_form():
    print("model bench: a loop of two poles and a zero is fitted without the pole pair")
    freq, measured, f_cross = synthetic_loop(Ota(1700, 75e3, 330e6, -380e6))
    pair, fits, misfits = bench.choose_form(freq, measured, FIXED, f_cross)
    print(f"model bench: crossover {f_cross / 1e6:.1f} MHz, misfit {100 * misfits[False]:.3f}% of the DC gain "
          f"with two poles, {100 * misfits[True]:.3f}% with the pair")
    assert not pair
    assert misfits[False] < 0.01
    assert math.isinf(fits[False].ota.f0_hz)
    assert fits[False].ota.p2_hz == pytest.approx(330e6, rel=0.02)
    assert fits[False].ota.z_hz == pytest.approx(-380e6, rel=0.02)


def test_a_resonant_pair_is_kept():
    print("model bench: a loop with a resonant pole pair above the crossover keeps the pair")
    freq, measured, f_cross = synthetic_loop(Ota(1700, 75e3, 330e6, -380e6, f0_hz=220e6, q=1.6))
    pair, fits, misfits = bench.choose_form(freq, measured, FIXED, f_cross)
    print(f"model bench: crossover {f_cross / 1e6:.1f} MHz, misfit {100 * misfits[False]:.1f}% of the DC gain "
          f"with two poles, {100 * misfits[True]:.3f}% with the pair")
    assert pair
    assert misfits[False] > bench.PAIR_TOLERANCE
    assert misfits[True] < 0.01
    assert fits[True].ota.f0_hz == pytest.approx(220e6, rel=0.02)
    assert fits[True].ota.q == pytest.approx(1.6, rel=0.02)


def test_a_weak_pair_within_the_tolerance_keeps_the_simple_form():
    print("model bench: a heavily damped pair far above the crossover is not worth the pair")
    freq, measured, f_cross = synthetic_loop(Ota(1700, 75e3, 330e6, -380e6, f0_hz=900e6, q=0.5))
    pair, _, misfits = bench.choose_form(freq, measured, FIXED, f_cross)
    print(f"model bench: misfit {100 * misfits[False]:.2f}% of the DC gain with two poles")
    assert misfits[False] <= bench.PAIR_TOLERANCE
    assert not pair


@pytest.mark.parametrize("garble", ["nan", "zero", "short", "falling"])
def test_garbled_responses_fail_the_form(garble):
    print(f"model bench: a measured loop that is {garble} fails the fit")
    freq, measured, f_cross = synthetic_loop(Ota(1700, 75e3, 330e6, -380e6))
    gain, loop, closed = (values.copy() for values in measured)
    if garble == "nan":
        closed[100] = np.nan
    elif garble == "zero":
        gain[50] = 0
    elif garble == "short":
        loop = loop[:-1]
    else:
        freq = freq[::-1]
    with pytest.raises(bench.BenchError):
        bench.choose_form(freq, (gain, loop, closed), FIXED, f_cross)


def test_a_span_beyond_the_axis_fails():
    print("model bench: a fit span past the end of the measured axis fails")
    freq, measured, f_cross = synthetic_loop(Ota(1700, 75e3, 330e6, -380e6))
    with pytest.raises(bench.BenchError, match="does not reach"):
        bench.fit_form(freq[freq < 2e8], tuple(values[freq < 2e8] for values in measured), FIXED, f_cross, 6, False)


def test_settle_error_against_bounds():
    print("model bench: the settling difference is in %, and not given when neither step settles")
    assert bench.settle_error((18e-9, True), (20e-9, True)) == pytest.approx(10.0)
    assert bench.settle_error((bench.STEP_WINDOW, False), (20e-9, True)) > 100
    assert bench.settle_error((bench.STEP_WINDOW, False), (bench.STEP_WINDOW, False)) is None


def test_every_span_is_recorded_and_the_default_among_them():
    print("model bench: the spans are 3 to 6 crossovers, with the default span among them")
    assert bench.SPANS == (3, 4, 5, 6)
    assert bench.FIT_SPAN in bench.SPANS


def test_slew_rate_of_a_ramp():
    print("model bench: a 50 V/us ramp between two levels reads 50 V/us, falling or rising")
    t = np.linspace(0, 100e-9, 20001)
    o2 = np.clip(-0.4 + 50e6 * (t - 10e-9), -0.4, 0.4)
    o2[t < 10e-9] = -0.4
    assert bench.slew_rate(t, o2, 10e-9) == pytest.approx(50e6, rel=1e-3)
    assert bench.slew_rate(t, -o2, 10e-9) == pytest.approx(50e6, rel=1e-3)


def test_slew_rate_is_the_steepest_part():
    print("model bench: a ramp that starts at 25 V/us and then runs at 100 V/us reads 100 V/us, not its average")
    t = np.linspace(0, 100e-9, 20001)
    slow = np.clip(25e6 * (t - 10e-9), 0, 0.1)
    fast = np.clip(100e6 * (t - 14e-9), 0, 0.7)
    o2 = -0.4 + slow + fast
    assert bench.slew_rate(t, o2, 10e-9) == pytest.approx(100e6, rel=2e-3)


def test_slew_rate_of_a_short_record_fails():
    print("model bench: a record shorter than the window fails")
    t = np.linspace(0, 10.5e-9, 11)
    with pytest.raises(bench.BenchError):
        bench.slew_rate(t, np.zeros_like(t), 10e-9)


def test_step_that_never_settles_gives_the_window():
    print("model bench: a ringing step gives the window as a lower bound")
    t = np.linspace(0, bench.STEP_END, 8401)
    ringing = 0.4 * np.sin(2 * math.pi * 50e6 * t)
    value, settled = bench.settle_or_bound(t, ringing, "test")
    assert value == bench.STEP_WINDOW
    assert not settled


def test_stage_fit_of_a_known_cubic():
    print("model bench: o1 = 0.02 y + 0.004 y^3 gives k1 and k3 back, its even part left out")
    y = np.linspace(-0.55, 0.55, 221)
    k1, k3 = bench.fit_curve(y, 0.001 + 0.02 * y + 0.3 * y ** 2 + 0.004 * y ** 3)
    assert k1 == pytest.approx(0.02, rel=1e-5)
    assert k3 == pytest.approx(0.004, rel=1e-3)

    # in either order of the sweep
    assert bench.fit_curve(y[::-1], 0.02 * y[::-1] + 0.004 * y[::-1] ** 3)[1] == pytest.approx(k3, rel=1e-3)


def test_stage_fit_holds_the_third_harmonic_of_a_knee():
    print("model bench: for a curve with a fifth-order knee, k3 Y^3 / 4 is its third harmonic at Y")
    y = np.linspace(-0.6, 0.6, 481)
    k1, k3 = bench.fit_curve(y, 0.02 * y - 0.5 * y ** 5)
    theta = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    wave = 0.02 * 0.4 * np.cos(theta) - 0.5 * (0.4 * np.cos(theta)) ** 5
    third = 2 * np.mean(wave * np.cos(3 * theta))
    assert k3 * 0.4 ** 3 / 4 == pytest.approx(third, rel=0.01)


def test_stage_fit_needs_the_whole_swing():
    print("model bench: a sweep short of the full-scale swing, or a garbled one, is refused")
    y = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(bench.BenchError):
        bench.fit_curve(y, 0.02 * y)
    y = np.linspace(-0.6, 0.6, 41)
    with pytest.raises(bench.BenchError):
        bench.fit_curve(y, np.where(y > 0.3, np.nan, 0.02 * y))
    with pytest.raises(bench.BenchError):
        bench.fit_curve(y, (0.02 * y)[:-1])


def test_pair_fit_of_a_known_curve():
    print("model bench: a degenerated pair's i = Gm (v - 5.4 v^3) gives Gm and the cubic back")
    v = np.linspace(-0.3, 0.3, 301)
    gm, k3 = bench.fit_pair(v, 2.24e-3 * (v - 5.4 * v ** 3 + 20 * v ** 5) + 1e-7)
    assert gm == pytest.approx(2.24e-3, rel=1e-6)
    assert k3 == pytest.approx(-5.4, rel=1e-3)
    assert bench.degeneration(-5.4, 0.2) == pytest.approx(1 - 3 * 5.4 * 0.04, rel=1e-12)
    assert bench.degeneration(-1 / (3 * 0.2 ** 2), 0.2) == pytest.approx(0.0, abs=1e-12)


def test_pair_fit_refuses_a_short_or_garbled_sweep():
    print("model bench: a pair sweep short of its range, garbled, inverted or expanding is refused")
    v = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(bench.BenchError):
        bench.fit_pair(v, 2e-3 * v)
    v = np.linspace(-0.3, 0.3, 301)
    with pytest.raises(bench.BenchError):
        bench.fit_pair(v, np.where(v > 0, np.inf, 2e-3 * v))
    with pytest.raises(bench.BenchError):
        bench.fit_pair(v, -2e-3 * v)
    with pytest.raises(bench.BenchError):
        bench.degeneration(+1.0, 0.2)


def test_transistor_decks_shorten_the_benches():
    print("model bench: the transistors' hd3 and im3 decks keep the benches' circuit with shorter records")
    hd3 = bench.transistor_deck("/h.spice", "cells.spice", "hd3", "1")
    assert ".include /h.spice\n.include cells.spice" in hd3
    assert ".param lp=1" in hd3 and ".param lp=0" not in hd3
    assert "tran 5e-10 6e-07 0 5e-10" in hd3
    im3 = bench.transistor_deck("/h.spice", "cells.spice", "im3", "0")
    assert "tran 5e-10 1.96667e-06 0 5e-10" in im3
    assert "alterparam a1" in im3


def test_missing_output_fails(tmp_path):
    print("model bench: a run folder without the simulation outputs fails")
    with pytest.raises(measure.MeasureError):
        bench.analyse(tmp_path, 27.0)


def test_garbled_output_fails(tmp_path):
    print("model bench: a garbled loop file fails")
    (tmp_path / "loop_v.dat").write_text("frequency dm_vp dm_vp\n1e3 0.5 oops\n")
    (tmp_path / "loop_i.dat").write_text("frequency dm_vp dm_vp\n1e3 0.5 0.1\n")
    with pytest.raises(measure.MeasureError):
        bench.analyse(tmp_path, 27.0)


def test_leaf_core_is_renamed():
    print("model bench: the schematic core is renamed beside the extracted one")
    text = bench.leaf_core()
    assert ".subckt hatba_core_leaves " in text
    assert ".ends hatba_core_leaves" in text
    assert ".subckt hatba_core " not in text


def test_runs_only_under_signoff(monkeypatch):
    print("model bench: without the signoff environment the command fails")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


# Two-tone IM3

def tanh_pair_im3(amplifier, tones, peak):
    # Each tone leaves peak / |A| across the pair, whose tanh has a cubic of -1/(3 V^2), so
    # 2 fa - fb gets Ea^2 Eb / (4 V^2) that the loop passes on by A / (1 + T).
    ota = amplifier.ota
    limit = ota.slew_v_per_s / (ota.a0 * 2 * math.pi * ota.p1_hz)
    across = {tone: peak / abs(ota.gain(tone)) for tone in tones}
    products = []
    for near, far in (tones, tones[::-1]):
        product = 2 * near - far
        injected = across[near] ** 2 * across[far] / (4 * limit ** 2)
        products.append(injected * abs(ota.gain(product) / (1 + amplifier.loop_gain(product))))
    return 20 * math.log10(max(products) / peak)


def tanh_amplifier(slew):
    # one pole, no divider pole and linear output stages, so the pair's tanh is the only bend
    return Amplifier(Ota(2000, 50e3, math.inf, slew_v_per_s=slew), Feedback(100.0, 1000.0, 2000.0))


@pytest.mark.parametrize("slew", [150e6, 300e6])
def test_two_tone_im3_of_the_pair_tanh(slew):
    amplifier = tanh_amplifier(slew)
    expect = tanh_pair_im3(amplifier, bench.IM3_TONES, bench.IM3_AMPLITUDE)
    found = bench.two_tone_im3(amplifier)
    print(f"model bench: slew {slew / 1e6:g} V/us, IM3 {found:.2f} dBc against {expect:.2f} dBc in closed form")
    assert found == pytest.approx(expect, abs=0.5)


def test_two_tone_im3_follows_the_amplitude():
    print("model bench: tones at half the peak lower IM3 by 12 dB, the tones in either order agree")
    amplifier = tanh_amplifier(300e6)
    full = bench.two_tone_im3(amplifier)
    half = bench.two_tone_im3(amplifier, peak=bench.IM3_AMPLITUDE / 2)
    backward = bench.two_tone_im3(amplifier, tones=bench.IM3_TONES[::-1])
    print(f"model bench: {full:.2f} dBc at the peak, {half:.2f} dBc at half, {backward:.2f} dBc reversed")
    assert full - half == pytest.approx(20 * math.log10(4), abs=0.3)
    assert backward == pytest.approx(full, abs=1e-9)


def test_im3_tones_match_the_bench():
    print("model bench: the tones are those of benches/im3.sp and its measure command")
    deck = (ROOT / "benches" / "im3.sp").read_text()
    params = dict(re.findall(r"^\.param\s+(f[12])\s*=\s*(\S+)", deck, re.MULTILINE))
    assert sorted(params) == ["f1", "f2"]
    assert (float(params["f1"]), float(params["f2"])) == bench.IM3_TONES
    config = (ROOT / "signoff" / "hatba.toml").read_text()
    post = re.search(r"hatba\.measure im3 .*--f1 (\S+) --f2 (\S+)", config)
    assert post is not None
    assert (float(post.group(1)), float(post.group(2))) == bench.IM3_TONES
