# Tests of the operating-point listing

import pytest

from hatba import oppoint
from hatba.oppoint import OppointError

NETLIST = """* two levels
.subckt inner a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xr a b vss sky130_fd_pr__res_high_po w=2.85 l=7.5
.ends inner
.subckt outer a b vdd vss
xone a b vss inner
xm2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2
+ l=1
.ends outer
"""

BENCH = """* bench
xdut a b vdd 0 outer
.control
xnot a b c d outer
.endc
"""


def test_walks_hierarchy():
    print("oppoint: finds both transistors with their ngspice paths, not the resistor")
    devices = oppoint.transistors(oppoint.subcircuits([NETLIST]), oppoint.top_instances(BENCH))
    assert sorted(devices) == [("xdut.xm2", "pfet_01v8_lvt"), ("xdut.xone.xm1", "nfet_01v8")]


def test_missing_subcircuit_fails():
    print("oppoint: an undefined subcircuit fails")
    with pytest.raises(OppointError):
        oppoint.transistors({}, [("xdut", "outer")])


def test_parse_and_garbled_line():
    print("oppoint: parses echo lines and refuses a garbled one")
    rows = oppoint.parse("device xdut.xm2 pfet_01v8_lvt -2e-05 0.5 0.2\nother text\n")
    assert rows == [("xdut.xm2", "pfet_01v8_lvt", 2e-05, 0.5, 0.2)]
    with pytest.raises(OppointError):
        oppoint.parse("device xdut.xm2 pfet_01v8_lvt -2e-05 0.5\n")
    with pytest.raises(OppointError):
        oppoint.parse("device xdut.xm2 pfet_01v8_lvt -2e-05 0.5 nan?\n")


def test_supply_switch_is_listed_apart():
    print("oppoint: the drivers' supply switch is listed by its drop, a look-alike name is still judged")
    rows = [("xdut.xcore.xgain.xhead", "pfet_01v8", 6.3e-4, -0.011, -0.48),
            ("xdut.xcore.xgain.xm2p", "pfet_01v8_lvt", 3.1e-4, -0.36, -0.11),
            ("xdut.xcore.xgain.xheadroom", "pfet_01v8", 1e-4, -0.2, -0.1),
            ("xdut.xcore.xgain.xoffp", "pfet_01v8", 1e-12, -1.8, -0.1)]
    judged, supply, switches = oppoint.split(rows)
    assert [row[0] for row in supply] == ["xdut.xcore.xgain.xhead"]
    assert [row[0] for row in judged] == ["xdut.xcore.xgain.xm2p", "xdut.xcore.xgain.xheadroom"]
    assert [row[0] for row in switches] == ["xdut.xcore.xgain.xoffp"]
