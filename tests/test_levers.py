# Tests of the lever survey bench

import pytest

from hatba import levers
from tests.test_resonance import EXTRACTED


def test_elements_go_inside_the_core():
    print("levers: ideal elements are appended inside hatba_core, before its .ends")
    text = levers.edited_core(EXTRACTED, ["cx o2p o2n 1p"])
    body = text.split(".subckt hatba_core", 1)[1].split(".ends", 1)[0]
    assert "cx o2p o2n 1p" in body


def test_gate_resistor_replaces_the_probe_source():
    print("levers: a gate resistor sits between o2 and each follower's gate")
    text = levers.edited_core(EXTRACTED, gate_ohm=300.0)
    assert "rgatep o2p o2pf 300.0" in text and "rgaten o2n o2nf 300.0" in text
    assert "vfolp" not in text


def test_rz_scale():
    print("levers: Rz scaled by 0.75 shortens both units to 0.75 of their length")
    text = levers.edited_core(EXTRACTED, rz_factor=0.75)
    assert text.count("l=3.075") == 2


def test_schematic_rz_scale_is_refused():
    print("levers: Rz is scaled on the extracted core only")
    schematic = ".subckt hatba_core a b\nxfol o2p o2n drvp drvn vbn vdd vss hatba_follower\n.ends\n"
    with pytest.raises(levers.LeverError):
        levers.edited_core(schematic, rz_factor=0.5)
