# Tests of the distortion mechanism bench and its record

import cmath
import math
import re

import numpy as np
import pytest

from hatba import hd3_mechanism as mechanism
from hatba import mechanism_record

GAIN_STAGE = """* gain stage
.subckt hatba_gain_stage o1p o1n o2p o2n vbn en enb vdd vss
xm2p o2p o1p vsw vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=30 ad=87 as=92.8 pd=608.7 ps=649.3
xm3p o2p vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xhead vsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.35 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.5
.ends hatba_gain_stage
"""
CORE = "xgain o1p o1n o2p o2n vbn en enb vdd vss hatba_gain_stage\n"

# an operating point typed in, the signs as ngspice reports a PMOS's
PMOS = {"id": 315e-6, "vgs": 0.785, "vds": 0.367, "vbs": -0.0118, "gm": 4.48e-3, "gds": 87.6e-6, "gmbs": 1.09e-3,
        "cgs": -1.155e-12, "cgd": -9.3e-16, "cgb": -7.65e-13, "cgso": 1.16e-14, "cgdo": 1.16e-14, "cgbo": 3e-18,
        "capbd": 1.81e-13, "capbs": 2.26e-13}
NMOS = dict(PMOS, id=315e-6, vgs=0.75, vds=1.24, vbs=0.0, gm=7.9e-3, gds=50e-6, gmbs=1.9e-3)


def evaluate(expression, voltages):
    # the B-source's current with v(a,b) taken from a table of node voltages
    text = re.sub(r"v\((\w+),\s*(\w+)\)", lambda m: f"({voltages[m.group(1)]} - {voltages[m.group(2)]})",
                  expression)
    return eval(text, {"__builtins__": {}})


def current(lines, voltages):
    line = next(line for line in lines if line.startswith("b"))
    return line.split()[1:3], evaluate(line.split(" i = ", 1)[1], voltages)


def test_linear_pmos_carries_its_current_and_conductances():
    print("hd3 mechanism: a linear PMOS gives id at its operating point, and gm and gds about it")
    nodes = ["o2p", "o1p", "vsw", "vdd"]
    at_op = {"vsw": 1.608, "o1p": 1.608 - 0.785, "o2p": 1.608 - 0.367, "vdd": 1.608 + 0.0118}
    lines = mechanism.linear_device("xm2p", nodes, "pfet_01v8_lvt", "", PMOS)
    terminals, value = current(lines, at_op)
    assert terminals == ["vsw", "o2p"]
    assert value == pytest.approx(315e-6, rel=1e-9)

    # a lower gate draws gm more, a lower drain gds more, from source to drain
    assert current(lines, dict(at_op, o1p=at_op["o1p"] - 0.01))[1] - value == pytest.approx(4.48e-5, rel=1e-6)
    assert current(lines, dict(at_op, o2p=at_op["o2p"] - 0.1))[1] - value == pytest.approx(8.76e-6, rel=1e-6)
    assert "cxm2p_gs o1p vsw 1.166600e-12" in lines
    assert "cxm2p_db o2p vdd 1.810000e-13" in lines


def test_linear_nmos_and_held_halves():
    print("hd3 mechanism: a linear NMOS, and a driver with its drain or its gate held, keep the operating point")
    nodes = ["o2p", "vbn", "vss", "vss"]
    at_op = {"vss": 0.0, "vbn": 0.75, "o2p": 1.24}
    lines = mechanism.linear_device("xm3p", nodes, "nfet_01v8", "", NMOS)
    terminals, value = current(lines, at_op)
    assert terminals == ["o2p", "vss"]
    assert value == pytest.approx(315e-6, rel=1e-9)
    assert current(lines, dict(at_op, vbn=0.76))[1] - value == pytest.approx(7.9e-5, rel=1e-6)

    line = "xm2p o2p o1p vsw vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=30"
    held = mechanism.held_drain("xm2p", ["o2p", "o1p", "vsw", "vdd"], "pfet_01v8_lvt", line, PMOS)
    assert held[0].startswith("xm2p xm2p_held o1p vsw vdd ")
    assert "bxm2p_hold xm2p_hold 0 v = v(vsw) + -1*3.670000e-01" in held
    assert "fxm2p_copy 0 o2p vxm2p_sense 1" in held
    gate = mechanism.held_gate("xm2p", ["o2p", "o1p", "vsw", "vdd"], "pfet_01v8_lvt", line, PMOS)
    assert gate[0].startswith("xm2p o2p xm2p_gate vsw vdd ")
    assert "bxm2p_gate xm2p_gate 0 v = v(vsw) + -1*7.850000e-01" in gate


def test_parts_edit_the_right_devices():
    print("hd3 mechanism: a part edits only its own devices, and the short replaces the supply switch")
    lines = mechanism.logical(GAIN_STAGE)
    spans = mechanism.subcircuits(lines)
    cells = mechanism.block_cells(CORE)
    op = {"xgain.xm2p": PMOS, "xgain.xm3p": NMOS, "xgain.xhead": PMOS}
    drivers = mechanism.edited_netlist(lines, cells, spans, ("named", [("xgain", "xm2p")], "linear"), op)
    assert any(line.startswith("bxm2p_linear vsw o2p") for line in drivers)
    assert any(line.startswith("xm3p ") for line in drivers)
    short = mechanism.edited_netlist(lines, cells, spans, ("named", [("xgain", "xhead")], "short"), op)
    assert "vhead_short vdd vsw 0" in short
    junctions = "\n".join(mechanism.edited_netlist(lines, cells, spans, ("on_o1_o2", None, "junction"), op))
    assert "xm2p o2p o1p vsw vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=1 nf=30 ad=0 as=92.8 pd=0" in junctions
    assert "cxm3p_junction o2p vss" in junctions
    with pytest.raises(mechanism.MechanismError):
        mechanism.edited_netlist(lines, cells, spans, ("named", [("xgain", "xm9p")], "linear"), op)


def test_operating_point_lines_are_checked():
    print("hd3 mechanism: an operating point with a missing device or a garbled value fails")
    values = " ".join(["1e-6"] * len(mechanism.OP_PARAMETERS))
    good = f"device xgain.xm2p {values}\ndevice xgain.xm3p {values}\n"
    assert set(mechanism.parse_op(good, 2)) == {"xgain.xm2p", "xgain.xm3p"}
    with pytest.raises(mechanism.MechanismError):
        mechanism.parse_op(good, 3)
    with pytest.raises(mechanism.MechanismError):
        mechanism.parse_op(good.replace("1e-6", "oops", 1), 2)
    nodes = mechanism.parse_nodes("xdut.xcore.o2p = 1.241\nv(outp) = 6.88e-01\nvlp#branch = 0\n")
    assert nodes == {"xdut.xcore.o2p": 1.241, "outp": 0.688}
    with pytest.raises(mechanism.MechanismError):
        mechanism.parse_nodes("nothing here\n")


def write_record(path, time, values):
    path.write_text("time v(outp) v(outn)\n" + "".join(f"{t:.9e} {v / 2:.9e} {-v / 2:.9e}\n"
                                                        for t, v in zip(time, values)))


@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_third_harmonic_with_its_phase(tmp_path, phase):
    print(f"hd3 mechanism: a fundamental at phase {phase} and a third harmonic 1/1000 of it at 30 degrees more")
    time = np.arange(0, 3e-6, 0.25e-9)
    omega = 2 * math.pi * mechanism.FREQUENCY
    wave = 0.4 * np.cos(omega * time + phase) + 0.4e-3 * np.cos(3 * (omega * time + phase) + math.radians(30))
    write_record(tmp_path / "case.dat", time, wave)
    ratio, level = mechanism.third_harmonic(tmp_path / "case.dat")
    assert level == pytest.approx(0.4, rel=1e-6)
    assert abs(ratio) == pytest.approx(1e-3, rel=1e-4)
    assert math.degrees(cmath.phase(ratio)) == pytest.approx(30.0, abs=0.1)


def test_third_order_products_with_their_phases(tmp_path):
    print("hd3 mechanism: two tones and products of -40 and -50 dB against the smaller tone are read back")
    time = np.arange(0, 2.2667e-6, 0.25e-9)
    low, high = mechanism.TONES
    wave = (0.2 * np.cos(2 * math.pi * low * time + 0.3) + 0.19 * np.cos(2 * math.pi * high * time - 0.5)
            + 1.9e-3 * np.cos(2 * math.pi * (2 * low - high) * time + 2 * 0.3 + 0.5)
            + 0.6e-3 * np.cos(2 * math.pi * (2 * high - low) * time + 2 * -0.5 - 0.3 + math.pi / 2))
    write_record(tmp_path / "case.dat", time, wave)
    (lower, upper), level = mechanism.third_order_product(tmp_path / "case.dat")
    assert level == pytest.approx(0.19, rel=1e-3)
    assert 20 * math.log10(abs(lower)) == pytest.approx(-40.0, abs=0.01)
    assert cmath.phase(lower) == pytest.approx(0.0, abs=1e-3)
    assert 20 * math.log10(abs(upper)) == pytest.approx(20 * math.log10(0.6 / 190), abs=0.05)
    assert cmath.phase(upper) == pytest.approx(math.pi / 2, abs=1e-3)


def test_record_reads_and_ranks_the_shares(tmp_path):
    print("mechanism record: a setting's figures are read from its log, and the largest share is named")
    folder = tmp_path / "hd3_ss_cold_lp0" / "spec" / "hd3_mechanism" / "ss_cold_lp_0.0"
    folder.mkdir(parents=True)
    lines = ["base_hd3_dbc = -55.7", "base_level_v = 0.398"]
    for index, (part, _, _) in enumerate(mechanism.PARTS):
        share = -55.9 if part in ("drivers", "driver_outputs", "all") else -80.0 - index
        lines += [f"{part}_hd3_dbc = -60", f"{part}_level_v = 0.398", f"{part}_share_dbc = {share}",
                  f"{part}_share_phase_deg = -116"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    figures = mechanism_record.read_setting("hd3", "ss_cold", 0, tmp_path)
    assert figures["drivers_share_dbc"] == -55.9
    text = mechanism_record.finding("hd3", "ss_cold", 0, figures)
    assert "The largest share is the drivers (-55.9 dBc" in text
    assert "Every other part's share is more than 10 dB below it." in text

    print("mechanism record: a missing or garbled figure fails the setting")
    (folder / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(mechanism_record.RecordError):
        mechanism_record.read_setting("hd3", "ss_cold", 0, tmp_path)
    (folder / "command.log").write_text("\n".join(lines).replace("= -55.7", "= nan") + "\n")
    with pytest.raises(mechanism_record.RecordError):
        mechanism_record.read_setting("hd3", "ss_cold", 0, tmp_path)


def test_step_figures_of_a_known_step(tmp_path):
    print("hd3 mechanism: a 0.8 V step that overshoots 2% and decays in 5 ns is read back")
    time = np.arange(0, 420e-9, 0.05e-9)
    rise = np.where(time > 20e-9, 1 - np.exp(-(time - 20e-9) / 5e-9) * np.cos(2 * math.pi * (time - 20e-9) / 40e-9), 0)
    fall = np.where(time > 220e-9, 1 - np.exp(-(time - 220e-9) / 5e-9) * np.cos(2 * math.pi * (time - 220e-9) / 40e-9), 0)
    wave = -0.4 + 0.8 * (rise - fall)
    write_record(tmp_path / "step.dat", time, wave)
    duration, overshoot = mechanism.step_figures(tmp_path / "step.dat")
    peak = max(1 - math.exp(-t / 5e-9) * math.cos(2 * math.pi * t / 40e-9) for t in np.arange(0, 60e-9, 1e-12))
    assert overshoot == pytest.approx(100 * (peak - 1), rel=1e-3)
    assert 25e-9 < duration * 1e-9 < 45e-9


def test_step_finding_names_the_parts_that_remove_the_overshoot():
    print("mechanism record: the parts whose ideal form takes the overshoot under 0.1% are named")
    figures = {"base_settle_ns": 42.1, "base_overshoot_pct": 1.23}
    for part, _, _ in mechanism.PARTS:
        figures[f"{part}_settle_ns"] = 40.0
        figures[f"{part}_overshoot_pct"] = 0.01 if part in ("drivers", "all") else 1.2
    text = mechanism_record.step_finding("tt", 1, figures)
    assert "settles in 42.1 ns with 1.23% overshoot" in text
    assert "with the drivers ideal (40.0 ns)." in text and "all" not in text.split("overshoot falls")[1]
    figures["drivers_overshoot_pct"] = 0.5
    assert "No single part" in mechanism_record.step_finding("tt", 1, figures)
