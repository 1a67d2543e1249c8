# Tests of the rejection record

import subprocess
import sys
from pathlib import Path

import pytest

from hatba import rejection
from hatba.rejection import RejectionError

ROOT = Path(__file__).resolve().parents[1]

# lines of a sample's run.log as ngspice 45 prints its measures
LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 151
{lines}
Note: Simulation executed from .control section
"""


def write_sample(spec, bench, corner, seed, values, extracted=True):
    folder = spec / bench / f"{corner}_sample_{seed}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.option seed={seed} \n.temp 27\n")
    core = "* hatba_core, extracted by Magic" if extracted else "* hatba_core, schematic"
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{core}\n")
    lines = "\n".join(f"{name:<20}=  {value}" for name, value in values.items())
    (folder / "run.log").write_text(LOG.format(lines=lines))
    return folder


def write_run(spec, corner="tt", samples=3):
    # sample k gets figures of -60 - 10 k dB, so sample 1 is the worst
    for bench, names in rejection.FIGURES.items():
        for sample in range(1, samples + 1):
            write_sample(spec, bench, corner, 10000 + sample,
                         {name: f"{-60 - 10 * sample:.6e}" for name in names})


def test_worst_sample(tmp_path):
    print("rejection: worst is the greatest figure, with its seed")
    write_run(tmp_path)
    results = rejection.read_bench(tmp_path, "psrr", "tt", 3)
    worst, seed, median, best = rejection.summarise(results, "psrr_dm_1m_db")
    assert (worst, seed, median, best) == (-70, 10001, -80, -90)


def test_record_command(tmp_path):
    print("rejection command: writes the record with its command and revision")
    write_run(tmp_path / "spec")
    out = tmp_path / "rejection.md"
    done = subprocess.run([sys.executable, "-m", "hatba.rejection", tmp_path / "spec", "--samples", "3",
                           "--command", "signoff sim signoff/hatba.toml psrr cmrr", "--out", out],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    text = out.read_text()
    assert "signoff sim signoff/hatba.toml psrr cmrr" in text and "revision " in text
    assert "extracted" in text
    assert "| cmrr_dm_1m_db | mixer common mode to the differential output at 1 MHz | -70.0 | 10001 |" in text


@pytest.mark.parametrize("fault, message", [
    ("missing log", "run.log: no such file"),
    ("missing figure", "no line 'psrr_cm_10m_db = number'"),
    ("garbled figure", "not a number"),
    ("nan figure", "is nan"),
    ("schematic core", "not the extracted one"),
    ("missing sample", "2 sample folders"),
    ("no seed", "0 seed options"),
])
def test_record_rejects(tmp_path, fault, message):
    print(f"rejection: {fault} must fail with no record")
    spec = tmp_path / "spec"
    write_run(spec)
    folder = spec / "psrr" / "tt_sample_10002"
    log = folder / "run.log"
    if fault == "missing log":
        log.unlink()
    elif fault == "missing figure":
        log.write_text(log.read_text().replace("psrr_cm_10m_db", "psrr_cm_10m"))
    elif fault == "garbled figure":
        log.write_text(log.read_text().replace("-8.000000e+01", "-8.0000O0e+01", 1))
    elif fault == "nan figure":
        log.write_text(log.read_text().replace("-8.000000e+01", "nan", 1))
    elif fault == "schematic core":
        (folder / "cells.spice").write_text("* hatba_core, schematic\n")
    elif fault == "missing sample":
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    elif fault == "no seed":
        (folder / "run.sp").write_text("* run at tt\n")

    out = tmp_path / "rejection.md"
    done = subprocess.run([sys.executable, "-m", "hatba.rejection", spec, "--samples", "3",
                           "--command", "signoff sim", "--out", out],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert message in done.stderr
    assert not out.exists()


def test_read_figures(tmp_path):
    print("rejection: a figure printed twice must fail")
    log = tmp_path / "run.log"
    log.write_text("psrr_dm_1m_db = -50\n")
    assert rejection.read_figures(log, ["psrr_dm_1m_db"]) == {"psrr_dm_1m_db": -50}
    log.write_text("psrr_dm_1m_db = -50\npsrr_dm_1m_db = -55\n")
    with pytest.raises(RejectionError, match="more than once"):
        rejection.read_figures(log, ["psrr_dm_1m_db"])
    with pytest.raises(RejectionError, match="no such file"):
        rejection.read_figures(tmp_path / "absent.log", ["psrr_dm_1m_db"])
