# Tests of the multitone SNDR

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from hatba import sndr
from hatba.model import Amplifier, Corner, Noise, Ota
from hatba.sndr import SndrError, Tones

CASE = Path(__file__).resolve().parent / "cases" / "model_corner.json"
RESOLUTION = 500e3
SAMPLES = 1024


# Helpers

def case_corner():
    return Corner.from_dict(json.loads(CASE.read_text())["parameters"])


def without_slew(corner, stage=True):
    ota = corner.amplifier.ota
    amplifier = Amplifier(Ota(ota.a0, ota.p1_hz, ota.p2_hz, ota.z_hz), corner.amplifier.feedback,
                          corner.amplifier.stage if stage else None)
    return dataclasses.replace(corner, amplifier=amplifier)


def write_case(path, change):
    data = json.loads(CASE.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


# Tones

def test_third_order_products_of_two_tones():
    print("sndr: bins 10 and 11 give products at 9, 12 and 30 to 33")
    assert sndr.third_order([10, 11]) == {9, 12, 30, 31, 32, 33}


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_tones_keep_products_off_each_other(seed):
    print(f"sndr: seed {seed} gives 9 distinct tones from 1 to 20 MHz with no product on a tone")
    bins, phases = sndr.choose_tones(np.random.default_rng(seed))
    again, _ = sndr.choose_tones(np.random.default_rng(seed))
    assert list(bins) == list(again)
    assert len(set(bins)) == 9
    assert 10 <= min(bins) and max(bins) <= 200
    assert not sndr.third_order(bins) & set(bins)
    assert np.all((phases >= 0) & (phases < 2 * math.pi))


def test_too_many_tones_fail():
    print("sndr: 9 tones cannot keep their products apart in 500 kHz bins")
    with pytest.raises(SndrError):
        sndr.choose_tones(np.random.default_rng(1), resolution=RESOLUTION)


# Input noise

def test_noise_sequence_has_the_model_density():
    print("sndr: a flat 14.5 nV/rtHz on a 1 ns grid gives 324 uV rms")
    noise = Noise(300.0, (1e3, 1e8), (8.0, 8.0))
    feedback = case_corner().amplifier.feedback
    density = noise.input_nv(feedback, 1e6) * 1e-9
    sequence = sndr.input_noise(noise, feedback, np.random.default_rng(4), 1e-9, 1 << 16)
    expected = density * math.sqrt(0.5 / 1e-9)
    print(f"sndr: {np.std(sequence) * 1e6:.1f} uV rms against {expected * 1e6:.1f} uV")
    assert np.std(sequence) == pytest.approx(expected, rel=0.02)


# Known answers

def test_linear_noiseless_model_is_limited_by_the_record():
    print("sndr: a linear, noiseless model with no slew limit gives an SNDR above 100 dB")
    corner = without_slew(case_corner(), stage=False)
    tones, analysis, values = sndr.measure(corner, 5, RESOLUTION, SAMPLES, count=4, noise=False)
    print(f"sndr: SNDR {analysis.sndr_db:.1f} dB, output peak {np.max(np.abs(values)):.4f} V")
    assert analysis.sndr_db > 100
    assert np.max(np.abs(values)) == pytest.approx(sndr.FULL_SCALE, rel=0.01)

    # the output amplitudes follow the closed-loop response
    response = np.abs(corner.amplifier.closed_loop(tones.bins * RESOLUTION))
    assert analysis.tone_amplitudes == pytest.approx(tones.amplitudes * response, rel=1e-4)


def test_noise_alone_gives_the_density_through_the_loop():
    print("sndr: with noise alone the SNDR is the tones over the input density times |H| in the band")
    corner = without_slew(case_corner(), stage=False)
    resolution = 250e3
    tones, analysis, _ = sndr.measure(corner, 6, resolution, SAMPLES, count=4)
    band = np.arange(1, int(sndr.BAND_HZ / resolution) + 1)
    band = band[~np.isin(band, tones.bins)]
    density = corner.noise.input_nv(corner.amplifier.feedback, band * resolution) * 1e-9
    gain = np.abs(corner.amplifier.closed_loop(band * resolution))
    expected = 10 * math.log10(np.sum(analysis.tone_amplitudes ** 2 / 2) / np.sum((density * gain) ** 2 * resolution))
    print(f"sndr: SNDR {analysis.sndr_db:.2f} dB against {expected:.2f} dB from the density")
    assert analysis.sndr_db == pytest.approx(expected, abs=1.0)


def test_two_tone_im3_of_a_known_cubic():
    print("sndr: two tones through the stages' error give 3/4 k Y1^2 Y2 at 2 f1 - f2, over |1 + T| "
          "at the product")
    corner = without_slew(case_corner())
    amplifier = corner.amplifier
    bins = np.array([8, 10])
    phases = np.array([0.3, 1.9])
    tones = Tones(bins, phases, sndr.scale(amplifier, bins, phases, RESOLUTION))
    _, values = sndr.simulate(amplifier, tones, RESOLUTION, SAMPLES)
    analysis = sndr.analyse(values, bins, int(sndr.BAND_HZ / RESOLUTION))
    amplitude = np.sqrt(2 * analysis.spectrum)
    low, high = analysis.tone_amplitudes
    k = amplifier.stage.cubic

    # compare every in-band product with its prediction
    a, b = bins
    products = ((2 * a - b, 0.75 * low ** 2 * high), (2 * b - a, 0.75 * high ** 2 * low),
                (3 * a, 0.25 * low ** 3), (2 * a + b, 0.75 * low ** 2 * high),
                (3 * b, 0.25 * high ** 3), (2 * b + a, 0.75 * high ** 2 * low))
    for product, open_loop in products:
        frequency = product * RESOLUTION
        predicted = abs(k) * open_loop / abs(1 + amplifier.loop_gain(frequency))
        error = 20 * math.log10(amplitude[product] / predicted)
        print(f"sndr: {product * RESOLUTION / 1e6:g} MHz at {20 * math.log10(amplitude[product] / high):.2f} "
              f"dBc, {error:+.2f} dB from the prediction")
        assert abs(error) < 1.0
    assert analysis.spur_bin in sndr.third_order(bins)


# Records

def test_record_and_picture(tmp_path):
    print("sndr: a short run writes its record and a small picture")
    out = tmp_path / "runs" / "sndr.md"
    png = tmp_path / "img" / "sndr.png"
    analysis = sndr.run(CASE, 7, out, png, RESOLUTION, SAMPLES, count=4, command="python3 -m hatba.sndr test")
    text = out.read_text()
    assert "hatba/sndr.py" in text and "behavioural model" in text
    assert f"| SNDR | {analysis.sndr_db:.1f} dB |" in text
    assert "| Seed | 7 |" in text
    assert 30 < analysis.sndr_db < 90
    assert 0 < png.stat().st_size < 60_000


@pytest.mark.parametrize("name, change", [
    ("no parameters", lambda data: data.pop("parameters")),
    ("no corner", lambda data: data.pop("corner")),
    ("parameters as a list", lambda data: data.update(parameters=[1, 2])),
    ("no ota group", lambda data: data["parameters"].pop("ota")),
    ("no dominant pole", lambda data: data["parameters"]["ota"].pop("p1_hz")),
    ("a text gain", lambda data: data["parameters"]["ota"].update(a0="high")),
    ("a stage as a number", lambda data: data["parameters"].update(stage=3)),
    ("no noise table", lambda data: data["parameters"]["noise"].pop("ota_freq_hz")),
])
def test_bad_parameters_fail(tmp_path, name, change):
    print(f"sndr: a parameters file with {name} fails")
    with pytest.raises(SndrError):
        sndr.load(write_case(tmp_path / "corner.json", change))


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    print("sndr: a missing file, a garbled file and a list fail, and the command says why")
    with pytest.raises(SndrError, match="no such parameters file"):
        sndr.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "parameters": {"ota": ')
    with pytest.raises(SndrError, match="not a JSON file"):
        sndr.load(garbled)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(SndrError):
        sndr.load(listed)

    # run the command on the garbled file
    out = tmp_path / "sndr.md"
    assert sndr.main([str(garbled), "--seed", "1", "--out", str(out)]) == 1
    assert "not a JSON file" in capsys.readouterr().err
    assert not out.exists()
