# Tests of the LEF writer

from pathlib import Path

import pytest

from hatba import lef

CELLS = Path(__file__).resolve().parent.parent / "cells"


def test_ports_follow_the_subcircuit():
    print("lef: the pins are the ports of .subckt hatba, in order")
    assert lef.ports(CELLS / "hatba.spice") == ["inp", "inn", "outp", "outn", "vocm", "ibias", "en", "lp", "vdd", "vss"]


def test_script_makes_only_the_ports(tmp_path):
    print("lef: Magic is asked for a pin on each port and on nothing else")
    classes = {"inp": ("input", "analog"), "vss": ("bidirectional", "ground")}
    text = lef.script(tmp_path / "hatba.gds", classes, "out.lef")
    assert text.count("port make") == 2
    assert "port make 1" in text and "port make 2" in text
    assert "makeall" not in text and "vxp" not in text
    assert text.rstrip().endswith("lef write out.lef -hide")


def test_script_sets_class_and_use_of_each_port(tmp_path):
    print("lef: each port of hatba gets the class and use of the table, after its port make and before lef write")
    names = lef.ports(CELLS / "hatba.spice")
    text = lef.script(tmp_path / "hatba.gds", lef.table(names), "out.lef")
    expected = {
        "inp": ("input", "analog"), "inn": ("input", "analog"), "outp": ("output", "analog"),
        "outn": ("output", "analog"), "vocm": ("input", "analog"), "ibias": ("input", "analog"),
        "en": ("input", "analog"), "lp": ("input", "analog"),
        "vdd": ("bidirectional", "power"), "vss": ("bidirectional", "ground"),
    }
    blocks = text.split("if {[catch {goto ")[1:]
    assert [block.split("}", 1)[0] for block in blocks] == names
    for index, (name, block) in enumerate(zip(names, blocks), start=1):
        kind, use = expected[name]
        lines = [line.strip() for line in block.splitlines()]
        assert lines[1:5] == [f"port make {index}", f"port class {kind}", f"port use {use}", f'puts "PORT {name}"'], name
    assert text.index("port use") < text.index("lef write")


def pin(name, direction, use):
    header = "".join(f"    {key} {value} ;\n" for key, value in (("DIRECTION", direction), ("USE", use)) if value)
    return (f"  PIN {name}\n{header}    ANTENNAGATEAREA 1.0 ;\n    PORT\n      LAYER met3 ;\n"
            f"        RECT 0.000 0.000 1.000 0.400 ;\n    END\n  END {name}\n")


def macro(pins):
    return "VERSION 5.7 ;\nMACRO hatba\n  CLASS BLOCK ;\n" + "".join(pins) + "END hatba\nEND LIBRARY\n"


def real_lef(overrides=None):
    # a LEF as Magic writes it for the real ports of hatba, with some pins changed
    overrides = overrides or {}
    names = lef.ports(CELLS / "hatba.spice")
    classes = lef.table(names)
    pins = []
    for name in names:
        kind, use = classes[name]
        direction, usage = overrides.get(name, (lef.DIRECTION[kind], lef.USE[use]))
        pins.append(pin(name, direction, usage))
    return classes, macro(pins)


def test_checker_takes_the_real_ports():
    print("lef: a LEF with every port of cells/hatba.spice as the table says passes the check")
    classes, text = real_lef()
    assert list(classes) == ["inp", "inn", "outp", "outn", "vocm", "ibias", "en", "lp", "vdd", "vss"]
    assert classes["vdd"] == ("bidirectional", "power") and classes["vss"] == ("bidirectional", "ground")
    assert all(classes[name] == ("input", "analog") for name in ("inp", "inn", "vocm", "ibias", "en", "lp"))
    assert all(classes[name] == ("output", "analog") for name in ("outp", "outn"))
    lef.check_pins(text, classes)
    assert "DIRECTION INOUT ;\n    USE POWER ;" in text and "DIRECTION INOUT ;\n    USE GROUND ;" in text


@pytest.mark.parametrize("name, direction, use, message", [
    ("vdd", "INOUT", None, "PIN vdd has no USE"),
    ("outp", None, "ANALOG", "PIN outp has no DIRECTION"),
    ("vss", None, None, "PIN vss has no DIRECTION; PIN vss has no USE"),
    ("vdd", "INPUT", "SIGNAL", "PIN vdd has DIRECTION INPUT, not INOUT; PIN vdd has USE SIGNAL, not POWER"),
    ("outn", "INPUT", "ANALOG", "PIN outn has DIRECTION INPUT, not OUTPUT"),
    ("vss", "INOUT", "POWER", "PIN vss has USE POWER, not GROUND"),
    ("en", "INPUT", "SIGNAL", "PIN en has USE SIGNAL, not ANALOG"),
])
def test_checker_refuses_a_missing_or_wrong_pin_class(name, direction, use, message):
    print(f"lef: a LEF whose {name} has DIRECTION {direction} and USE {use} is refused")
    classes, text = real_lef({name: (direction, use)})
    with pytest.raises(lef.LefError) as error:
        lef.check_pins(text, classes)
    assert str(error.value) == message


def test_checker_refuses_a_missing_or_extra_pin():
    print("lef: a LEF without a port's pin, or with a pin that is no port, is refused")
    classes, text = real_lef()
    with pytest.raises(lef.LefError, match="no PIN lp"):
        lef.check_pins(text.replace("PIN lp", "PIN lq").replace("END lp", "END lq"), classes)


def test_main_fails_on_a_pin_without_use(tmp_path, monkeypatch, capsys):
    print("lef: make lef fails with a message, and writes no abstract, when Magic's LEF lacks a pin's USE")
    gds = tmp_path / "hatba.gds"
    gds.write_text("")
    names = lef.ports(CELLS / "hatba.spice")
    _, text = real_lef({"vss": ("INOUT", None)})

    def magic(script, folder):
        (folder / "hatba.magic.lef").write_text(text)
        return "".join(f"PORT {name}\n" for name in names)

    monkeypatch.setattr(lef, "magic", magic)
    out = tmp_path / "out" / "hatba.lef"
    assert lef.main(["--gds", str(gds), "--out", str(out)]) == 1
    assert "PIN vss has no USE" in capsys.readouterr().err
    assert not out.exists()


def test_table_must_match_the_ports():
    print("lef: a port with no row in the table, or a row with no port, stops before Magic runs")
    names = lef.ports(CELLS / "hatba.spice")
    with pytest.raises(lef.LefError, match="extra not in the table"):
        lef.table(names + ["extra"])
    with pytest.raises(lef.LefError, match="lp not a port"):
        lef.table([name for name in names if name != "lp"])
    with pytest.raises(lef.LefError, match="no port table for hatba_iq"):
        lef.table(names, "hatba_iq")


def test_missing_layout_fails(tmp_path, capsys):
    print("lef: a missing GDS fails with a message")
    code = lef.main(["--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "out" / "hatba.lef")])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


def test_missing_subcircuit_fails(tmp_path):
    print("lef: a netlist without hatba fails")
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    try:
        lef.ports(netlist)
    except lef.LefError as error:
        assert "no .subckt hatba" in str(error)
    else:
        raise AssertionError("no error")
