# Tests of the multitone bench

import json
import math

import numpy as np
import pytest

from hatba import multitone, sndr


def write_tones(path, **changes):
    data = {"bins": [12, 57, 133], "phases": [0.3, 1.2, 2.9], "amplitudes": [0.03, 0.03, 0.03],
            "resolution_hz": 100e3, "samples": 4096}
    data.update(changes)
    path.write_text(json.dumps(data))
    return path


def test_tones_file_is_read(tmp_path):
    print("multitone: the tones file gives the bins, phases, amplitudes and the grid")
    tones, resolution, samples = multitone.read_tones(write_tones(tmp_path / "tones.json"))
    assert list(tones.bins) == [12, 57, 133]
    assert resolution == 100e3 and samples == 4096


@pytest.mark.parametrize("change", [{"bins": [12, 57]}, {"amplitudes": ["a", 1, 2]}, {"resolution_hz": 0},
                                    {"samples": None}])
def test_garbled_tones_file_fails(tmp_path, change):
    print(f"multitone: a tones file with {change} is refused")
    with pytest.raises(multitone.MultitoneError):
        multitone.read_tones(write_tones(tmp_path / "tones.json", **change))
    with pytest.raises(multitone.MultitoneError):
        multitone.read_tones(tmp_path / "none.json")


def test_deck_carries_each_tone_as_a_cosine(tmp_path):
    print("multitone: each side carries half of every tone, turned to a cosine, on a 0.9 V common mode")
    tones, resolution, samples = multitone.read_tones(write_tones(tmp_path / "tones.json"))
    text, skip = multitone.deck("/h.spice", "cells.spice", tones, resolution, samples)
    assert "vtonep0 tonep0 0 sin(0.9 1.500000000e-02 1.200000000e+06 0 0 107.188733854)" in text
    assert "vtonen2 mixn tonen1 sin(0 -1.500000000e-02 1.330000000e+07 0 0 256.157760588)" in text
    step = 1 / (resolution * samples)
    assert skip == math.ceil(sndr.START_UP / step)
    assert f"tran {step / 5:.9e} {(skip + samples) * step:.9e} 0 {step / 5:.9e}" in text


def test_record_is_taken_on_the_grid(tmp_path):
    print("multitone: the record is the output on the record's own grid, and a short run fails")
    resolution, samples, skip = 1e6, 64, 3
    step = 1 / (resolution * samples)
    time = np.arange(0, (skip + samples) * step + step / 10, step / 5)
    wave = np.cos(2 * math.pi * 5e6 * time)
    lines = ["time v(outp) v(outn)"] + [f"{t:.12e} {v / 2:.12e} {-v / 2:.12e}" for t, v in zip(time, wave)]
    (tmp_path / "multitone.dat").write_text("\n".join(lines) + "\n")
    values = multitone.record(tmp_path / "multitone.dat", resolution, samples, skip)
    grid = (skip + np.arange(samples)) * step
    assert values == pytest.approx(np.cos(2 * math.pi * 5e6 * grid), abs=1e-9)
    with pytest.raises(multitone.MultitoneError):
        multitone.record(tmp_path / "multitone.dat", resolution, samples, skip + 2)
