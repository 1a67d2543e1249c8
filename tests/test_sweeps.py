# Tests of the characterisation sweeps

import math
import shutil
from pathlib import Path

import pytest

from hatba import sweeps
from hatba.sweeps import Step, SweepError

CASES = Path(__file__).resolve().parent / "cases" / "sweeps"
COMPRESSION = sweeps.SWEEPS["compression"]
CM_RANGE = sweeps.SWEEPS["cm-range"]


def write_runs(root, sweep, corners, post="post_good.log", cells="cells_extracted.spice"):
    for corner in corners:
        for value in sweep.values:
            folder = root / sweeps.run_folder("build/sweeps/x", sweep, corner, value)
            folder.mkdir(parents=True)
            shutil.copy(CASES / post, folder / "post.log")
            shutil.copy(CASES / cells, folder / "cells.spice")


def compression_steps(scale=1.0):
    # a cubic of gain two behind the mixer's 100 Ohm, stepped as the sweep steps amp
    steps = []
    for amp in COMPRESSION.values:
        peak = 2 * amp * 1000 / 1100 * scale
        gain = 2 - 0.75 * 0.6 * peak ** 2
        steps.append(Step(amp, {"gain": gain, "phase_deg": -0.5, "in_vppd": 2 * peak, "out_vppd": 2 * peak * gain,
                                "in_cm_v": 0.89, "out_cm_v": 0.7}))
    return steps


def cm_steps(gains, phase=-0.5):
    return [Step(level, {"gain": gain, "phase_deg": phase, "in_vppd": 0.36, "out_vppd": 0.8 * gain / 2,
                         "in_cm_v": level - 0.01, "out_cm_v": 0.7})
            for level, gain in zip(CM_RANGE.values, gains)]


def test_command_and_folders():
    print("sweeps: one signoff sim call holds both corners and every step")
    assert sweeps.command(COMPRESSION, "build/sweeps/compression") == [
        "signoff", "sim", "signoff/hatba.toml", "compression", "--corner", "ss_cold,ff_hot",
        "--at", "amp=0.02,0.11,0.22,0.28,0.33,0.38,0.44,0.5", "-j", "2", "--out", "build/sweeps/compression"]
    assert sweeps.command(CM_RANGE, "out", 1)[7] == "mixcm=0.6,0.65,0.7,0.75,0.8,0.85,0.9,1.1,1.4"
    assert sweeps.run_folder("out", CM_RANGE, "ff_hot", 1.0) == Path("out/spec/cm_range/ff_hot_mixcm_1")
    assert len(COMPRESSION.values) <= 8 and len(CM_RANGE.values) <= 9


def test_reads_a_step():
    print("sweeps: every figure of a good post.log is read")
    figures = sweeps.read_step(CASES / "post_good.log")
    assert figures == {"gain": 1.99571, "phase_deg": -0.54, "in_vppd": 0.0733443, "out_vppd": 0.146375,
                       "in_cm_v": 0.891921, "out_cm_v": 0.699823}


@pytest.mark.parametrize("case, message", [
    ("post_nan.log", "gain is nan"),
    ("post_garbled.log", "in_vppd is not a number"),
    ("post_missing.log", "0 lines 'out_cm_v"),
    ("post_twice.log", "2 lines 'gain"),
    ("post_absent.log", "no such file"),
])
def test_garbled_step_fails(case, message):
    print(f"sweeps: {case} must fail with '{message}'")
    with pytest.raises(SweepError, match=message):
        sweeps.read_step(CASES / case)


def test_collects_every_step(tmp_path):
    print("sweeps: eight steps at two corners are collected from extracted runs")
    write_runs(tmp_path, COMPRESSION, sweeps.CORNERS)
    steps = sweeps.collect(COMPRESSION, "build/sweeps/x", root=tmp_path)
    assert list(steps) == ["ss_cold", "ff_hot"]
    assert [step.value for step in steps["ff_hot"]] == list(COMPRESSION.values)
    assert steps["ss_cold"][0].figures["gain"] == 1.99571


def test_missing_or_schematic_runs_fail(tmp_path):
    print("sweeps: a missing run and a garbled one are both named in one error")
    write_runs(tmp_path, CM_RANGE, sweeps.CORNERS)
    shutil.rmtree(tmp_path / sweeps.run_folder("build/sweeps/x", CM_RANGE, "ff_hot", 1.4))
    (tmp_path / sweeps.run_folder("build/sweeps/x", CM_RANGE, "ss_cold", 0.6) / "post.log").write_text("gain = \n")
    with pytest.raises(SweepError) as caught:
        sweeps.collect(CM_RANGE, "build/sweeps/x", root=tmp_path)
    text = str(caught.value)
    assert "ff_hot_mixcm_1.4: no cells.spice" in text and "ss_cold_mixcm_0.6/post.log: 0 lines 'gain" in text
    assert str(tmp_path) not in text

    print("sweeps: runs on the schematic core fail")
    other = tmp_path / "schematic"
    write_runs(other, CM_RANGE, ["ss_cold"], cells="cells_schematic.spice")
    with pytest.raises(SweepError, match="is the extracted layout"):
        sweeps.collect(CM_RANGE, "build/sweeps/x", ["ss_cold"], root=other)


def test_ignored_parameter_fails():
    print("sweeps: an input that does not follow amp or mixcm fails")
    sweeps.check_levels(COMPRESSION, {"ss_cold": compression_steps()})
    flat = [step._replace(figures={**step.figures, "in_vppd": 0.4}) for step in compression_steps()]
    with pytest.raises(SweepError, match="amp 0.02: the input is"):
        sweeps.check_levels(COMPRESSION, {"ss_cold": flat})
    sweeps.check_levels(CM_RANGE, {"ff_hot": cm_steps([2.0] * 9)})
    stuck = [step._replace(figures={**step.figures, "in_cm_v": 0.89}) for step in cm_steps([2.0] * 9)]
    with pytest.raises(SweepError, match="mixcm 0.6: the input common mode"):
        sweeps.check_levels(CM_RANGE, {"ff_hot": stuck})


def test_compression_record():
    print("sweeps: a known cubic gives its 1 dB point and a record naming the command and revision")
    steps = {"ss_cold": compression_steps(), "ff_hot": compression_steps(0.8)}
    points = sweeps.compression_points(steps)
    expected_peak = math.sqrt(2 * (1 - 10 ** (-1 / 20)) / (0.75 * 0.6))
    expected_out = 2 * expected_peak * 2 * 10 ** (-1 / 20)
    print(f"sweeps: expect {expected_out:.4f} Vppd at both corners, got "
          f"{points['ss_cold'].output_vppd:.4f} and {points['ff_hot'].output_vppd:.4f}")
    for point in points.values():
        assert point.output_vppd == pytest.approx(expected_out, rel=0.01)
    arguments = sweeps.command(COMPRESSION, "build/sweeps/compression")
    text = sweeps.compression_record(COMPRESSION, steps, points, arguments, "commit 0123abcd, with no uncommitted changes",
                                     100.0, 190.0, 2)
    assert " ".join(arguments) in text
    assert "commit 0123abcd, with no uncommitted changes" in text and "extracted" in text
    point = points["ss_cold"]
    assert f"| ss_cold | {point.small_signal_gain:.4f} | {point.output_vppd:.3f} | {point.input_vppd:.3f} |" in text
    assert "100 s of wall time and 190 s of CPU time" in text

    print("sweeps: a sweep that stops short of 1 dB fails with its corner")
    with pytest.raises(SweepError, match="ff_hot: .*short of 1 dB"):
        sweeps.compression_points({"ff_hot": compression_steps(0.3)})


def test_cm_range_record():
    print("sweeps: a known gain table gives its 1% range, one edge open at the sweep's end")
    gains = [1.99, 1.99, 1.995, 1.996, 1.996, 1.996, 1.996, 1.988, 1.90]
    steps = {"ss_cold": cm_steps(gains)}
    ranges = sweeps.gain_ranges(steps)
    assert ranges["ss_cold"].low == 0.6 and ranges["ss_cold"].low_open
    assert ranges["ss_cold"].high == pytest.approx(1.1 + 0.3 * 0.008 / 0.088, abs=1e-9)
    assert ranges["ss_cold"].high_steps == (1.4, 1.1)
    arguments = sweeps.command(CM_RANGE, "build/sweeps/cm_range")
    text = sweeps.cm_range_record(CM_RANGE, steps, ranges, arguments, "commit 0123abcd, with uncommitted changes outside runs/",
                                  50.0, 95.0, 2)
    assert "| ss_cold | 1.9960 | 0.60 or lower (end of the sweep) |  | 1.127 | 1.1 and 1.4 V |" in text
    assert "| 1.4 | 1.390 | 1.9000 | -0.5 | 0.760 | 0.700 | no |" in text

    print("sweeps: a gain outside 1% at 0.9 V fails")
    with pytest.raises(SweepError, match="ss_cold: the gain at the centre"):
        sweeps.gain_ranges({"ss_cold": cm_steps([2.0] * 6 + [1.9] + [2.0] * 2)})

    print("sweeps: a gain of two far out of phase fails rather than count as inside")
    with pytest.raises(SweepError, match="mixcm 0.6: the gain is 2 but 30.0 deg"):
        sweeps.gain_ranges({"ss_cold": cm_steps([2.0] * 9, phase=30.0)})


def test_revision_names_a_commit():
    print("sweeps: the revision names the commit and whether it had changes")
    text = sweeps.revision()
    assert text.startswith("commit ") and "uncommitted changes" in text
