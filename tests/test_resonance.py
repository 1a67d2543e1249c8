# Tests of the o2 resonance bench

import math

import numpy as np
import pytest

from hatba import resonance


def second_order(freq, r=1000.0, f0=200e6, q=2.0, fz=1e9):
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f0
    return r * (1 + s / (2 * math.pi * fz)) / (1 + s / (q * w0) + (s / w0) ** 2)


FREQ = np.logspace(6, math.log10(2e9), 331)


@pytest.mark.parametrize("f0, q", [(200e6, 2.0), (300e6, 1.2), (150e6, 3.0)])
def test_fit_finds_a_known_ring(f0, q):
    print(f"resonance: a ring at {f0 / 1e6:g} MHz with Q {q:g} is read back")
    fit = resonance.fit_resonance(FREQ, second_order(FREQ, f0=f0, q=q))
    assert fit["ring"] == 1
    assert fit["f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    assert fit["q"] == pytest.approx(q, rel=1e-3)


def test_falling_impedance_has_no_ring():
    print("resonance: an impedance that only falls above 20 MHz gives no ring")
    z = 1000.0 / (1 + 1j * FREQ / 5e6)
    assert resonance.fit_resonance(FREQ, z) == {"ring": 0}


@pytest.mark.parametrize("case", ["nan", "short", "length", "falling"])
def test_garbled_impedance_fails(case):
    print(f"resonance: a garbled impedance ({case}) fails")
    freq, z = FREQ.copy(), second_order(FREQ)
    if case == "nan":
        z[40] = np.nan
    elif case == "short":
        freq, z = freq[:5], z[:5]
    elif case == "length":
        z = z[:-1]
    else:
        freq = freq[::-1]
    with pytest.raises(resonance.ResonanceError):
        resonance.fit_resonance(freq, z)


def test_miller_branch_q():
    print("resonance: the Miller branch's Q alone and with a negative conductance on o2")
    assert resonance.miller_q(4e-3, 800.0, 2.5e-12, 0.8e-12, 0.0) == pytest.approx(0.7666, rel=1e-3)
    assert resonance.miller_q(4e-3, 800.0, 2.5e-12, 0.8e-12, -1e-3) == pytest.approx(1.6853, rel=1e-3)
    assert resonance.miller_q(4e-3, 800.0, 2.5e-12, 0.8e-12, 1e-3) < 0.7666


EXTRACTED = """\
.subckt hatba_core inp inn outp outn drvp drvn vocm ibias en lp vdd vss
X1 vdd o2p drvp drvp sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
X2 drvn o2n vdd drvn sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
X3 xgain_zp o1p vss sky130_fd_pr__res_high_po_2p85 l=4.1
X4 o1n xgain_zn vss sky130_fd_pr__res_high_po_2p85 l=4.1
C1 drvp o2p 5e-14
C2 o2p vss 4e-14
.ends
"""


def test_extracted_nets_are_split():
    print("resonance: the extracted followers' gates, their o2-to-source wiring and Rz's o1 ends get nets of their own")
    text = resonance.core_netlist(EXTRACTED, "extracted")
    assert "X1 vdd o2pf drvp drvp" in text and "X2 drvn o2nf vdd drvn" in text
    assert "X3 xgain_zp o1pz vss" in text and "X4 o1nz xgain_zn vss" in text
    assert "C1 drvp o2pf 5e-14" in text and "C2 o2p vss 4e-14" in text
    assert "vfolp o2p o2pf 0" in text and "vrzn o1n o1nz 0" in text


def test_extracted_rz_is_scaled():
    print("resonance: halving Rz halves both units' length and nothing else")
    text = resonance.core_netlist(EXTRACTED, "extracted", rz_factor=0.5)
    assert text.count("l=2.05") == 2 and "l=0.5" in text


def test_missing_core_fails():
    print("resonance: a netlist without hatba_core fails")
    with pytest.raises(resonance.ResonanceError):
        resonance.core_netlist(".subckt other a b\n.ends\n", "extracted")
