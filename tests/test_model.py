# Tests of the behavioural model

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from hatba import measure
from hatba.model import (BOLTZMANN, Amplifier, CommonModeLoop, Corner, Feedback, ModelError, Noise, Ota,
                         OutputStage, crossover, grid)

CASE = Path(__file__).resolve().parent / "cases" / "model_corner.json"
FEEDBACK = Feedback(r_source=100.0, r_in=1000.0, r_feedback=2000.0)
BETA = 1100 / 3100
STEP = 0.44  # differential source step, as in the settling bench


# Helpers

def case_corner():
    return Corner.from_dict(json.loads(CASE.read_text())["parameters"])


def step_source(t_step, height=STEP):
    return lambda t: height if t >= t_step else 0.0


def one_pole(a0, p1_hz, slew=math.inf):
    return Amplifier(Ota(a0=a0, p1_hz=p1_hz, p2_hz=math.inf, slew_v_per_s=slew), FEEDBACK)


def closed_loop_tau(a0, p1_hz, beta=BETA):
    # the loop moves the pole from p1 to p1 (1 + A0 beta)
    return 1 / (2 * math.pi * p1_hz * (1 + a0 * beta))


def two_pole_margin(a0, p1_hz, p2_hz, beta=BETA):
    # exact crossover and margin of A0 beta / ((1 + s/p1)(1 + s/p2))
    t0 = a0 * beta

    def excess(f):
        return math.log(t0) - 0.5 * math.log((1 + (f / p1_hz) ** 2) * (1 + (f / p2_hz) ** 2))

    f_cross = brentq(excess, p1_hz, t0 * p1_hz * 10)
    return f_cross, 180 - math.degrees(math.atan(f_cross / p1_hz) + math.atan(f_cross / p2_hz))


def second_order_zeta(a0, p1_hz, p2_hz, beta=BETA):
    # closed-loop poles solve s^2 + (w1 + w2) s + w1 w2 (1 + T0) = 0
    w1, w2 = 2 * math.pi * p1_hz, 2 * math.pi * p2_hz
    return (w1 + w2) / (2 * math.sqrt(w1 * w2 * (1 + a0 * beta)))


def textbook_margin(zeta):
    # phase margin of an integrator and one pole in unity feedback
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# Linear settling

def test_one_pole_settles_in_ln1000_tau():
    print("model: a one-pole loop settles to 0.1% in ln(1000) closed-loop time constants")
    a0, p1 = 1000.0, 1e4
    tau = closed_loop_tau(a0, p1)
    t_step = 5 * tau
    t = np.linspace(0, t_step + 25 * tau, 30001)
    t, v = one_pole(a0, p1).transient(step_source(t_step), t[-1], t)
    settle = measure.settling_time(t, v, t_step)
    print(f"model: tau {tau * 1e9:.2f} ns, settling {settle * 1e9:.2f} ns against {math.log(1000) * tau * 1e9:.2f} ns")
    assert settle == pytest.approx(math.log(1000) * tau, rel=0.01)

    # check the DC gain of the finite A0
    alpha = 2000 / 3100
    assert v[-1] - v[0] == pytest.approx(STEP * alpha * a0 / (1 + a0 * BETA), rel=1e-4)


@pytest.mark.parametrize("margin", [45.0, 60.0])
def test_two_pole_overshoot_and_margin(margin):
    print(f"model: a two-pole loop with {margin:g} deg of margin overshoots as the second-order form says")
    a0, p1 = 1e5, 1e3
    p2 = brentq(lambda p: two_pole_margin(a0, p1, p)[1] - margin, 1e6, 1e10)
    amplifier = Amplifier(Ota(a0=a0, p1_hz=p1, p2_hz=p2), FEEDBACK)

    # compare the margin that crossover() reads with the exact and the textbook one
    freq = grid()
    f_cross, found = crossover(freq, amplifier.loop_gain(freq))
    zeta = second_order_zeta(a0, p1, p2)
    print(f"model: p2 {p2 / 1e6:.1f} MHz, crossover {f_cross / 1e6:.2f} MHz, margin {found:.2f} deg, zeta {zeta:.3f}")
    assert f_cross == pytest.approx(two_pole_margin(a0, p1, p2)[0], rel=1e-3)
    assert found == pytest.approx(margin, abs=0.05)
    assert found == pytest.approx(textbook_margin(zeta), abs=0.5)

    # run the step
    wn = 2 * math.pi * math.sqrt(p1 * p2 * (1 + a0 * BETA))
    t_step = 2 / wn
    t = np.linspace(0, t_step + 60 / (zeta * wn), 40001)
    t, v = amplifier.transient(step_source(t_step), t[-1], t)
    final = np.mean(v[-2000:])
    overshoot = (v.max() - final) / (final - v[0])
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    print(f"model: overshoot {overshoot * 100:.2f}% against {expected * 100:.2f}%")
    assert overshoot == pytest.approx(expected, rel=0.02)


# Slew

def test_slew_limited_step():
    print("model: a slew-limited step takes swing/SR plus at most the linear tail")
    a0, p1 = 1e4, 1e3
    tau = closed_loop_tau(a0, p1)
    swing = STEP * (2000 / 3100) * a0 / (1 + a0 * BETA)
    slew = swing / (10 * tau)
    t_step = 5 * tau
    t = np.linspace(0, t_step + 40 * tau, 40001)
    t, v = one_pole(a0, p1, slew).transient(step_source(t_step), t[-1], t)

    # bound the settling between the slewing alone and the slewing plus a whole linear settling
    settle = measure.settling_time(t, v, t_step)
    low = swing / slew
    high = swing / slew + math.log(1000) * tau
    print(f"model: settling {settle / tau:.2f} tau between {low / tau:.2f} and {high / tau:.2f} tau")
    assert low < settle < high + 0.5 * tau

    # read the steepest edge
    rate = np.max(np.abs(np.gradient(v, t)))
    print(f"model: steepest edge {rate / 1e6:.4f} V/us against a slew rate of {slew / 1e6:.4f} V/us")
    assert rate == pytest.approx(slew, rel=0.02)


# Distortion

# a stage whose numbers were worked by hand: D = 1.05 + 1.9 * 0.025 = 1.0975 and
# cubic = (1.9 * -0.08 - 0.005) / D = -0.1430524
STAGE = OutputStage(c1=-0.025, c3=-0.08, d1=1.05, d3=0.005, miller_ratio=0.9)


def test_stage_error_of_a_known_stage():
    print("model: e(y) = ((1 + C1/Cc) c3 - d3) y^3 / (d1 - (1 + C1/Cc) c1), worked by hand")
    assert STAGE.gain_term == pytest.approx(1.0975, rel=1e-12)
    assert STAGE.cubic == pytest.approx(-0.157 / 1.0975, rel=1e-12)
    assert STAGE.error(0.4) == pytest.approx(-0.157 / 1.0975 * 0.064, rel=1e-12)
    assert STAGE.hd3_open(0.4) == pytest.approx(0.157 / 1.0975 * 0.16 / 4, rel=1e-12)
    assert 20 * math.log10(STAGE.hd3_open(0.4)) == pytest.approx(-44.85, abs=0.01)

    # the leak of the dominant pole is the drivers' curve over c1
    y = np.linspace(-0.5, 0.5, 11)
    assert STAGE.needed(y) == pytest.approx(y + 3.2 * y ** 3, abs=1e-15)


def test_gate_share_scales_the_drivers_error():
    print("model: o1's capacitive divider raises the drivers' share by (1 + C1/Cc), the followers' not")
    drivers = [OutputStage(-0.025, -0.08, 1.05, 0.0, ratio) for ratio in (0.0, 1.0)]
    followers = [OutputStage(-0.025, 0.0, 1.05, 0.005, ratio) for ratio in (0.0, 1.0)]
    assert drivers[1].cubic / drivers[0].cubic == pytest.approx(2 * 1.075 / 1.1, rel=1e-12)
    assert followers[1].cubic / followers[0].cubic == pytest.approx(1.075 / 1.1, rel=1e-12)

    # both compress, so their shares add
    assert abs(STAGE.cubic) > abs(drivers[1].cubic * 1.075 / 1.0975)


def test_stage_output_inverts_the_error():
    print("model: output(x) solves y - e(y) = x")
    for x in (-0.6, -0.4, -0.01, 0.0, 0.2, 0.45):
        y = STAGE.output(x)
        assert y - STAGE.error(y) == pytest.approx(x, abs=1e-14)
    assert STAGE.output(0.4) < 0.4


def test_stage_without_gain_is_refused():
    print("model: a stage whose o2 and o1 terms cancel, or with a negative C1/Cc, is refused")
    with pytest.raises(ModelError):
        OutputStage(0.5, 0.0, 1.0, 0.0, 1.0)
    with pytest.raises(ModelError):
        OutputStage(-0.025, -0.08, 1.05, 0.005, -0.1)


def test_closed_loop_hd3_is_divided_by_one_plus_t():
    print("model: Amplifier.hd3 is the stages' HD3 at the output over |1 + T| at the third harmonic")
    amplifier = case_corner().amplifier
    for f0 in (1e6, 5e6, 8e6):
        expected = amplifier.stage.hd3_open(0.4) / abs(1 + amplifier.loop_gain(3 * f0))
        assert amplifier.hd3(0.4, f0) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ModelError):
        Amplifier(amplifier.ota, amplifier.feedback).hd3(0.4, 5e6)


def test_transient_sine_gives_predicted_hd3():
    print("model: a 5 MHz sine through the stages' error and the loop gives Amplifier.hd3 within 1 dB")
    corner = case_corner()
    ota = corner.amplifier.ota
    amplifier = Amplifier(Ota(ota.a0, ota.p1_hz, ota.p2_hz, ota.z_hz), corner.amplifier.feedback,
                          corner.amplifier.stage)
    f0, peak = 5e6, 0.4
    amplitude = peak / abs(amplifier.closed_loop(f0))
    periods, points = 4, 256
    start = 0.5e-6
    t = start + np.arange(periods * points + 1) / (points * f0)
    t, v = amplifier.transient(lambda time: amplitude * math.sin(2 * math.pi * f0 * time), t[-1], t)
    found = measure.harmonic_distortion(t, v, f0, periods, start)
    predicted = 20 * math.log10(amplifier.hd3(found.fundamental, f0))
    print(f"model: output {found.fundamental:.4f} V, HD3 {found.hd3_dbc:.2f} dBc against {predicted:.2f} dBc")
    assert found.fundamental == pytest.approx(peak, rel=0.01)
    assert found.hd3_dbc == pytest.approx(predicted, abs=1.0)


def test_degenerated_pair_of_a_known_cubic():
    print("model: the pair's current is tanh at rho 0, and its cubic falls as (1 - rho)")
    limit = 0.2
    for rho in (0.0, 0.35, 0.7):
        ota = Ota(2000, 50e3, math.inf, slew_v_per_s=limit * 2000 * 2 * math.pi * 50e3, degeneration=rho)
        assert ota.v_limit == pytest.approx(limit, rel=1e-12)
        v = 0.01
        cubic = (ota.pair(v) - v) / v ** 3
        assert cubic == pytest.approx(-(1 - rho) / (3 * limit ** 2), rel=0.01)
        assert ota.pair(10.0) == pytest.approx(limit, rel=1e-6)
        assert ota.pair(-10.0) == pytest.approx(-limit, rel=1e-6)
    bare = Ota(2000, 50e3, math.inf, slew_v_per_s=limit * 2000 * 2 * math.pi * 50e3)
    assert bare.pair(0.1) == pytest.approx(limit * math.tanh(0.5), rel=1e-12)
    with pytest.raises(ModelError):
        Ota(2000, 50e3, math.inf, degeneration=1.0)


# Parameters

def test_corner_round_trip():
    print("model: to_dict and from_dict round-trip, also through JSON")
    corner = case_corner()
    assert Corner.from_dict(corner.to_dict()) == corner
    assert Corner.from_dict(json.loads(json.dumps(corner.to_dict()))) == corner

    # keep an infinite pole and a linear stage
    linear = Corner(Amplifier(Ota(1e3, 1e4, math.inf), FEEDBACK), CommonModeLoop(100.0, 1e5, 8e7),
                    Noise(300.0, (1e3, 1e8), (8.0, 8.0)))
    assert Corner.from_dict(json.loads(json.dumps(linear.to_dict()))) == linear


@pytest.mark.parametrize("path", [("ota",), ("ota", "a0"), ("feedback", "r_in"), ("common_mode",),
                                  ("common_mode", "t0"), ("noise", "ota_nv"), ("noise",), ("stage", "c3")])
def test_incomplete_corner_is_refused(path):
    print(f"model: parameters without {'.'.join(path)} are refused")
    data = copy.deepcopy(case_corner().to_dict())
    group = data
    for key in path[:-1]:
        group = group[key]
    del group[path[-1]]
    with pytest.raises(ModelError):
        Corner.from_dict(data)


def test_wrong_values_are_refused():
    print("model: a non-positive or non-numeric parameter is refused")
    for group, key, value in (("ota", "a0", -1.0), ("ota", "p1_hz", "fast"), ("feedback", "r_source", -5.0),
                              ("noise", "ota_nv", [8.0])):
        data = copy.deepcopy(case_corner().to_dict())
        data[group][key] = value
        with pytest.raises(ModelError):
            Corner.from_dict(data)


def test_parameters_that_are_not_a_mapping_are_refused():
    print("model: a list in place of the parameters is refused")
    with pytest.raises(ModelError):
        Corner.from_dict([1, 2, 3])


def test_stage_without_linear_term_is_refused():
    print("model: an output stage with c1 = 0 is refused")
    with pytest.raises(ModelError):
        OutputStage(0.0, 0.1, 1.05, 0.005, 0.9)


# Noise

def test_input_noise_is_the_hand_sum():
    print("model: input noise is 4kTR of both sides plus the OTA's density over alpha")
    four_kt = 4 * 1.380649e-23 * 300.0
    gain = 2000 / 1100
    alpha = 2000 / 3100
    resistors = [100.0, 1000.0, 2000.0 / gain ** 2] * 2
    ota = 8e-9 / alpha
    expected = math.sqrt(sum(four_kt * r for r in resistors) + ota ** 2) * 1e9
    noise = Noise(300.0, (1e3, 1e8), (8.0, 8.0))
    print(f"model: {expected:.3f} nV/rtHz by hand")
    assert BOLTZMANN == 1.380649e-23
    assert expected == pytest.approx(14.50, abs=0.01)
    assert noise.input_nv(FEEDBACK, 1e6) == pytest.approx(expected, rel=1e-12)
    assert noise.input_nv(FEEDBACK, np.array([1e4, 1e7])) == pytest.approx([expected, expected], rel=1e-12)

    # interpolate the OTA's density on log axes
    flicker = Noise(300.0, (1e3, 1e5), (80.0, 8.0))
    assert flicker.ota_density(1e4) == pytest.approx(math.sqrt(80.0 * 8.0) * 1e-9, rel=1e-12)


def test_pole_pair_gain_and_step():
    print("model: a pole pair scales A by Q at f0 with 90 deg more lag, and a far pair leaves the step alone after its edge")
    plain = Ota(a0=2000, p1_hz=50e3, p2_hz=1e9)
    paired = Ota(a0=2000, p1_hz=50e3, p2_hz=1e9, f0_hz=200e6, q=1.5)
    ratio = paired.gain(200e6) / plain.gain(200e6)
    assert abs(ratio) == pytest.approx(1.5, rel=1e-9)
    assert math.degrees(np.angle(ratio)) == pytest.approx(-90, abs=1e-6)
    far = Ota(a0=2000, p1_hz=50e3, p2_hz=1e9, f0_hz=20e9, q=0.7)
    times = np.linspace(0, 200e-9, 801)
    _, base = Amplifier(plain, FEEDBACK).transient(step_source(20e-9), times[-1], times)
    _, moved = Amplifier(far, FEEDBACK).transient(step_source(20e-9), times[-1], times)
    # the pair delays the edge by about 1/(w0 Q), 11 ps, so compare once the step has settled
    after = times > 60e-9
    assert np.max(np.abs(moved - base)[after]) < 1e-4 * np.max(np.abs(base))
    with pytest.raises(ModelError):
        Ota(a0=2000, p1_hz=50e3, p2_hz=1e9, f0_hz=200e6, q=0)
