# Tests of the LEF writer

from pathlib import Path

from hatba import lef

CELLS = Path(__file__).resolve().parent.parent / "cells"


def test_ports_follow_the_subcircuit():
    print("lef: the pins are the ports of .subckt hatba, in order")
    assert lef.ports(CELLS / "hatba.spice") == ["inp", "inn", "outp", "outn", "vocm", "ibias", "en", "lp", "vdd", "vss"]


def test_script_makes_only_the_ports(tmp_path):
    print("lef: Magic is asked for a pin on each port and on nothing else")
    text = lef.script(tmp_path / "hatba.gds", ["inp", "vss"], "out.lef")
    assert text.count("port make") == 2
    assert "port make 1" in text and "port make 2" in text
    assert "makeall" not in text and "vxp" not in text
    assert text.rstrip().endswith("lef write out.lef -hide")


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
